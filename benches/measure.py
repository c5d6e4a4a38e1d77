#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import numpy

FULL_SCALE = 0.6   # volts, 0 to 60 fC on 100 fF
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOWEST_CROSSOVER = 1e6     # Hz; the loop benches' DC paths resonate far below this
FORWARD_LIMIT = 0.3        # volts of forward bias on a junction


class MeasureError(Exception):
    pass


# LOG AND WAVEFORM INPUT

def read_values(text, names):
    """The one value of each name in an ngspice log of 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
                raise MeasureError(f"{name} has no value: {line.strip()}")
            # ngspice repeats the measures of a control block once it ends.
            if found.get(name, float(match[2])) != float(match[2]):
                raise MeasureError(f"{name} is printed twice with different values")
            found[name] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing from the log: {', '.join(missing)}")
    return found


def read_numbers(path, width, what):
    """Rows of a wrdata file, each of exactly width finite numbers, the first of them increasing."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: expected {width} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path} holds {len(rows)} rows, too few for a {what}")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise MeasureError(f"{path}: the first column does not increase")
    return rows


def read_columns(path, count):
    """Rows of wrdata output: time then one value for each vector, as (time, [values])."""
    return [(values[0], values[1::2]) for values in read_numbers(path, 2 * count, "waveform")]


def read_complex(path, count):
    """Rows of wrdata output of complex vectors: frequency, then real and imaginary parts of each."""
    return [(values[0], [complex(values[at + 1], values[at + 2]) for at in range(0, 3 * count, 3)])
            for values in read_numbers(path, 3 * count, "frequency response")]


def read_raw(path):
    """(names, values) of an ngspice binary rawfile of a transient: values has one row a point, time first."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not an ngspice binary rawfile")
    header = data[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: only a real (transient) rawfile is read, not '{fields.get('Flags')}'")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", header.split("\nVariables:", 1)[-1])
    if len(names) != count or names[:1] != ["time"]:
        raise MeasureError(f"{path}: {len(names)} variables listed against {count}, or the first is not time")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 10:
        raise MeasureError(f"{path}: {len(body)} bytes of values for {points} points of {count} variables")
    values = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise MeasureError(f"{path}: values are not finite, or time does not increase")
    return [name.lower() for name in names], values


# FEEDBACK CAPACITANCE

def feedback_capacitance(current, slope):
    """Cf from the meter's current under a voltage ramp of the given slope (V/s)."""
    if slope <= 0:
        raise MeasureError(f"the meter ramp must rise, its slope is {slope:g} V/s")
    farads = current / slope
    if not 20e-15 < farads < 1e-12:
        raise MeasureError(f"Cf of {farads * 1e15:.4g} fF is outside any plausible value; check the meter's sign and ramp")
    return farads


def metered_charges(found, count, farads=1e-12):
    """Charge delivered in each conversion: the charge meter's reading after it, less the reading before it."""
    charges = [(found[f"qb{k}"] - found[f"qa{k}"]) * farads for k in range(count)]
    if any(charge < -1e-15 for charge in charges):
        raise MeasureError("the charge meter runs backwards; check the sense source's sign")
    return charges


# CONVERSION

def conversion_errors(held, charges, farads):
    """Held error of each conversion against Q/Cf, relative to the first (zero-charge) one, in % of full scale."""
    if len(held) != len(charges) or len(held) < 2:
        raise MeasureError("held outputs and charges must pair up, two or more of them")
    if abs(charges[0]) > 0.5e-15:
        raise MeasureError(f"the first conversion must carry no charge, it carries {charges[0] * 1e15:.3g} fC")
    return [abs((value - held[0]) - (charge - charges[0]) / farads) / FULL_SCALE * 100 for value, charge in zip(held[1:], charges[1:])]


def power_mw(supply_current, volts):
    """Power drawn from a supply whose source current is negative when it delivers."""
    watts = -supply_current * volts
    if watts <= 0:
        raise MeasureError(f"the supply delivers no power ({supply_current:g} A at {volts:g} V)")
    return watts * 1e3


# VALID MARKS

WAKE_SECONDS = 0.5e-6   # start-up target of the bias, which the sequencer's wake count covers
HOLD_CYCLES = 3


def crossings(times, values, level):
    """(rising, falling): the times at which a waveform crosses level, interpolated."""
    above = values > level
    rising, falling = [], []
    for at in numpy.flatnonzero(above[1:] != above[:-1]):
        time = times[at] + (level - values[at]) / (values[at + 1] - values[at]) * (times[at + 1] - times[at])
        (rising if above[at + 1] else falling).append(float(time))
    return rising, falling


def pulses(times, values, level):
    """(start, end) of every interval above level; one that is still high at either end of the run counts."""
    rising, falling = crossings(times, values, level)
    if values[0] > level:
        rising.insert(0, float(times[0]))
    if values[-1] > level:
        falling.append(float(times[-1]))
    return list(zip(rising, falling))


def valid_marks(times, signals, level, wake=WAKE_SECONDS):
    """(missing, extra, conversions) of the valid output in a run of conversions.

    signals holds the clk, rstn, int_ph, hold_ph and valid waveforms. A conversion is complete when rst_n stays
    high from its rising int_ph until hold_ph falls after the hold and idle cycles. It counts as after the wake
    count when it began to integrate at least wake plus three clock periods after rst_n rose (two synchroniser
    edges and the edge that starts integrate), and as before it when less than wake plus two periods. A
    conversion in between is refused, because the sequencer may rightly go either way there. Each complete
    conversion after the wake count needs one valid pulse that rises within half a period of the end of its
    hold and lasts one period within a quarter; missing counts those without, extra counts every other pulse.
    conversions lists (integrate start, seconds after rst_n rose, complete, after the wake count, marked).
    """
    clock, _ = crossings(times, signals["clk"], level)
    if len(clock) < 3:
        raise MeasureError("the clock has fewer than three rising edges")
    period = float(numpy.median(numpy.diff(clock)))
    cycles = math.ceil(wake / period - 1e-6)
    releases, aborts = crossings(times, signals["rstn"], level)
    holds = pulses(times, signals["hold_ph"], level)
    starts, _ = crossings(times, signals["int_ph"], level)
    marks = pulses(times, signals["valid"], level)
    if not starts:
        raise MeasureError("int_ph never rises, so there is no conversion to judge")

    used, missing, conversions = set(), 0, []
    for start in starts:
        release = max((time for time in releases if time < start), default=None)
        if release is None:
            raise MeasureError(f"rst_n never rose before the conversion that integrates at {start * 1e9:.3f} ns")
        since = start - release
        if since >= (cycles + 3) * period:
            after = True
        elif since < (cycles + 2) * period:
            after = False
        else:
            raise MeasureError(f"the conversion that integrates at {start * 1e9:.3f} ns begins within a clock period "
                               "of the end of the wake count, where either answer is right")
        hold = next(((begin, end) for begin, end in holds if begin > start), None)
        complete = (hold is not None and hold[1] < times[-1] and hold[1] - hold[0] >= (HOLD_CYCLES + 0.5) * period
                    and not any(start <= time <= hold[1] for time in aborts))
        marked = False
        if complete and after:
            expected = hold[0] + HOLD_CYCLES * period
            for index, (rise, fall) in enumerate(marks):
                if index not in used and abs(rise - expected) <= period / 2 and abs(fall - rise - period) <= period / 4:
                    used.add(index)
                    marked = True
                    break
            missing += not marked
        conversions.append((start, since, complete, after, marked))
    return missing, len(marks) - len(used), conversions


def report_valid(folder):
    names, values = read_raw(folder / "stress.raw")
    index = {name[2:-1] if name.startswith("v(") else name: at for at, name in enumerate(names)}
    absent = [name for name in ("clk", "rstn", "int_ph", "hold_ph", "valid", "vddd") if name not in index]
    if absent:
        raise MeasureError(f"stress.raw holds no {', '.join(absent)}")
    signals = {name: values[:, index[name]] for name in ("clk", "rstn", "int_ph", "hold_ph", "valid")}
    level = float(values[:, index["vddd"]].max()) / 2
    missing, extra, conversions = valid_marks(values[:, 0], signals, level)
    lines = [f"valid_missing = {missing}", f"valid_extra = {extra}",
             f"valid_marked = {sum(marked for *_, marked in conversions)}"]
    for number, (start, since, complete, after, marked) in enumerate(conversions):
        state = "cut short" if not complete else "after the wake count" if after else "before the wake count"
        lines.append(f"* valid, conversion {number}: integrates {since * 1e9:.1f} ns after rst_n rose, "
                     f"{state}, {'marked' if marked else 'not marked'}")
    return lines


# GAIN

def slope(charges, values):
    mean_charge = sum(charges) / len(charges)
    mean_value = sum(values) / len(values)
    spread = sum((charge - mean_charge) ** 2 for charge in charges)
    if spread == 0:
        raise MeasureError("a slope needs two different charges")
    return sum((charge - mean_charge) * (value - mean_value) for charge, value in zip(charges, values)) / spread


def gain_error(charges, values, farads):
    """Error of the least-squares gain against 1/Cf, in percent."""
    return (slope(charges, values) * farads - 1) * 100


# SETTLING

def settled_value(rows, end, tail=5e-9):
    """Mean of the waveform over the last tail before end."""
    final = [values[0] for time, values in rows if end - tail <= time <= end]
    if len(final) < 2:
        raise MeasureError(f"the waveform does not cover {end - tail:g} to {end:g} s")
    return sum(final) / len(final)


def settling_time(rows, start, end, band=1e-3, tail=5e-9, zero=None):
    """Time from start until the waveform stays within band (of the step) of its value over the last tail before end.

    The step runs from zero, the output's level with no charge, or else from the value at start.
    """
    inside = [(time, values[0]) for time, values in rows if start <= time <= end]
    before = [values[0] for time, values in rows if time <= start]
    if not before or len(inside) < 10:
        raise MeasureError(f"the waveform does not cover {start:g} to {end:g} s")
    settled = settled_value(rows, end, tail)
    step = settled - (before[-1] if zero is None else zero)
    if abs(step) < 1e-3:
        raise MeasureError(f"the step is only {step * 1e3:.3g} mV")
    limit = abs(step) * band
    outside = [at for at, (time, value) in enumerate(inside) if abs(value - settled) > limit]
    if not outside:
        return 0.0, step
    last = outside[-1]
    if last == len(inside) - 1:
        return end - start, step
    (time0, value0), (time1, value1) = inside[last], inside[last + 1]
    error0, error1 = abs(value0 - settled) - limit, abs(value1 - settled) - limit
    crossing = time0 + (time1 - time0) * error0 / (error0 - error1)
    return crossing - start, step


def conversion_settling(rows, found):
    """Settling time and step from transfer_start to integrate_end, the step taken from the output's
    zero-charge level at zero_end."""
    zero = settled_value(rows, found["zero_end"])
    return settling_time(rows, found["transfer_start"], found["integrate_end"], zero=zero)


def largest_error_after(rows, start, end, delay, step, tail=5e-9):
    """Largest distance from the settled value, in % of step, from start + delay to end."""
    late = [values[0] for time, values in rows if start + delay <= time <= end]
    if len(late) < 2 or abs(step) < 1e-3:
        raise MeasureError(f"the waveform does not cover {start + delay:g} to {end:g} s, or the step is too small")
    settled = settled_value(rows, end, tail)
    return max(abs(value - settled) for value in late) / abs(step) * 100


# LOOP GAIN

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios at one break point."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_margins(rows, lowest=LOWEST_CROSSOVER):
    """(low-frequency gain in dB, crossover in Hz, phase margin in degrees) of a loop gain T, positive at DC.

    rows hold (frequency, T). The crossover is the first fall of |T| through 1 above lowest, interpolated on
    log frequency; what T does below lowest (a resonance of the testbench's DC path) is never taken for it,
    but T must exceed 1 where the search starts. The margin is 180 degrees plus the phase of T there, taken
    between -180 and 180 degrees.
    """
    first = rows[0][1]
    if abs(first) <= 1:
        raise MeasureError(f"the loop gain at {rows[0][0]:g} Hz is {abs(first):.3g}, so there is no loop to judge")
    if abs(math.degrees(math.atan2(first.imag, first.real))) > 45:
        raise MeasureError("the loop gain is not positive at low frequency; the loop is not negative feedback")
    above = [row for row in rows if row[0] >= lowest]
    if not above or abs(above[0][1]) <= 1:
        raise MeasureError(f"the loop gain is at most 1 at {lowest:g} Hz, where the crossover search starts")
    for at in range(1, len(above)):
        (low_frequency, low), (high_frequency, high) = above[at - 1], above[at]
        if abs(low) >= 1 > abs(high):
            share = math.log(abs(low)) / (math.log(abs(low)) - math.log(abs(high)))
            frequency = math.exp(math.log(low_frequency) + share * (math.log(high_frequency) - math.log(low_frequency)))
            turn = math.atan2((high / low).imag, (high / low).real)
            phase = math.degrees(math.atan2(low.imag, low.real) + share * turn)
            margin = (180 + phase + 180) % 360 - 180
            return 20 * math.log10(abs(first)), frequency, margin
    raise MeasureError("the loop gain never falls through 1")


def spread_pct(values):
    """Half the range of values, in percent of their mean: the plus-or-minus band they span."""
    if len(values) < 2 or min(values) <= 0:
        raise MeasureError("a spread needs two or more positive values")
    return (max(values) - min(values)) / 2 / (sum(values) / len(values)) * 100


# NETLISTS

MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
RATED = MOS.keys() | {"cap_cmim", "rppd"}    # devices whose terminals are judged; wire loads are not


def spice_words(line):
    """The words of a SPICE line, less an end-of-line comment (; or $)."""
    return line.split(";")[0].split("$")[0].split()


def subcircuits(text):
    """{name: (ports, [(instance, [nodes], model)])} of the .subckt blocks in a SPICE text."""
    found, current = {}, None
    for line in text.splitlines():
        words = spice_words(line)
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() in "xmcr":
            size = next((at for at, word in enumerate(words) if "=" in word), len(words))
            found[current][1].append((words[0].lower(), [word.lower() for word in words[1:size - 1]], words[size - 1].lower()))
    return found


def flatten(instance, outer, cell, cells, prefix=""):
    """[(device path, model, [nodes as ngspice names them])] of the leaf devices below one instance of cell."""
    ports, inside = cells[cell]
    if len(ports) != len(outer):
        raise MeasureError(f"{prefix}{instance} connects {len(outer)} nodes to the {len(ports)} ports of {cell}")
    path = f"{prefix}{instance}"
    mapping = dict(zip(ports, outer))
    devices = []
    for name, nodes, model in inside:
        named = [mapping.get(node, node if node == "0" else f"{path}.{node}") for node in nodes]
        if model in cells:
            devices += flatten(name, named, model, cells, f"{path}.")
        elif model in RATED:
            devices.append((f"{path}.{name}", model, named))
    return devices


def deck_devices(deck_text, instance, cells):
    """The rated devices below one instance of a project cell in a deck."""
    for line in deck_text.splitlines():
        words = spice_words(line)
        if len(words) > 2 and words[0].lower() == instance and words[-1].lower() in cells:
            return flatten(instance, [word.lower() for word in words[1:-1]], words[-1].lower(), cells)
    raise MeasureError(f"the deck holds no instance {instance} of the given cells")


def save_lines(devices):
    """ngspice .save lines for every node of the devices but ground."""
    nodes = sorted({node for _, _, named in devices for node in named if node not in ("0", "gnd")})
    return [".save " + " ".join(f"v({node})" for node in nodes[at:at + 6]) for at in range(0, len(nodes), 6)]


# DEVICE VOLTAGE

def node_waveforms(names, values, devices):
    index = {name[2:-1] if name.startswith("v(") else name: at for at, name in enumerate(names)}
    waves = {"0": numpy.zeros(len(values)), "gnd": numpy.zeros(len(values))}
    for _, _, nodes in devices:
        for node in nodes:
            if node not in waves:
                if node not in index:
                    raise MeasureError(f"node {node} is not in the rawfile")
                waves[node] = values[:, index[node]]
    return waves


def device_stress(names, values, devices):
    """((volts, device), (forward volts, device)): the largest voltage between two terminals of any device, and
    the largest forward bias of a MOS source, drain or n-well junction (terminal order d g s b)."""
    waves = node_waveforms(names, values, devices)
    stress, forward = (-1.0, ""), (-math.inf, "")
    for path, model, nodes in devices:
        levels = numpy.array([waves[node] for node in nodes])
        stress = max(stress, (float(numpy.max(levels.max(axis=0) - levels.min(axis=0))), path))
        if model in MOS:
            drain, _, source, bulk = levels
            if MOS[model] == "n":
                bias = numpy.maximum(bulk - drain, bulk - source)
            else:
                bias = numpy.maximum.reduce([drain - bulk, source - bulk, -bulk])
            forward = max(forward, (float(numpy.max(bias)), path))
    return stress, forward


# START-UP

NOT_STARTED_US = 1000.0


def startup_time(rows, band=0.01, least=1e-6):
    """Seconds from the end of the supply ramp until the current stays within band of its last value.

    rows hold (time, [current, supply]). The ramp ends where the supply first reaches 99.9% of its last value.
    A last current under least means the bias never started.
    """
    final_current, final_supply = rows[-1][1]
    if final_supply <= 0:
        raise MeasureError(f"the supply ends at {final_supply:g} V")
    ramp_end = next(time for time, (_, supply) in rows if supply >= 0.999 * final_supply)
    if final_current < least:
        return NOT_STARTED_US * 1e-6, final_current
    outside = [time for time, (current, _) in rows if abs(current / final_current - 1) > band]
    return max(0.0, max(outside, default=0.0) - ramp_end), final_current


# SUPPLY SENSITIVITY

def supply_sensitivity(rows, low=3.0, high=3.6, least=1e-6):
    """Change of a current from supply low to supply high, in percent of its mean, per volt.

    rows hold (supply, [current]) of a DC sweep in either direction, which must reach both supplies. The
    current may flow either way but must keep its sign and exceed least.
    """
    def at(volts):
        found = [values[0] for supply, values in rows if abs(supply - volts) < 1e-3]
        if not found:
            raise MeasureError(f"the sweep does not reach {volts:g} V")
        return found[0]

    first, last = at(low), at(high)
    if first * last <= 0 or min(abs(first), abs(last)) < least:
        raise MeasureError(f"the current is {first:g} A at {low:g} V and {last:g} A at {high:g} V, no working output")
    return abs(last - first) / (high - low) / ((abs(first) + abs(last)) / 2) * 100


# BENCH REPORTS

CONVERSIONS = 8    # 0, 15, 30, 45, 60, 0, 100 and 0 fC


def report_convert(folder, volts):
    names = [f"{kind}{k}" for kind in ("held", "reset", "qa", "qb") for k in range(CONVERSIONS)]
    found = read_values((folder / "run.log").read_text(errors="replace"), names + ["supply_current", "meter_current", "meter_slope"])
    farads = feedback_capacitance(found["meter_current"], found["meter_slope"])
    held = [found[f"held{k}"] for k in range(CONVERSIONS)]
    charges = metered_charges(found, CONVERSIONS)
    lines = [f"cf_ff = {farads * 1e15:.6g}"]
    lines += [f"charge_fc = {charge * 1e15:.6g}" for charge in charges]
    lines += [f"error_pct = {error:.6g}" for error in conversion_errors(held[:6], charges[:6], farads)]
    lines += [f"overload_pct = {conversion_errors([held[0], held[7]], [charges[0], charges[7]], farads)[0]:.6g}"]
    lines += [f"injection_mv = {(held[0] - found['reset0']) * 1e3:.6g}", f"power_mw = {power_mw(found['supply_current'], volts):.6g}"]
    lines += [f"* conversion {k}: {charge * 1e15:7.3f} fC, held {value:.5f} V, expected {held[0] + (charge - charges[0]) / farads:.5f} V"
              for k, (value, charge) in enumerate(zip(held, charges))]
    return lines


def report_gain(folder, count):
    names = [f"{kind}{k}" for kind in ("held", "qa", "qb") for k in range(count)] + ["meter_current", "meter_slope"]
    found = read_values((folder / "run.log").read_text(errors="replace"), names)
    farads = feedback_capacitance(found["meter_current"], found["meter_slope"])
    held = [found[f"held{k}"] for k in range(count)]
    charges = metered_charges(found, count)
    half = count // 2
    lines = [f"cf_ff = {farads * 1e15:.6g}", f"lowest_output_v = {min(held):.6g}", f"highest_output_v = {max(held):.6g}"]
    for part in (slice(0, half), slice(half, count)):
        lines.append(f"gain_error_pct = {abs(gain_error(charges[part], held[part], farads)):.6g}")
    return lines


def report_settle(folder):
    found = read_values((folder / "run.log").read_text(errors="replace"), ["zero_end", "transfer_start", "integrate_end"])
    rows = read_columns(folder / "settle.txt", 1)
    seconds, step = conversion_settling(rows, found)
    tail = largest_error_after(rows, found["transfer_start"], found["integrate_end"], 15e-9, step)
    return [f"settling_ns = {seconds * 1e9:.6g}", f"step_mv = {step * 1e3:.6g}", f"tail_pct = {tail:.6g}"]


def report_startup(folder):
    lines = []
    for ramp in ("fast", "slow"):
        seconds, current = startup_time(read_columns(folder / f"startup_{ramp}.txt", 2))
        lines += [f"startup_us = {seconds * 1e6:.6g}", f"final_ua = {current * 1e6:.6g}"]
    return lines


def report_bias(folder):
    rows = read_columns(folder / "output.txt", 1)
    lines = [f"output_pct_per_v = {supply_sensitivity(rows):.6g}",
             f"output_ua = {abs(next(values[0] for supply, values in rows if abs(supply - 3.3) < 1e-3)) * 1e6:.6g}"]
    return lines + report_startup(folder)


def read_cells(paths):
    cells = {}
    for path in paths:
        cells |= subcircuits(Path(path).read_text())
    return cells


def report_stress(folder, deck, instance, cell_files):
    names, values = read_raw(folder / "stress.raw")
    devices = deck_devices(Path(deck).read_text(), instance, read_cells(cell_files))
    (volts, device), (forward, junction) = device_stress(names, values, devices)
    return [f"stress_v = {volts:.6g}", f"* largest on {device}", f"forward_v = {forward:.6g}", f"* most forward on {junction}"]


LEVELS = ("0.3", "0.6", "0.9")


def level_name(name, level):
    """The log name of a figure at one output level, such as rc_gm7_v03 at 0.3 V."""
    return f"{name}_v{level.replace('.', '')}"


def report_loop(folder):
    margins, lines = {}, []
    for level in ("0",) + LEVELS:
        rows = [(frequency, middlebrook(*ratios)) for frequency, ratios in read_complex(folder / f"loop_{level}", 2)]
        gain_db, crossover, margin = loop_margins(rows)
        if level == "0":
            lines += [f"pm_reset_deg = {margin:.6g}", f"ugf_reset_mhz = {crossover / 1e6:.6g}"]
        else:
            margins[level] = margin
            lines += [f"{level_name('pm', level)}_deg = {margin:.6g}", f"ugf_mhz = {crossover / 1e6:.6g}", f"loop_gain_db = {gain_db:.6g}"]
    return lines + [f"phase_margin_deg = {min(margins.values()):.6g}"]


def report_operating(folder):
    found = read_values((folder / "run.log").read_text(errors="replace"), [level_name(name, level) for name in ("rc_gm7", "m1_margin") for level in LEVELS])
    products = [found[level_name("rc_gm7", level)] for level in LEVELS]
    lines = [f"rc_gm7 = {product:.6g}" for product in products] + [f"rc_gm7_spread_pct = {spread_pct(products):.6g}"]
    return lines + [f"m1_margin_mv = {min(found[level_name('m1_margin', level)] for level in LEVELS) * 1e3:.6g}"]


COMMANDS = {
    "convert": lambda folder, rest: report_convert(folder, float(os.environ["SIGNOFF_VDD"])) + report_stress(folder, rest[0], rest[1], rest[2:])
    + report_valid(folder),
    "gain": lambda folder, rest: report_gain(folder, 12),
    "settle": lambda folder, rest: report_settle(folder),
    "loop": lambda folder, rest: report_loop(folder),
    "operating": lambda folder, rest: report_operating(folder),
    "startup": lambda folder, rest: report_startup(folder),
    "bias": lambda folder, rest: report_bias(folder),
}


def main(argv):
    if len(argv) >= 5 and argv[1] == "save-lines":
        try:
            print("\n".join(save_lines(deck_devices(Path(argv[2]).read_text(), argv[3].lower(), read_cells(argv[4:])))))
        except (MeasureError, OSError) as error:
            print(f"measure.py save-lines: error: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) < 2 or argv[1] not in COMMANDS or (argv[1] == "convert") != (len(argv) > 4):
        print("usage: measure.py convert DECK INSTANCE CELL...|gain|settle|startup|bias|loop|operating (in a signoff run folder named by SIGNOFF_DIR)\n"
              "       measure.py save-lines DECK INSTANCE CELL...", file=sys.stderr)
        return 2
    try:
        lines = COMMANDS[argv[1]](Path(os.environ["SIGNOFF_DIR"]), argv[2:])
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"measure.py {argv[1]}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
