import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# CURVES

def settling_curve(rows, found):
    """(ns from the start of transfer, error in % of the step, settling time in ns) of a settle run.

    The error is the output less its settled value, over the signed step, so an output still short of its
    final value reads negative whichever way it steps.
    """
    start, end = found["transfer_start"], found["integrate_end"]
    seconds, step = measure.conversion_settling(rows, found)
    settled = measure.settled_value(rows, end)
    inside = [(time, values[0]) for time, values in rows if start <= time <= end]
    times = numpy.array([time for time, _ in inside])
    errors = numpy.array([value for _, value in inside])
    return (times - start) * 1e9, (errors - settled) / step * 100, seconds * 1e9


def loop_curve(rows):
    """(Hz, |T| in dB, phase of T in degrees, unwrapped from DC) of Middlebrook ratio rows."""
    frequency = numpy.array([row[0] for row in rows])
    gain = numpy.array([measure.middlebrook(*ratios) for _, ratios in rows])
    if numpy.any(gain == 0):
        raise MeasureError("the loop gain is exactly zero at some frequency")
    return frequency, 20 * numpy.log10(numpy.abs(gain)), numpy.degrees(numpy.unwrap(numpy.angle(gain)))


def conversion_points(found, count=6):
    """(charges in fC, signed errors in % of full scale) of conversions 1 to count - 1 of a convert log.

    The error is the held output less the zero-charge output and less Q/Cf, the signed form of the
    bench's error_pct.
    """
    farads = measure.feedback_capacitance(found["meter_current"], found["meter_slope"])
    held = [found[f"held{k}"] for k in range(count)]
    charges = measure.metered_charges(found, count)
    sizes = measure.conversion_errors(held, charges, farads)
    signs = [(value - held[0]) - (charge - charges[0]) / farads for value, charge in zip(held[1:], charges[1:])]
    return [charge * 1e15 for charge in charges[1:]], [math.copysign(size, sign) for size, sign in zip(sizes, signs)]


def convert_names(count=6):
    return [f"{kind}{k}" for kind in ("held", "qa", "qb") for k in range(count)] + ["meter_current", "meter_slope"]


def offset_values(logs, count):
    """offset_mv of each sample log; exactly count logs must be given."""
    if len(logs) != count:
        raise MeasureError(f"found {len(logs)} offset samples, expected {count}")
    return [measure.read_values(Path(log).read_text(errors="replace"), ["offset_mv"])["offset_mv"] for log in logs]


# RUN FOLDERS

def run_folder(root, bench, corner):
    folder = root / "corners" / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"no {bench} run at {corner} in {folder}")
    return folder


def read_log(folder, names):
    return measure.read_values((folder / "run.log").read_text(errors="replace"), names)
