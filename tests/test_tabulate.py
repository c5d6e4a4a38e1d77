import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tabulate  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "tabulate.py"


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return str(path)


class Corners(unittest.TestCase):
    def test_rows_against_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            first = write(folder, "a.csv", "row,where,value,unit,netlist\nsettling,tt,12.5,ns,schematic\nphase_margin,tt,70,deg,schematic\n")
            second = write(folder, "b.csv", "row,where,value,unit,netlist\nsettling,ss_bcs,14.25,ns,schematic\nphase_margin,ss_bcs,61,deg,schematic\n")
            lines = tabulate.corner_table([("tt", first, "tt"), ("ss_bcs", second, "ss_bcs")], ["settling", "phase_margin"])
        self.assertEqual(lines, ["row tt ss_bcs", "settling 12.5 14.25", "phase_margin 70 61"])

    def test_a_row_printed_twice_shows_its_range_in_either_order(self):
        for order in ("0.05\nstartup,tt,0", "0\nstartup,tt,0.05"):
            with tempfile.TemporaryDirectory() as folder:
                path = write(folder, "a.csv", f"row,where,value,unit,netlist\nstartup,tt,{order},us,schematic\n")
                self.assertEqual(tabulate.corner_table([("tt", path, "tt")], ["startup"]), ["row tt", "startup 0..0.05"])

    def test_missing_row_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            good = write(folder, "a.csv", "row,where,value,unit,netlist\nsettling,tt,12.5,ns,schematic\n")
            with self.assertRaises(MeasureError):
                tabulate.corner_table([("tt", good, "tt")], ["phase_margin"])
            with self.assertRaises(MeasureError):
                tabulate.corner_table([("tt", good, "slow")], ["settling"])
            garbled = write(folder, "b.csv", "row,where,value\nsettling,tt,failed\n")
            with self.assertRaises(MeasureError):
                tabulate.corner_table([("tt", garbled, "tt")], ["settling"])
            with self.assertRaises(MeasureError):
                tabulate.corner_table([("tt", write(folder, "c.csv", "a,b\n1,2\n"), "tt")], ["settling"])
            with self.assertRaises(OSError):
                tabulate.corner_table([("tt", str(Path(folder) / "absent.csv"), "tt")], ["settling"])


class Samples(unittest.TestCase):
    def test_known_statistics_and_worst_in_both_orders(self):
        for values in ([1.0, -3.0, 2.0], [2.0, -3.0, 1.0]):
            with tempfile.TemporaryDirectory() as folder:
                logs = [write(folder, f"{k}.log", f"offset_mv = {value}\n") for k, value in enumerate(values)]
                count, mean, sigma, worst = tabulate.sample_statistics("offset_mv", logs)
            self.assertEqual(count, 3)
            self.assertAlmostEqual(mean, 0.0)
            self.assertAlmostEqual(sigma, (7.0) ** 0.5)
            self.assertEqual(worst, -3.0)

    def test_missing_value_fails_and_the_command_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            logs = [write(folder, "0.log", "offset_mv = 1\n"), write(folder, "1.log", "nothing here\n")]
            with self.assertRaises(MeasureError):
                tabulate.sample_statistics("offset_mv", logs)
            run = subprocess.run([sys.executable, str(SCRIPT), "samples", "offset_mv", *logs], capture_output=True, text=True)
            self.assertEqual(run.returncode, 1)
            self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main()
