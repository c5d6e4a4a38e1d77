import math

import numpy

LOWEST_HZ = 100e3      # below this the testbench's DC path and switch leakage shape the response
HIGHEST_HZ = 1e9       # above this the probe sees feedforward through Cf and Cc, far beyond the crossover
SLOPE_WINDOW = 0.1e-9  # seconds over which an output slope is taken


LOOP_NAMES = ("gain", "crossover_hz", "zero_hz", "p2_hz", "p3_hz")


class FitError(Exception):
    pass


# LOOP GAIN

def loop_gain(parameters, frequencies):
    """T(s) = T0 (1 + s/wz) / ((1 + s T0/wc) (1 + s/wp2) (1 + s/wp3)), from (T0, fc, fz, fp2, fp3) in Hz."""
    gain, crossover, zero, p2, p3 = parameters
    s = 2j * math.pi * numpy.asarray(frequencies)
    return gain * (1 + s / (2 * math.pi * zero)) / (
        (1 + s * gain / (2 * math.pi * crossover)) * (1 + s / (2 * math.pi * p2)) * (1 + s / (2 * math.pi * p3)))


def log_misfit(model, target):
    """Log magnitude and phase of model against the log of the target, stacked as one real vector.

    Phase differences wrap; a fit starts close enough for the principal value to be the right one.
    """
    difference = numpy.log(model) - target
    return numpy.concatenate([difference.real, numpy.angle(numpy.exp(1j * difference.imag))])


def first_crossover(frequencies, gains):
    """The first frequency above LOWEST_HZ where |T| falls through 1, on log frequency."""
    magnitude = numpy.abs(gains)
    for at in range(1, len(frequencies)):
        if frequencies[at - 1] >= LOWEST_HZ and magnitude[at - 1] >= 1 > magnitude[at]:
            share = math.log(magnitude[at - 1]) / (math.log(magnitude[at - 1]) - math.log(magnitude[at]))
            return math.exp(math.log(frequencies[at - 1]) + share * math.log(frequencies[at] / frequencies[at - 1]))
    raise FitError("the loop gain never falls through 1 above the fitted band's start")


def loop_fit(rows):
    """Least-squares fit of loop_gain to rows of (frequency, T) on log magnitude and phase.

    Returns the parameters by name and the rms misfit in dB over the band.
    """
    frequencies = numpy.array([frequency for frequency, gain in rows])
    gains = numpy.array([gain for frequency, gain in rows])
    band = (frequencies >= LOWEST_HZ) & (frequencies <= HIGHEST_HZ)
    if band.sum() < 20:
        raise FitError("the loop gain has too few points between 100 kHz and 1 GHz")
    if not numpy.all(numpy.isfinite(gains)) or numpy.any(gains == 0):
        raise FitError("the loop gain holds a zero or a non-finite value")
    frequencies, gains = frequencies[band], gains[band]
    crossover = first_crossover(frequencies, gains)
    target = numpy.log(gains)

    def residual(logs):
        return log_misfit(loop_gain(numpy.exp(logs), frequencies), target)

    start = numpy.log([abs(gains[0]) * 1.0, crossover, 3 * crossover, 3 * crossover, 20 * crossover])
    # Poles and zeros stay between the band's start and ten times its end
    lower = numpy.log([1.0, LOWEST_HZ, LOWEST_HZ, LOWEST_HZ, LOWEST_HZ])
    upper = numpy.log([1e9, 10 * HIGHEST_HZ, 10 * HIGHEST_HZ, 10 * HIGHEST_HZ, 10 * HIGHEST_HZ])
    logs = levenberg_marquardt(residual, numpy.clip(start, lower, upper), lower, upper)
    parameters = numpy.exp(logs)
    misfit = residual(logs)[:len(frequencies)]
    result = dict(zip(LOOP_NAMES, parameters.tolist()))
    result["residual_db"] = float(numpy.sqrt(numpy.mean(misfit ** 2)) * 20 / math.log(10))
    return result


def levenberg_marquardt(residual, start, lower, upper, steps=200):
    """Minimises the sum of squares of residual(x) within lower and upper, from start, with a forward-difference Jacobian."""
    x = numpy.array(start, dtype=float)
    error = residual(x)
    cost = error @ error
    damping = 1e-3
    for _ in range(steps):
        jacobian = numpy.empty((len(error), len(x)))
        for column in range(len(x)):
            nudged = x.copy()
            nudged[column] += 1e-6
            jacobian[:, column] = (residual(nudged) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
            trial = numpy.clip(x + step, lower, upper)
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if trial_cost < cost:
                x, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return x
        if numpy.max(numpy.abs(step)) < 1e-7:
            break
    return x


# CHARGE TRANSFER

def transfer(parameters, loop, frequencies):
    """Output per Q/Cf with the loop closed: (T L - K H) / (1 + T - K H).

    L is the bitline's pole at input_hz and H a high-pass at feedthrough_hz, through which K of the error
    reaches the output through Cf while the output stage cannot hold it.
    """
    feedthrough, feedthrough_hz, input_hz = parameters
    s = 2j * math.pi * numpy.asarray(frequencies)
    gain = loop_gain([loop[name] for name in LOOP_NAMES], frequencies)
    lag = 1 / (1 + s / (2 * math.pi * input_hz))
    high = s / (s + 2 * math.pi * feedthrough_hz)
    return (gain * lag - feedthrough * high) / (1 + gain - feedthrough * high)


def transfer_fit(rows, loop):
    """Fit of transfer() to rows of (frequency, output per Q/Cf).

    The input pole and feedthrough are fitted first on log magnitude and phase with the loop gain held, on a
    coarse grid and then refined. All but the loop's DC gain, which the closed loop hardly sees, are then
    refined together on the complex error itself, which weighs the band around the crossover where the
    step response is shaped. Returns the loop
    parameters, the transfer parameters and the rms misfit of the transfer in % of 1/Cf.
    """
    frequencies = numpy.array([frequency for frequency, value in rows])
    values = numpy.array([value for frequency, value in rows])
    band = (frequencies >= 1e6) & (frequencies <= HIGHEST_HZ)
    if band.sum() < 20 or not numpy.all(numpy.isfinite(values)) or numpy.any(values == 0):
        raise FitError("the charge transfer has too few points or a zero or non-finite value between 1 MHz and 1 GHz")
    frequencies, values = frequencies[band], values[band]
    if abs(abs(values[0]) - 1) > 0.05:
        raise FitError(f"the charge transfer at {frequencies[0]:g} Hz is {abs(values[0]):.3g} of 1/Cf")
    target = numpy.log(values)

    def log_residual(logs):
        return log_misfit(transfer(numpy.exp(logs), loop, frequencies), target)

    grid = [numpy.log([feedthrough, corner, pole]) for feedthrough in numpy.linspace(0.005, 0.3, 20)
            for corner in numpy.logspace(7, 10, 13) for pole in numpy.logspace(8.5, 10.5, 13)]
    start = min(grid, key=lambda logs: float(numpy.sum(log_residual(logs) ** 2)))
    lower = numpy.log([1e-4, 1e6, 1e8])
    upper = numpy.log([0.5, 1e11, 1e11])
    logs = levenberg_marquardt(log_residual, start, lower, upper)

    def joint_residual(logs):
        refined = dict(zip(LOOP_NAMES, [loop["gain"]] + numpy.exp(logs[:4]).tolist()))
        difference = transfer(numpy.exp(logs[4:]), refined, frequencies) - values
        return numpy.concatenate([difference.real, difference.imag])

    joint = numpy.concatenate([numpy.log([loop[name] for name in LOOP_NAMES[1:]]), logs])
    joint_lower = numpy.concatenate([numpy.log([LOWEST_HZ] * 4), lower])
    joint_upper = numpy.concatenate([numpy.log([10 * HIGHEST_HZ] * 4), upper])
    joint = levenberg_marquardt(joint_residual, joint, joint_lower, joint_upper)
    refined = dict(zip(LOOP_NAMES, [loop["gain"]] + numpy.exp(joint[:4]).tolist()))
    result = dict(zip(("feedthrough", "feedthrough_hz", "input_hz"), numpy.exp(joint[4:]).tolist()))
    misfit = joint_residual(joint)
    result["residual_pct"] = float(numpy.sqrt(numpy.mean(misfit ** 2) * 2) * 100)
    return refined, result


def feedback_factor(rows, at_hz=1e6):
    """The real part of v(sum)/v(out) at at_hz, interpolated on log frequency."""
    frequencies = numpy.array([frequency for frequency, value in rows])
    values = numpy.array([value.real for frequency, value in rows])
    if not frequencies[0] <= at_hz <= frequencies[-1]:
        raise FitError(f"the feedback ratio does not cover {at_hz:g} Hz")
    beta = float(numpy.interp(math.log(at_hz), numpy.log(frequencies), values))
    if not 0.05 < beta < 1:
        raise FitError(f"a feedback factor of {beta:.3g} is not a capacitive divider's")
    return beta


# SLEW

def slew_rates(times, volts, rise_from, fall_from):
    """Largest rising slope after rise_from and largest falling slope after fall_from, in V/s, both positive.

    Slopes are taken over SLOPE_WINDOW on the waveform resampled at a tenth of it; the rise is looked for
    before fall_from.
    """
    times = numpy.asarray(times, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if len(times) < 10 or times[0] > rise_from or times[-1] < fall_from + 10 * SLOPE_WINDOW:
        raise FitError("the slew waveform does not cover both steps")
    grid = numpy.arange(times[0], times[-1], SLOPE_WINDOW / 10)
    samples = numpy.interp(grid, times, volts)
    slopes = (samples[10:] - samples[:-10]) / SLOPE_WINDOW
    starts = grid[:-10]
    rising = slopes[(starts >= rise_from) & (starts < fall_from)]
    falling = slopes[starts >= fall_from]
    rise, fall = float(rising.max()), float(-falling.min())
    if rise <= 0 or fall <= 0:
        raise FitError("the output does not move both ways in the slew run")
    return rise, fall
