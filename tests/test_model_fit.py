import math
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import bench  # noqa: E402
import fit  # noqa: E402

FREQUENCIES = numpy.logspace(3, 10, 281)
LOOP = {"gain": 2000.0, "crossover_hz": 70e6, "zero_hz": 120e6, "p2_hz": 110e6, "p3_hz": 270e6}


def loop_rows(parameters):
    gains = fit.loop_gain([parameters[name] for name in fit.LOOP_NAMES], FREQUENCIES)
    return list(zip(FREQUENCIES.tolist(), gains.tolist()))


class LoopFit(unittest.TestCase):
    def test_recovers_known_loop(self):
        found = fit.loop_fit(loop_rows(LOOP))
        self.assertAlmostEqual(found["gain"] / LOOP["gain"], 1, delta=0.02)
        self.assertAlmostEqual(found["crossover_hz"] / LOOP["crossover_hz"], 1, delta=0.02)
        self.assertLess(found["residual_db"], 0.01)

    def test_crossover_halves_with_gain(self):
        slower = dict(LOOP, crossover_hz=35e6)
        found = fit.loop_fit(loop_rows(slower))
        self.assertAlmostEqual(found["crossover_hz"] / 35e6, 1, delta=0.02)

    def test_crossover_of_one_pole(self):
        rows = loop_rows({"gain": 1000.0, "crossover_hz": 50e6, "zero_hz": 1e10, "p2_hz": 1e10, "p3_hz": 1e10})
        frequencies = numpy.array([row[0] for row in rows])
        gains = numpy.array([row[1] for row in rows])
        self.assertAlmostEqual(fit.first_crossover(frequencies, gains) / 50e6, 1, delta=0.02)

    def test_no_crossover_fails(self):
        rows = [(frequency, 10.0 + 0j) for frequency in FREQUENCIES]
        with self.assertRaises(fit.FitError):
            fit.loop_fit(rows)

    def test_garbled_gain_fails(self):
        rows = loop_rows(LOOP)
        rows[100] = (rows[100][0], complex(float("nan"), 0))
        with self.assertRaises(fit.FitError):
            fit.loop_fit(rows)

    def test_short_sweep_fails(self):
        with self.assertRaises(fit.FitError):
            fit.loop_fit(loop_rows(LOOP)[:60])


class TransferFit(unittest.TestCase):
    def test_recovers_known_feedthrough(self):
        known = [0.06, 700e6, 1.5e9]
        rows = list(zip(FREQUENCIES.tolist(), fit.transfer(known, LOOP, FREQUENCIES).tolist()))
        loop, found = fit.transfer_fit(rows, LOOP)
        self.assertAlmostEqual(found["feedthrough"] / 0.06, 1, delta=0.1)
        self.assertLess(found["residual_pct"], 0.05)
        self.assertAlmostEqual(loop["crossover_hz"] / LOOP["crossover_hz"], 1, delta=0.02)

    def test_without_feedthrough_is_one_over_cf(self):
        values = fit.transfer([1e-4, 700e6, 1e11], LOOP, [1e3])
        self.assertAlmostEqual(abs(values[0]), 1, delta=1e-3)

    def test_wrong_scale_fails(self):
        rows = [(frequency, 2 * value) for frequency, value in
                zip(FREQUENCIES.tolist(), fit.transfer([0.06, 700e6, 1.5e9], LOOP, FREQUENCIES).tolist())]
        with self.assertRaises(fit.FitError):
            fit.transfer_fit(rows, LOOP)


class FeedbackFactor(unittest.TestCase):
    def test_reads_one_megahertz(self):
        rows = [(frequency, complex(0.33 if frequency <= 1e6 else 0.2, 0)) for frequency in FREQUENCIES]
        self.assertAlmostEqual(fit.feedback_factor(rows), 0.33, delta=0.01)

    def test_not_a_divider_fails(self):
        rows = [(frequency, complex(1.5, 0)) for frequency in FREQUENCIES]
        with self.assertRaises(fit.FitError):
            fit.feedback_factor(rows)


class SlewRates(unittest.TestCase):
    @staticmethod
    def ramps(rise, fall):
        times = numpy.arange(0, 100e-9, 5e-12)
        volts = numpy.full_like(times, 0.3)
        up = (times >= 20e-9)
        volts[up] = numpy.minimum(0.3 + rise * (times[up] - 20e-9), 1.1)
        down = times >= 60e-9
        volts[down] = numpy.maximum(1.1 - fall * (times[down] - 60e-9), 0.3)
        return times, volts

    def test_known_rates_both_orders(self):
        rise, fall = fit.slew_rates(*self.ramps(150e6, 300e6), 20e-9, 60e-9)
        self.assertAlmostEqual(rise / 150e6, 1, delta=0.01)
        self.assertAlmostEqual(fall / 300e6, 1, delta=0.01)
        rise, fall = fit.slew_rates(*self.ramps(300e6, 150e6), 20e-9, 60e-9)
        self.assertAlmostEqual(rise / 300e6, 1, delta=0.01)
        self.assertAlmostEqual(fall / 150e6, 1, delta=0.01)

    def test_no_fall_fails(self):
        times, volts = self.ramps(150e6, 300e6)
        volts[times >= 60e-9] = 1.1
        with self.assertRaises(fit.FitError):
            fit.slew_rates(times, volts, 20e-9, 60e-9)

    def test_short_waveform_fails(self):
        times, volts = self.ramps(150e6, 300e6)
        with self.assertRaises(fit.FitError):
            fit.slew_rates(times[:5000], volts[:5000], 20e-9, 60e-9)


class FirstFall(unittest.TestCase):
    rows = [(0.0, [0.0, 1.2]), (1e-9, [0.0, 1.2]), (2e-9, [0.0, 0.0]), (3e-9, [0.0, 1.2]), (4e-9, [0.0, 0.0])]

    def test_interpolates_the_first_fall(self):
        self.assertAlmostEqual(bench.first_fall(self.rows, 1, 0.6) / 1.5e-9, 1, delta=1e-9)

    def test_rise_is_not_a_fall(self):
        rising = [(time, [0.0, 1.2 - values[1]]) for time, values in self.rows]
        self.assertAlmostEqual(bench.first_fall(rising, 1, 0.6) / 2.5e-9, 1, delta=1e-9)

    def test_no_fall_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.first_fall([(time, [0.0, 1.2]) for time, values in self.rows], 1, 0.6)


class SettleDeck(unittest.TestCase):
    def test_corner_supplies_and_saved_stimulus(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = bench.settle_deck(Path(folder))
            rig = (Path(folder) / "column.inc").read_text()
        self.assertNotRegex(deck, r"(?m)^\.param vdd")
        self.assertIn("wrdata stimulus.txt v(qmeter) v(rst_ph) v(hold_ph)", deck)
        self.assertNotIn("$ROOT", rig)
        self.assertNotIn(str(bench.ROOT), rig)
        self.assertIn('sim_args=["./sequencer.vvp"]', rig)
        self.assertNotIn(".end\n", deck[-10:])

    def test_sequencer_copied_into_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as checkout:
            (Path(checkout) / "build/rtl").mkdir(parents=True)
            (Path(checkout) / "build/rtl/sequencer.vvp").write_text("#! vvp\n")
            with mock.patch.object(bench, "ROOT", Path(checkout)):
                bench.copy_sequencer(Path(folder))
            self.assertEqual((Path(folder) / "sequencer.vvp").read_text(), "#! vvp\n")

    def test_missing_sequencer_fails(self):
        with tempfile.TemporaryDirectory() as folder, tempfile.TemporaryDirectory() as checkout:
            with mock.patch.object(bench, "ROOT", Path(checkout)), self.assertRaises(bench.BenchError):
                bench.copy_sequencer(Path(folder))


if __name__ == "__main__":
    unittest.main()
