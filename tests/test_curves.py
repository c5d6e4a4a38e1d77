import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import curves  # noqa: E402
from measure import MeasureError, read_values  # noqa: E402
from test_measure import exponential as stepped  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def at(times, values, time):
    return values[min(range(len(times)), key=lambda index: abs(times[index] - time))]


class Settling(unittest.TestCase):
    window = {"zero_end": 90e-9, "transfer_start": 100e-9, "integrate_end": 200e-9}

    def test_rising_step(self):
        times, errors, settling = curves.settling_curve(stepped(100e-9, 2e-9, 0.4), self.window)
        self.assertAlmostEqual(times[0], 0.0, places=6)
        self.assertAlmostEqual(at(times, errors, 6.0), -100 * math.exp(-3), delta=0.05)
        self.assertAlmostEqual(settling, 2 * math.log(1000), delta=0.05)

    def test_falling_step_reads_the_same(self):
        times, errors, settling = curves.settling_curve(stepped(100e-9, 2e-9, -0.4, before=0.9), self.window)
        self.assertAlmostEqual(at(times, errors, 6.0), -100 * math.exp(-3), delta=0.05)
        self.assertAlmostEqual(settling, 2 * math.log(1000), delta=0.05)

    def test_overshoot_reads_positive(self):
        rows = [(time, [0.7 + 0.4 * math.exp(-(time - 100e-9) / 2e-9)]) if time > 100e-9 else (time, values)
                for time, values in stepped(100e-9, 2e-9, 0.4)]
        times, errors, _ = curves.settling_curve(rows, self.window)
        self.assertAlmostEqual(at(times, errors, 6.0), 100 * math.exp(-3), delta=0.05)

    def test_window_outside_waveform_fails(self):
        with self.assertRaises(MeasureError):
            curves.settling_curve(stepped(100e-9, 2e-9, 0.4), dict(self.window, integrate_end=400e-9))


def one_pole(frequency, gain=100.0, pole=1e6, second=None):
    loop = gain / complex(1, frequency / pole)
    if second:
        loop /= complex(1, frequency / second) ** 2
    ratio = 2 * loop + 1    # equal injection ratios x give T = (x - 1) / 2
    return frequency, [ratio, ratio]


class Loop(unittest.TestCase):
    def test_one_pole(self):
        rows = [one_pole(10 ** (3 + step / 40)) for step in range(241)]
        frequency, gain_db, phase_deg = curves.loop_curve(rows)
        index = min(range(len(frequency)), key=lambda at: abs(frequency[at] - 1e6))
        self.assertAlmostEqual(gain_db[0], 40.0, delta=0.01)
        self.assertAlmostEqual(gain_db[index], 40 - 10 * math.log10(2), delta=0.01)
        self.assertAlmostEqual(phase_deg[index], -45.0, delta=0.01)

    def test_phase_is_unwrapped_past_minus_180(self):
        rows = [one_pole(10 ** (3 + step / 40), second=3e6) for step in range(281)]
        _, _, phase_deg = curves.loop_curve(rows)
        self.assertLess(phase_deg[-1], -200)
        self.assertTrue(all(later <= earlier + 1e-9 for earlier, later in zip(phase_deg, phase_deg[1:])))

    def test_zero_loop_gain_fails(self):
        with self.assertRaises(MeasureError):
            curves.loop_curve([(1e3, [1.0, 1.0]), (1e4, [3.0, 3.0])])


class Conversion(unittest.TestCase):
    def found(self, text):
        return read_values(text, curves.convert_names())

    def test_sample_log(self):
        charges, errors = curves.conversion_points(self.found((CASES / "convert_run.log").read_text()))
        self.assertEqual(len(charges), 5)
        self.assertAlmostEqual(charges[2], 45.0, places=6)
        # held3 is 3 mV high against 45 fC on 100 fF: +0.5% of 600 mV
        self.assertAlmostEqual(errors[2], 0.5, places=6)
        self.assertAlmostEqual(max(abs(error) for error in errors[:2] + errors[3:]), 0.0, places=6)

    def test_low_output_reads_negative(self):
        text = (CASES / "convert_run.log").read_text().replace("7.540000e-01", "7.480000e-01")
        _, errors = curves.conversion_points(self.found(text))
        self.assertAlmostEqual(errors[2], -0.5, places=6)

    def test_garbled_log_fails(self):
        text = (CASES / "convert_run.log").read_text().replace("7.540000e-01", "failed")
        with self.assertRaises(MeasureError):
            self.found(text)


class Offset(unittest.TestCase):
    def logs(self, folder, values):
        paths = []
        for index, value in enumerate(values):
            path = Path(folder) / f"sample_{index}.log"
            path.write_text(f"offset_mv = {value}\nsupply_ua = 560\n")
            paths.append(path)
        return paths

    def test_values_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(curves.offset_values(self.logs(folder, [1.5, -2.25, 0.5]), 3), [1.5, -2.25, 0.5])

    def test_wrong_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                curves.offset_values(self.logs(folder, [1.5, -2.25]), 3)

    def test_garbled_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                curves.offset_values(self.logs(folder, [1.5, "nan"]), 2)


class Runs(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "corners" / "spec" / "settle" / "tt").mkdir(parents=True)
            self.assertEqual(curves.run_folder(Path(folder), "settle", "tt").name, "tt")
            with self.assertRaises(MeasureError):
                curves.run_folder(Path(folder), "settle", "slow")

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                curves.read_log(Path(folder), ["settling_ns"])


if __name__ == "__main__":
    unittest.main()
