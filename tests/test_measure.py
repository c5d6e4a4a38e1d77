import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def exponential(start, tau, step, end=200e-9, points=4000, before=0.3):
    rows = []
    for index in range(points + 1):
        time = end * index / points
        value = before if time <= start else before + step * (1 - math.exp(-(time - start) / tau))
        rows.append((time, [value]))
    return rows


class ReadValues(unittest.TestCase):
    def test_sample_log(self):
        found = measure.read_values((CASES / "convert_run.log").read_text(), ["held3", "qb4", "meter_slope"])
        self.assertEqual(found, {"held3": 0.754, "qb4": 2.15, "meter_slope": 3e6})

    def test_missing_name_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_values("held0 = 0.3\n", ["held0", "held1"])

    def test_garbled_number_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_values("held0 = failed\n", ["held0"])
        with self.assertRaises(MeasureError):
            measure.read_values("held0 = nan\n", ["held0"])

    def test_repeat_must_agree(self):
        self.assertEqual(measure.read_values("a = 1\na = 1\n", ["a"]), {"a": 1.0})
        with self.assertRaises(MeasureError):
            measure.read_values("a = 1\na = 2\n", ["a"])


class Conversion(unittest.TestCase):
    def test_sample_log_report(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text((CASES / "convert_run.log").read_text())
            lines = measure.report_convert(Path(folder), 3.3)
        values = {}
        for line in (line for line in lines if not line.startswith("*")):
            name, number = line.split(" = ")
            values.setdefault(name, []).append(float(number))
        self.assertAlmostEqual(values["cf_ff"][0], 100.0)
        self.assertEqual(len(values["charge_fc"]), 8)
        self.assertAlmostEqual(values["charge_fc"][6], 100.0, places=6)
        # held3 is 3 mV high against 45 fC on 100 fF: 0.5% of 600 mV
        self.assertEqual(len(values["error_pct"]), 5)
        self.assertAlmostEqual(max(values["error_pct"]), 0.5, places=6)
        self.assertAlmostEqual(values["error_pct"][2], 0.5, places=6)
        # 0 fC after 100 fC reads 0.6 mV above the first 0 fC conversion
        self.assertAlmostEqual(values["overload_pct"][0], 0.1, places=6)
        self.assertAlmostEqual(values["injection_mv"][0], 0.5, places=6)
        self.assertAlmostEqual(values["power_mw"][0], 1.32, places=6)
        self.assertIn("* conversion 3:  45.000 fC, held 0.75400 V, expected 0.75100 V", lines)

    def test_metered_charge_sign_and_order(self):
        found = {"qa0": 1.0, "qb0": 1.03, "qa1": 1.03, "qb1": 1.04}
        charges = measure.metered_charges(found, 2)
        self.assertAlmostEqual(charges[0], 30e-15)
        self.assertAlmostEqual(charges[1], 10e-15)
        with self.assertRaises(MeasureError):
            measure.metered_charges({"qa0": 1.03, "qb0": 1.0}, 1)

    def test_exact_conversion_has_no_error(self):
        charges = [0, 15e-15, 60e-15]
        held = [0.31, 0.31 + 0.15 * 100 / 110, 0.31 + 0.6 * 100 / 110]
        errors = measure.conversion_errors(held, charges, 110e-15)
        self.assertTrue(all(error < 1e-9 for error in errors))

    def test_factor_of_two_in_cf_is_seen(self):
        charges = [0, 60e-15]
        held = [0.3, 0.9]
        self.assertGreater(measure.conversion_errors(held, charges, 50e-15)[0], 90)

    def test_swapped_charge_sign_is_seen(self):
        self.assertGreater(measure.conversion_errors([0.3, 0.6], [0, -30e-15], 100e-15)[0], 90)

    def test_leak_of_the_empty_conversion_is_taken_out(self):
        errors = measure.conversion_errors([0.3, 0.6], [-0.3e-15, 29.7e-15], 100e-15)
        self.assertLess(errors[0], 1e-9)

    def test_first_conversion_must_be_empty(self):
        with self.assertRaises(MeasureError):
            measure.conversion_errors([0.45, 0.6], [15e-15, 30e-15], 100e-15)

    def test_meter_sign_and_range(self):
        self.assertAlmostEqual(measure.feedback_capacitance(3e-7, 3e6), 1e-13)
        with self.assertRaises(MeasureError):
            measure.feedback_capacitance(-3e-7, 3e6)
        with self.assertRaises(MeasureError):
            measure.feedback_capacitance(3e-7, -3e6)

    def test_power_sign(self):
        self.assertAlmostEqual(measure.power_mw(-5e-4, 3.0), 1.5)
        with self.assertRaises(MeasureError):
            measure.power_mw(5e-4, 3.0)


class Gain(unittest.TestCase):
    def test_known_slope(self):
        charges = [0, 6e-15, 20e-15, 60e-15]
        held = [0.3 + 1.01 * charge / 100e-15 for charge in charges]
        self.assertAlmostEqual(measure.gain_error(charges, held, 100e-15), 1.0, places=6)

    def test_worst_of_both_orders(self):
        up = [0, 20e-15, 60e-15]
        down = [60e-15, 20e-15, 0]
        for first, second in ((0.999, 1.004), (1.004, 0.999)):
            held = [0.3 + first * charge / 100e-15 for charge in up] + [0.3 + second * charge / 100e-15 for charge in down]
            with tempfile.TemporaryDirectory() as folder:
                lines = [f"held{k} = {value}" for k, value in enumerate(held)]
                lines += [f"qa{k} = 1.0" for k in range(6)]
                lines += [f"qb{k} = {1.0 + charge / 1e-12}" for k, charge in enumerate(up + down)]
                lines += ["meter_current = 3e-7", "meter_slope = 3e6"]
                (Path(folder) / "run.log").write_text("\n".join(lines) + "\n")
                report = measure.report_gain(Path(folder), 6)
            errors = [float(line.split(" = ")[1]) for line in report if line.startswith("gain_error_pct")]
            self.assertAlmostEqual(max(errors), 0.4, places=6)
            self.assertAlmostEqual(min(errors), 0.1, places=6)

    def test_one_charge_fails(self):
        with self.assertRaises(MeasureError):
            measure.gain_error([30e-15, 30e-15], [0.6, 0.6], 100e-15)


class Settling(unittest.TestCase):
    def test_exponential(self):
        # 0.1% of the step is reached after tau * ln(1000)
        rows = exponential(start=20e-9, tau=3e-9, step=0.4)
        seconds, step = measure.settling_time(rows, 20e-9, 195e-9)
        self.assertAlmostEqual(seconds, 3e-9 * math.log(1000), delta=0.1e-9)
        self.assertAlmostEqual(step, 0.4, places=4)

    def test_falling_step(self):
        rows = exponential(start=20e-9, tau=2e-9, step=-0.4, before=0.9)
        seconds, step = measure.settling_time(rows, 20e-9, 195e-9)
        self.assertAlmostEqual(seconds, 2e-9 * math.log(1000), delta=0.1e-9)
        self.assertLess(step, 0)

    def test_later_start_counts(self):
        rows = exponential(start=20e-9, tau=3e-9, step=0.4)
        early, _ = measure.settling_time(rows, 20e-9, 195e-9)
        late, _ = measure.settling_time(rows, 10e-9, 195e-9)
        self.assertAlmostEqual(late - early, 10e-9, delta=0.1e-9)

    def test_ringing_counts_its_last_excursion(self):
        rows = exponential(start=20e-9, tau=3e-9, step=0.4)
        rows = [(time, [value + (0.002 if 60e-9 <= time <= 61e-9 else 0)]) for time, [value] in rows]
        seconds, _ = measure.settling_time(rows, 20e-9, 195e-9)
        self.assertGreater(seconds, 40e-9)

    def test_unsettled_takes_the_whole_window(self):
        rows = exponential(start=20e-9, tau=60e-9, step=0.4)
        seconds, _ = measure.settling_time(rows, 20e-9, 195e-9)
        self.assertGreater(seconds, 100e-9)

    def test_step_from_the_zero_level(self):
        # the output starts 10 mV below its zero level, as after an unfinished ADC kick
        rows = exponential(start=20e-9, tau=3e-9, step=0.41, before=0.29)
        _, step = measure.settling_time(rows, 20e-9, 195e-9, zero=0.3)
        self.assertAlmostEqual(step, 0.4, places=4)

    def test_tail_of_a_slow_component(self):
        # a 1 ns main settling and a 0.2 mV component that decays with 16 ns, 0.05% of 400 mV at 15 ns
        def waveform(slow):
            rows = []
            for index in range(4001):
                time = 200e-9 * index / 4000
                value = 0.3
                if time > 20e-9:
                    late = time - 20e-9
                    value += 0.4 * (1 - math.exp(-late / 1e-9)) + slow * math.exp(-(late - 15e-9) / 16e-9)
                rows.append((time, [value]))
            return rows
        with_tail = measure.largest_error_after(waveform(0.2e-3), 20e-9, 195e-9, 15e-9, 0.4)
        without = measure.largest_error_after(waveform(0.0), 20e-9, 195e-9, 15e-9, 0.4)
        self.assertAlmostEqual(with_tail, 0.05, delta=0.002)
        self.assertLess(without, 0.001)
        self.assertAlmostEqual(measure.largest_error_after(waveform(-0.2e-3), 20e-9, 195e-9, 15e-9, 0.4), 0.05, delta=0.002)

    def test_tail_window_outside_waveform_fails(self):
        rows = exponential(start=20e-9, tau=3e-9, step=0.4)
        with self.assertRaises(MeasureError):
            measure.largest_error_after(rows, 190e-9, 400e-9, 15e-9, 0.4)

    def test_no_step_fails(self):
        rows = exponential(start=20e-9, tau=3e-9, step=0.0)
        with self.assertRaises(MeasureError):
            measure.settling_time(rows, 20e-9, 195e-9)

    def test_window_outside_waveform_fails(self):
        rows = exponential(start=20e-9, tau=3e-9, step=0.4)
        with self.assertRaises(MeasureError):
            measure.settling_time(rows, 20e-9, 400e-9)

    def test_garbled_waveform_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "settle.txt"
            path.write_text("0 0.3\n1e-9 0.3 5\n")
            with self.assertRaises(MeasureError):
                measure.read_columns(path, 1)
            path.write_text("".join(f"{k}e-9 x\n" for k in range(20)))
            with self.assertRaises(MeasureError):
                measure.read_columns(path, 1)
            path.write_text("")
            with self.assertRaises(MeasureError):
                measure.read_columns(path, 1)


def supply_ramp(ramp_end, settle_at, tau=50e-9, volts=3.3, current=80e-6, end=5e-6, points=5000):
    """A supply ramp to ramp_end and a current that starts at settle_at and rises with time constant tau."""
    rows = []
    for index in range(points + 1):
        time = end * index / points
        supply = volts * min(1.0, time / ramp_end)
        flowing = 0.0 if time < settle_at else current * (1 - math.exp(-(time - settle_at) / tau))
        rows.append((time, [flowing, supply]))
    return rows


class Startup(unittest.TestCase):
    def test_known_exponential(self):
        # within 1% after tau * ln(100) past the start of the current
        seconds, current = measure.startup_time(supply_ramp(10e-9, 100e-9))
        self.assertAlmostEqual(seconds, 100e-9 + 50e-9 * math.log(100) - 10e-9, delta=2e-9)
        self.assertAlmostEqual(current, 80e-6, delta=1e-9)

    def test_ramp_end_taken_from_supply(self):
        short, _ = measure.startup_time(supply_ramp(10e-9, 1.2e-6))
        long, _ = measure.startup_time(supply_ramp(1e-6, 1.2e-6))
        self.assertAlmostEqual(short - long, 1e-6 - 10e-9, delta=2e-9)

    def test_current_settled_before_ramp_end_is_zero(self):
        seconds, _ = measure.startup_time(supply_ramp(2e-6, 100e-9))
        self.assertEqual(seconds, 0.0)

    def test_bias_that_never_starts(self):
        rows = [(time, [2e-9, supply]) for time, (_, supply) in supply_ramp(10e-9, 100e-9)]
        seconds, _ = measure.startup_time(rows)
        self.assertEqual(seconds, measure.NOT_STARTED_US * 1e-6)

    def test_reversed_current_counts_as_not_started(self):
        rows = [(time, [-current, supply]) for time, (current, supply) in supply_ramp(10e-9, 100e-9)]
        seconds, _ = measure.startup_time(rows)
        self.assertEqual(seconds, measure.NOT_STARTED_US * 1e-6)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                measure.report_startup(Path(folder))


def supply_sweep(slope_pct, current=-20e-6, low=2.9, high=3.7, step=0.05):
    """A sinking current that moves by slope_pct of its value at 3.3 V for every volt."""
    count = round((high - low) / step)
    return [(low + step * k, [current * (1 + slope_pct / 100 * (low + step * k - 3.3))]) for k in range(count + 1)]


class SupplySensitivity(unittest.TestCase):
    def test_known_slope(self):
        self.assertAlmostEqual(measure.supply_sensitivity(supply_sweep(0.5)), 0.5, delta=1e-4)
        self.assertAlmostEqual(measure.supply_sensitivity(supply_sweep(2.0)), 2.0, delta=1e-3)

    def test_sign_of_current_and_of_slope(self):
        self.assertAlmostEqual(measure.supply_sensitivity(supply_sweep(-0.5)), 0.5, delta=1e-4)
        self.assertAlmostEqual(measure.supply_sensitivity(supply_sweep(0.5, current=20e-6)), 0.5, delta=1e-4)

    def test_either_sweep_direction(self):
        rows = supply_sweep(0.8)
        self.assertAlmostEqual(measure.supply_sensitivity(rows[::-1]), measure.supply_sensitivity(rows), places=12)

    def test_only_the_range_counts(self):
        rows = [(volts, [-20e-6 * (1 + (0.1 if volts > 3.65 else 0.0))]) for volts, _ in supply_sweep(0.0)]
        self.assertAlmostEqual(measure.supply_sensitivity(rows), 0.0, places=12)

    def test_short_sweep_fails(self):
        rows = [row for row in supply_sweep(0.5) if row[0] < 3.55]
        with self.assertRaises(MeasureError):
            measure.supply_sensitivity(rows)

    def test_dead_or_reversed_output_fails(self):
        with self.assertRaises(MeasureError):
            measure.supply_sensitivity(supply_sweep(0.5, current=1e-9))
        rows = [(volts, [current if volts < 3.3 else -current]) for volts, (current,) in supply_sweep(0.5)]
        with self.assertRaises(MeasureError):
            measure.supply_sensitivity(rows)

    def test_report_reads_its_files(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder)
            with self.assertRaises(OSError):
                measure.report_bias(path)
            (path / "output.txt").write_text("3.0 -2e-05\n3.3 garbled\n")
            with self.assertRaises(MeasureError):
                measure.report_bias(path)


def two_pole(frequency, gain=1000.0, first=10e3, second=100e6):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def sweep(function, start=1.0, stop=10e9, per_decade=40):
    decades = math.log10(stop / start)
    return [(start * 10 ** (k / per_decade), function(start * 10 ** (k / per_decade))) for k in range(int(decades * per_decade) + 1)]


class Loop(unittest.TestCase):
    def test_two_pole_margin(self):
        rows = sweep(two_pole)
        gain_db, crossover, margin = measure.loop_margins(rows)
        # exact crossover of the two-pole loop, then its phase
        low, high = 1e6, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
        expected = 180 - math.degrees(math.atan(low / 10e3)) - math.degrees(math.atan(low / 100e6))
        self.assertAlmostEqual(gain_db, 60.0, delta=0.01)
        self.assertAlmostEqual(crossover / low, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, expected, delta=0.3)

    def test_unequal_second_poles_in_both_orders(self):
        near = sweep(lambda f: two_pole(f, second=20e6))
        far = sweep(lambda f: two_pole(f, second=200e6))
        self.assertLess(measure.loop_margins(near)[2] + 20, measure.loop_margins(far)[2])

    def test_phase_wraps_past_minus_180(self):
        # a three-pole loop whose phase passes -180 before the crossover has a negative margin
        rows = sweep(lambda f: two_pole(f, second=3e6) / (1 + 2j * math.pi * f / (2 * math.pi * 5e6)))
        self.assertLess(measure.loop_margins(rows)[2], 0)

    def test_low_frequency_resonance_adds_no_turn(self):
        # a sharp resonance near 300 Hz, as a huge DC inductor across Cf gives, with phase swinging through 180
        def resonant(frequency):
            s = 2j * math.pi * frequency
            w0 = 2 * math.pi * 300
            return two_pole(frequency) * (1 + (s / w0) ** 2 + s / (w0 * 50)) / (1 + (s / w0) ** 2 + s / (w0 * 2000))
        clean = measure.loop_margins(sweep(two_pole))[2]
        self.assertAlmostEqual(measure.loop_margins(sweep(resonant))[2], clean, delta=0.5)

    def test_middlebrook_recovers_the_loop(self):
        # Injection ratios for a break point with source and load impedances zs and zl (Middlebrook, 1975)
        for ratio in (0.01, 0.3, 1.0, 7.0, 50.0 - 20j):
            for frequency in (1e3, 50e6, 1e9):
                loop = two_pole(frequency)
                voltage = loop * (1 + ratio) + ratio
                current = loop * (1 + 1 / ratio) + 1 / ratio
                recovered = measure.middlebrook(voltage, current)
                self.assertAlmostEqual(abs(recovered - loop) / abs(loop), 0, places=9)

    def test_notch_below_the_floor_is_never_the_crossover(self):
        # a resonance of the DC path near 316 Hz, on a sweep point, that takes the loop gain down to 0.5
        def notched(frequency):
            s = 2j * math.pi * frequency
            w0 = 2 * math.pi * 10 ** 2.5
            return two_pole(frequency) * (1 + (s / w0) ** 2 + s / (w0 * 4000)) / (1 + (s / w0) ** 2 + s / (w0 * 2))
        rows = sweep(notched)
        self.assertLess(min(abs(value) for frequency, value in rows if frequency < 1e3), 1)
        clean = measure.loop_margins(sweep(two_pole))
        gain_db, crossover, margin = measure.loop_margins(rows)
        self.assertAlmostEqual(crossover / clean[1], 1.0, delta=0.01)
        self.assertAlmostEqual(margin, clean[2], delta=0.5)

    def test_loop_gain_at_most_one_at_the_floor_fails(self):
        with self.assertRaises(MeasureError):
            measure.loop_margins(sweep(lambda f: two_pole(f, gain=100.0, first=1e3)))

    def test_spread_of_unequal_values_in_both_orders(self):
        self.assertAlmostEqual(measure.spread_pct([9.7, 10.0, 10.3]), 3.0)
        self.assertAlmostEqual(measure.spread_pct([10.3, 10.0, 9.7]), 3.0)
        self.assertAlmostEqual(measure.spread_pct([10.0, 12.0]), 100 / 11)
        with self.assertRaises(MeasureError):
            measure.spread_pct([10.0])
        with self.assertRaises(MeasureError):
            measure.spread_pct([10.0, -1.0])

    def test_bench_report_takes_the_worst_output(self):
        seconds = {"0": 400e6, "0.3": 30e6, "0.6": 200e6, "0.9": 100e6}
        with tempfile.TemporaryDirectory() as folder:
            for level, second in seconds.items():
                lines = []
                for frequency, loop in sweep(lambda f: two_pole(f, second=second), start=1e3):
                    voltage, current = loop * 1.5 + 0.5, loop * 3 + 2
                    lines.append(f"{frequency} {voltage.real} {voltage.imag} {frequency} {current.real} {current.imag}")
                (Path(folder) / f"loop_{level}").write_text("\n".join(lines) + "\n")
            report = measure.report_loop(Path(folder))
        values = {}
        for line in report:
            name, number = line.split(" = ")
            values.setdefault(name, []).append(float(number))
        margins = {level: measure.loop_margins(sweep(lambda f: two_pole(f, second=second), start=1e3))[2]
                   for level, second in seconds.items()}
        self.assertEqual(len(values["phase_margin_deg"]), 1)
        self.assertAlmostEqual(values["phase_margin_deg"][0], margins["0.3"], places=3)
        self.assertAlmostEqual(values["pm_reset_deg"][0], margins["0"], places=3)

    def test_operating_report_of_unequal_outputs(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text("rc_gm7_v03 = 10\nrc_gm7_v06 = 10.6\nrc_gm7_v09 = 10.3\n"
                                                   "m1_margin_v03 = 0.2\nm1_margin_v06 = 0.15\nm1_margin_v09 = 0.18\n")
            report = measure.report_operating(Path(folder))
            values = dict(line.split(" = ") for line in report if not line.startswith("rc_gm7 "))
            self.assertAlmostEqual(float(values["rc_gm7_spread_pct"]), 0.3 / 10.3 * 100, places=3)
            self.assertAlmostEqual(float(values["m1_margin_mv"]), 150.0, places=6)
            (Path(folder) / "run.log").write_text("rc_gm7_v03 = 10\nrc_gm7_v06 = 10.6\n")
            with self.assertRaises(MeasureError):
                measure.report_operating(Path(folder))

    def test_positive_feedback_fails(self):
        with self.assertRaises(MeasureError):
            measure.loop_margins(sweep(lambda f: -two_pole(f)))

    def test_no_crossover_fails(self):
        with self.assertRaises(MeasureError):
            measure.loop_margins(sweep(two_pole, stop=1e5))
        with self.assertRaises(MeasureError):
            measure.loop_margins(sweep(lambda f: two_pole(f) / 2000))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "loop_0.3"
            path.write_text("1 2 3 4 5\n")
            with self.assertRaises(MeasureError):
                measure.read_complex(path, 2)
            with self.assertRaises(OSError):
                measure.report_loop(Path(folder) / "absent")


STRESS_CELLS = """.subckt pair vdd vss in out
xmp out in vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1   ; comment
xmn out in mid vss sg13_hv_nmos w=1u l=0.6u ng=1
xc mid vss cap_cmim w=5u l=5u
xw mid vss cparasitic c=5f
.ends pair
.subckt top vdd vss a b
xleft vdd vss a mid pair
xright vdd vss mid b pair
.ends top
"""

STRESS_DECK = """stress sample
xdut vdda 0 in out top
xother vdda 0 in out2 top
xbuf in src vddd 0 sg13g2_buf_2
"""


def write_raw(path, names, rows, flags="real"):
    """An ngspice binary rawfile of a transient with the given vectors (time first) and rows."""
    header = ["Title: sample", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{at}\t{name}\t{'time' if at == 0 else 'voltage'}" for at, name in enumerate(names)]
    body = numpy.array(rows, dtype="<f8").tobytes()
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


NODES = ["time", "v(vdda)", "v(in)", "v(out)", "v(xdut.mid)", "v(xdut.xleft.mid)", "v(xdut.xright.mid)"]


def stress_rows(vdda, node_in, middle, left, right, out=0.0):
    """Ten equal rows of one operating point, so the rawfile has enough points."""
    return [[1e-9 * k, vdda, node_in, out, middle, left, right] for k in range(10)]


class Stress(unittest.TestCase):
    def devices(self):
        return measure.deck_devices(STRESS_DECK, "xdut", measure.subcircuits(STRESS_CELLS))

    def test_flattened_devices_and_nodes(self):
        found = {path: (model, nodes) for path, model, nodes in self.devices()}
        self.assertEqual(found["xdut.xleft.xmp"], ("sg13_hv_pmos", ["xdut.mid", "in", "vdda", "vdda"]))
        self.assertEqual(found["xdut.xright.xmn"], ("sg13_hv_nmos", ["out", "xdut.mid", "xdut.xright.mid", "0"]))
        self.assertEqual(found["xdut.xleft.xc"], ("cap_cmim", ["xdut.xleft.mid", "0"]))
        self.assertNotIn("xdut.xleft.xw", found)
        self.assertFalse(any(path.startswith(("xother", "xbuf")) for path in found))

    def test_save_lines_cover_every_node_once(self):
        lines = measure.save_lines(self.devices())
        saved = " ".join(lines).split()
        self.assertTrue(all(line.startswith(".save ") for line in lines))
        self.assertEqual(sorted(word for word in saved if word != ".save"),
                         sorted(f"v({node})" for node in ["vdda", "in", "out", "xdut.mid", "xdut.xleft.mid", "xdut.xright.mid"]))

    def test_known_stress_and_forward_bias(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            # xleft.xmn: drain xdut.mid at 3.4 V, source xleft.mid at -0.2 V, so 3.6 V and its bulk junction 0.2 V
            # forward; xleft.xmp's drain is only 0.1 V above its well
            write_raw(path, NODES, stress_rows(3.3, 0.0, 3.4, -0.2, 0.1))
            names, values = measure.read_raw(path)
        (volts, device), (forward, junction) = measure.device_stress(names, values, self.devices())
        self.assertAlmostEqual(volts, 3.6)
        self.assertEqual(device, "xdut.xleft.xmn")
        self.assertAlmostEqual(forward, 0.2)
        self.assertEqual(junction, "xdut.xleft.xmn")

    def test_pmos_drain_above_its_well_is_forward(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            # xright.xmp: drain out at 3.8 V against its well at vdda 3.3 V
            write_raw(path, NODES, stress_rows(3.3, 0.0, 1.0, 0.2, 0.2, out=3.8))
            names, values = measure.read_raw(path)
        _, (forward, junction) = measure.device_stress(names, values, self.devices())
        self.assertAlmostEqual(forward, 0.5)
        self.assertEqual(junction, "xdut.xright.xmp")

    def test_worst_device_in_both_orders(self):
        for left, right, expected in ((-0.6, -0.1, ("xdut.xleft.xc", 0.6)), (-0.1, -0.6, ("xdut.xright.xc", 0.6))):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "stress.raw"
                write_raw(path, NODES, stress_rows(0.0, 0.0, 0.0, left, right))
                names, values = measure.read_raw(path)
            _, (forward, junction) = measure.device_stress(names, values, self.devices())
            self.assertAlmostEqual(forward, expected[1])
            self.assertTrue(junction.startswith(expected[0].rsplit(".", 1)[0]))

    def test_unsaved_node_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            write_raw(path, NODES[:4], [row[:4] for row in stress_rows(3.3, 0, 0, 0, 0)])
            names, values = measure.read_raw(path)
        with self.assertRaises(MeasureError):
            measure.device_stress(names, values, self.devices())

    def test_garbled_rawfiles_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "stress.raw"
            path.write_text("1 2 3\n")
            with self.assertRaises(MeasureError):
                measure.read_raw(path)
            write_raw(path, NODES, stress_rows(3.3, 0, 0, 0, 0))
            path.write_bytes(path.read_bytes()[:-8])
            with self.assertRaises(MeasureError):
                measure.read_raw(path)
            write_raw(path, NODES, stress_rows(3.3, 0, 0, 0, 0), flags="complex")
            with self.assertRaises(MeasureError):
                measure.read_raw(path)
            with self.assertRaises(OSError):
                measure.read_raw(Path(folder) / "absent.raw")

    def test_deck_without_the_instance_fails(self):
        with self.assertRaises(MeasureError):
            measure.deck_devices("title\nr1 a b 1k\n", "xdut", measure.subcircuits(STRESS_CELLS))

    def test_wrong_port_count_fails(self):
        with self.assertRaises(MeasureError):
            measure.deck_devices("title\nxdut 1 2 3 top\n", "xdut", measure.subcircuits(STRESS_CELLS))



PERIOD = 5e-9


def logic_wave(times, intervals, high=1.2, edge=50e-12):
    """A logic level that is high over each (start, end) interval, with linear edges."""
    points, levels = [0.0], [0.0]
    for start, end in intervals:
        points += [start, start + edge, end, end + edge]
        levels += [0.0, high, high, 0.0]
    points.append(times[-1] + 1.0)
    levels.append(0.0)
    return numpy.interp(times, points, levels)


class ValidMarks(unittest.TestCase):
    """Conversions every 95 ns from 432.6 ns, rst_n released at 61 ns: the wake count of 100 periods ends
    between the second conversion (466.6 ns after the release) and the third (561.6 ns)."""

    def run_marks(self, starts=None, release=61e-9, aborts=(), marks=None, period=PERIOD, end=1.2e-6):
        times = numpy.arange(0.0, end, 0.02e-9)
        starts = [432.6e-9 + 95e-9 * k for k in range(8)] if starts is None else starts
        holds = [(start + 8 * period, start + 12 * period) for start in starts]
        if marks is None:
            marks = [(hold + 3 * period, hold + 4 * period) for (hold, _), start in zip(holds, starts)
                     if start - release > 515e-9]
        rstn = [(release, end)]
        for fall, rise in aborts:
            rstn = rstn[:-1] + [(rstn[-1][0], fall), (rise, end)]
        clock = [(period / 2 + period * k, period * (k + 1)) for k in range(int(end / period))]
        signals = {
            "clk": logic_wave(times, clock),
            "rstn": logic_wave(times, rstn),
            "int_ph": logic_wave(times, [(start, start + 7 * period) for start in starts]),
            "hold_ph": logic_wave(times, holds),
            "valid": logic_wave(times, marks),
        }
        return measure.valid_marks(times, signals, 0.6)

    def test_every_conversion_after_the_wake_count_marked(self):
        missing, extra, conversions = self.run_marks()
        self.assertEqual((missing, extra), (0, 0))
        self.assertEqual([marked for *_, marked in conversions], [False, False] + [True] * 6)
        self.assertEqual([after for _, _, _, after, _ in conversions], [False, False] + [True] * 6)
        self.assertAlmostEqual(conversions[2][1], 561.6e-9, delta=0.1e-9)

    def test_missing_pulse(self):
        holds = [432.6e-9 + 95e-9 * k + 40e-9 for k in range(8)]
        marks = [(hold + 15e-9, hold + 20e-9) for hold in holds[2:5] + holds[6:]]
        self.assertEqual(self.run_marks(marks=marks)[:2], (1, 0))

    def test_pulse_before_the_wake_count_is_extra(self):
        holds = [432.6e-9 + 95e-9 * k + 40e-9 for k in range(8)]
        marks = [(hold + 15e-9, hold + 20e-9) for hold in holds[1:]]
        self.assertEqual(self.run_marks(marks=marks)[:2], (0, 1))

    def test_late_or_long_pulse_is_missing_and_extra(self):
        holds = [432.6e-9 + 95e-9 * k + 40e-9 for k in range(8)]
        late = [(hold + 15e-9, hold + 20e-9) for hold in holds[2:]]
        late[3] = (late[3][0] + PERIOD, late[3][1] + PERIOD)
        self.assertEqual(self.run_marks(marks=late)[:2], (1, 1))
        early = [(hold + 15e-9, hold + 20e-9) for hold in holds[2:]]
        early[3] = (early[3][0] - PERIOD, early[3][1] - PERIOD)
        self.assertEqual(self.run_marks(marks=early)[:2], (1, 1))
        long = [(hold + 15e-9, hold + 20e-9) for hold in holds[2:]]
        long[0] = (long[0][0], long[0][1] + PERIOD)
        self.assertEqual(self.run_marks(marks=long)[:2], (1, 1))

    def test_two_pulses_for_one_conversion(self):
        holds = [432.6e-9 + 95e-9 * k + 40e-9 for k in range(8)]
        marks = [(hold + 15e-9, hold + 20e-9) for hold in holds[2:]] + [(holds[7] + 30e-9, holds[7] + 35e-9)]
        self.assertEqual(self.run_marks(marks=sorted(marks))[:2], (0, 1))

    def test_conversion_cut_short_and_the_wake_count_after_it(self):
        # rst_n low from 10 ns into the integrate of conversion 4 for 8 ns: conversion 4 is cut short, and the
        # wake count starts again, so conversions 5 to 7 come before it
        start = 432.6e-9 + 95e-9 * 4
        holds = [432.6e-9 + 95e-9 * k + 40e-9 for k in range(8)]
        marks = [(hold + 15e-9, hold + 20e-9) for hold in holds[2:4]]
        missing, extra, conversions = self.run_marks(aborts=[(start + 10e-9, start + 18e-9)], marks=marks)
        self.assertEqual((missing, extra), (0, 0))
        self.assertFalse(conversions[4][2])
        self.assertEqual([after for _, _, _, after, _ in conversions[5:]], [False] * 3)
        marked = marks + [(holds[4] + 15e-9, holds[4] + 20e-9)]
        self.assertEqual(self.run_marks(aborts=[(start + 10e-9, start + 18e-9)], marks=marked)[:2], (0, 1))

    def test_wake_count_boundary(self):
        # 100 periods of wake plus two synchroniser edges and the edge that starts integrate
        self.assertTrue(self.run_marks(starts=[61e-9 + 516e-9])[2][0][3])
        self.assertFalse(self.run_marks(starts=[61e-9 + 509e-9], marks=[])[2][0][3])
        with self.assertRaises(MeasureError):
            self.run_marks(starts=[61e-9 + 512e-9])

    def test_wake_count_follows_the_clock_period(self):
        # At 10 ns the 0.5 us target is 50 periods, so 516 ns after the release is well past it
        starts = [61e-9 + 540e-9]
        holds = [start + 80e-9 for start in starts]
        marks = [(hold + 30e-9, hold + 40e-9) for hold in holds]
        missing, extra, conversions = self.run_marks(starts=starts, marks=marks, period=10e-9)
        self.assertEqual((missing, extra), (0, 0))
        self.assertTrue(conversions[0][4])

    def test_missing_edges_fail(self):
        times = numpy.arange(0.0, 200e-9, 0.02e-9)
        flat = numpy.zeros(len(times))
        clock = logic_wave(times, [(2.5e-9 + PERIOD * k, PERIOD * (k + 1)) for k in range(39)])
        high = logic_wave(times, [(61e-9, 200e-9)])
        ramp = logic_wave(times, [(100e-9, 135e-9)])
        with self.assertRaises(MeasureError):
            measure.valid_marks(times, {"clk": flat, "rstn": high, "int_ph": ramp, "hold_ph": flat, "valid": flat}, 0.6)
        with self.assertRaises(MeasureError):
            measure.valid_marks(times, {"clk": clock, "rstn": high, "int_ph": flat, "hold_ph": flat, "valid": flat}, 0.6)
        with self.assertRaises(MeasureError):
            measure.valid_marks(times, {"clk": clock, "rstn": flat + 1.2, "int_ph": ramp, "hold_ph": flat, "valid": flat}, 0.6)

    def test_report_from_a_rawfile(self):
        times = numpy.arange(0.0, 300e-9, 0.05e-9)
        clock = logic_wave(times, [(2.5e-9 + PERIOD * k, PERIOD * (k + 1)) for k in range(59)])
        rstn = logic_wave(times, [(11e-9, 300e-9)])
        starts = [102.6e-9, 197.6e-9]
        integrate = logic_wave(times, [(start, start + 35e-9) for start in starts])
        hold = logic_wave(times, [(start + 40e-9, start + 60e-9) for start in starts])
        names = ["time", "v(clk)", "v(rstn)", "v(int_ph)", "v(hold_ph)", "v(valid)", "v(vddd)"]
        with tempfile.TemporaryDirectory() as folder:
            rows = numpy.column_stack([times, clock, rstn, integrate, hold, numpy.zeros(len(times)),
                                       numpy.full(len(times), 1.2)])
            write_raw(Path(folder) / "stress.raw", names, rows)
            lines = measure.report_valid(Path(folder))
            self.assertIn("valid_missing = 0", lines)
            self.assertIn("valid_extra = 0", lines)
            self.assertIn("* valid, conversion 1: integrates 186.6 ns after rst_n rose, before the wake count, not marked", lines)
            write_raw(Path(folder) / "stress.raw", names[:5] + names[6:], numpy.delete(rows, 5, axis=1))
            with self.assertRaises(MeasureError):
                measure.report_valid(Path(folder))
            (Path(folder) / "stress.raw").write_text("garbled\n")
            with self.assertRaises(MeasureError):
                measure.report_valid(Path(folder))


if __name__ == "__main__":
    unittest.main()
