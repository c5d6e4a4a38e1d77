import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "kitrules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2))]


def write_gds(path, shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_script(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)


def read_reports(stdout):
    reports = {}
    for line in stdout.splitlines():
        if line.startswith("# "):
            report = reports.setdefault(Path(line[2:]).stem, {"lines": []})
        elif line.startswith("*"):
            report["lines"].append(line)
        else:
            name, value = line.split(" = ")
            report[name] = int(value)
    return reports


def wide_pair(layer, width, gap, run=2.0, neighbor=0.2, x=0.0):
    return [(layer, (x, 0, x + width, run)),
            (layer, (x + width + gap, 0, x + width + gap + neighbor, run))]


def tie_pair(left_gap, right_gap):
    return [(ACTIV, (0, 0, 0.2, 0.2)),
            (ACTIV, (-left_gap - 1, 0, -left_gap, 0.2)), (PSD, (-left_gap - 1.2, -0.2, -left_gap + 0.2, 0.4)),
            (ACTIV, (0.2 + right_gap, 0, 1.2 + right_gap, 0.2)), (PSD, (right_gap, -0.2, 1.4 + right_gap, 0.4))]


# CASES
# Each case is drawn once and the whole set is measured in one run.
CASES = {
    "lu_19p5": TIE + [(ACTIV, (19.5, 0, 20.5, 1))],
    "lu_20p5": TIE + [(ACTIV, (20.5, 0, 21.5, 1))],
    "lu_gate": TIE + [(ACTIV, (15, 0, 21.5, 1)), (GATPOLY, (20.9, -0.2, 21.6, 1.2))],
    "lu_pplus_in_nwell": TIE + [(ACTIV, (20.5, 0, 21.5, 1)), (ACTIV, (23, 0, 24, 1)),
                                (PSD, (22.8, -0.2, 24.2, 1.2)), (NWELL, (22.5, -1, 30, 2))],
    "lu_pplus_in_block": TIE + [(ACTIV, (20.5, 0, 21.5, 1)), (ACTIV, (23, 0, 24, 1)),
                                (PSD, (22.8, -0.2, 24.2, 1.2)), (PWELL_BLOCK, (22.5, -1, 30, 2))],
    "lu_nplus_in_nwell": TIE + [(ACTIV, (50, 0, 51, 1)), (NWELL, (49, -1, 52, 2))],
    "lu_nsd_block": TIE + [(ACTIV, (50, 0, 51, 1)), (NSD_BLOCK, (49.8, -0.2, 51.2, 1.2))],
    "lu_no_tie": [(ACTIV, (0, 0, 1, 1))],
    "lu_near_left": tie_pair(20.5, 25),
    "lu_near_right": tie_pair(25, 20.5),
    "lu_pass_left": tie_pair(5, 30),
    "lu_pass_right": tie_pair(30, 5),
    "m2_gap0p23": wide_pair(METAL2, 0.5, 0.23),
    "m2_gap0p25": wide_pair(METAL2, 0.5, 0.25),
    "m2_narrow0p3": wide_pair(METAL2, 0.3, 0.23),
    "m2_narrow0p39": wide_pair(METAL2, 0.39, 0.23),
    "m2_wide0p40": wide_pair(METAL2, 0.40, 0.23),
    "m2_run1p0": wide_pair(METAL2, 0.5, 0.23, run=1.0),
    "m2_run1p1": wide_pair(METAL2, 0.5, 0.23, run=1.1),
    "m2_two_wide": wide_pair(METAL2, 0.5, 0.23, neighbor=0.5),
    "m2_jog_near_first": [(METAL2, (0, 0, 0.5, 4)), (METAL2, (0.7, 0, 1.0, 2)), (METAL2, (0.73, 2, 1.0, 4))],
    "m2_jog_near_last": [(METAL2, (0, 0, 0.5, 4)), (METAL2, (0.73, 0, 1.0, 2)), (METAL2, (0.7, 2, 1.0, 4))],
    "m3_10um_gap0p5": wide_pair(METAL3, 12, 0.5, run=12, neighbor=0.5),
    "m3_10um_gap0p7": wide_pair(METAL3, 12, 0.7, run=12, neighbor=0.5),
    "m3_10um_run9": [(METAL3, (0, 0, 12, 12)), (METAL3, (12.5, 0, 13, 9))],
    "m1_gap0p21": wide_pair(METAL1, 0.4, 0.21),
    "m1_gap0p23": wide_pair(METAL1, 0.4, 0.23),
    "m1_narrow0p3": wide_pair(METAL1, 0.3, 0.21),
    "m1_10um_gap0p5": wide_pair(METAL1, 12, 0.5, run=12, neighbor=0.5),
    "m4_gap0p23": wide_pair(METAL4, 0.5, 0.23),
    "m5_gap0p23": wide_pair(METAL5, 0.5, 0.23),
    "tm2_gap4p9": wide_pair(TOPMETAL2, 6, 4.9, run=60, neighbor=2),
    "tm2_gap5p1": wide_pair(TOPMETAL2, 6, 5.1, run=60, neighbor=2),
    "tm2_run50": wide_pair(TOPMETAL2, 6, 4.9, run=50, neighbor=2),
    "tm2_in_ind": wide_pair(TOPMETAL2, 6, 4.9, run=60, neighbor=2) + [(IND, (-1, -1, 14, 61))],
}

PASSING = ["lu_19p5", "lu_pass_left", "m2_gap0p25", "m2_narrow0p39", "m3_10um_gap0p7", "tm2_gap5p1"]


class KitRules(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name)
        paths = [write_gds(cls.path / f"{name}.gds", shapes) for name, shapes in CASES.items()]
        cls.result = run_script(*paths)
        cls.reports = read_reports(cls.result.stdout)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def counts(self, name):
        report = self.reports[name]
        return report["lu_b_violations"], report["wide_space_violations"]

    def assertClean(self, *names):
        for name in names:
            with self.subTest(name=name):
                self.assertEqual(self.counts(name), (0, 0), self.reports[name]["lines"])

    def only_line(self, name):
        lines = self.reports[name]["lines"]
        self.assertEqual(len(lines), 1, lines)
        return lines[0]

    def test_every_case_reported(self):
        self.assertEqual(self.result.returncode, 1, self.result.stderr)
        self.assertEqual(set(self.reports), set(CASES))

    def test_known_answer(self):
        shapes = TIE + [
            (ACTIV, (10, 15, 13.3, 17.4)),
            (ACTIV, (14, 18, 15, 19)), (PSD, (13.8, 17.8, 15.2, 19.2)), (NWELL, (13.5, 17.5, 16, 20)),
            (ACTIV, (60, 0, 61, 1)), (NWELL, (59, -1, 62, 2)),
            (METAL2, (30, 0, 30.5, 2)), (METAL2, (30.73, 0, 30.93, 2)),
            (METAL1, (30, 5, 30.5, 7)), (METAL1, (30.73, 5, 30.93, 7)),
            (METAL3, (30, 10, 30.35, 12)), (METAL3, (30.58, 10, 30.78, 12)),
        ]
        path = write_gds(self.path / "known.gds", shapes)
        result = run_script(path)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            f"# {path}",
            "lu_b_violations = 1",
            "wide_space_violations = 1",
            "* LU.b N+ active at (13.300, 17.400): 20.500 um from the nearest substrate tie, limit 20.000 um",
            "* M2.e Metal2 at (30.615, 1.000): space 0.230 um beside a line wider than 0.39 um "
            "over 2.000 um, limit 0.240 um",
        ])

    def test_passing_set_exits_zero(self):
        result = run_script(*(self.path / f"{name}.gds" for name in PASSING))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    # LATCH-UP
    def test_lu_b_limit(self):
        self.assertClean("lu_19p5")
        self.assertEqual(self.counts("lu_20p5"), (1, 0))
        self.assertIn("at (21.500, ", self.only_line("lu_20p5"))
        self.assertIn(": 20.500 um from", self.only_line("lu_20p5"))

    def test_gate_crossed_active_counts(self):
        self.assertIn(": 20.500 um from", self.only_line("lu_gate"))

    def test_pplus_in_well_is_not_a_tie(self):
        for name in ("lu_pplus_in_nwell", "lu_pplus_in_block"):
            with self.subTest(name=name):
                self.assertIn(": 20.500 um from", self.only_line(name))

    def test_nplus_outside_pwell_is_not_checked(self):
        self.assertClean("lu_nplus_in_nwell", "lu_nsd_block")

    def test_no_tie_fails(self):
        self.assertEqual(self.counts("lu_no_tie"), (1, 0))
        self.assertIn("no substrate tie", self.only_line("lu_no_tie"))

    def test_nearest_tie_in_both_orders(self):
        self.assertIn("at (0.200, ", self.only_line("lu_near_left"))
        self.assertIn("at (0.000, ", self.only_line("lu_near_right"))
        for name in ("lu_near_left", "lu_near_right"):
            self.assertIn(": 20.700 um from", self.only_line(name))
        self.assertClean("lu_pass_left", "lu_pass_right")

    # WIDE-METAL SPACE
    def test_metal2_space_limit(self):
        self.assertEqual(self.counts("m2_gap0p23"), (0, 1))
        self.assertIn("* M2.e Metal2 at (0.615, 1.000): space 0.230 um", self.only_line("m2_gap0p23"))
        self.assertClean("m2_gap0p25")

    def test_metal2_width_limit(self):
        self.assertClean("m2_narrow0p3", "m2_narrow0p39")
        self.assertIn("space 0.230 um", self.only_line("m2_wide0p40"))

    def test_metal2_run_limit(self):
        self.assertClean("m2_run1p0")
        self.assertIn("over 1.100 um", self.only_line("m2_run1p1"))

    def test_gap_between_two_wide_lines_counts_once(self):
        self.assertEqual(self.counts("m2_two_wide"), (0, 1))

    def test_jog_takes_smallest_space_in_both_orders(self):
        for name in ("m2_jog_near_first", "m2_jog_near_last"):
            with self.subTest(name=name):
                self.assertIn("space 0.200 um", self.only_line(name))

    def test_10um_rule(self):
        line = self.only_line("m3_10um_gap0p5")
        self.assertIn("* M3.f Metal3 at (12.250, 6.000): space 0.500 um", line)
        self.assertIn("limit 0.600 um", line)
        self.assertClean("m3_10um_gap0p7", "m3_10um_run9")
        self.assertIn("* M1.f Metal1", self.only_line("m1_10um_gap0p5"))

    def test_metal1_limits(self):
        self.assertIn("* M1.e Metal1 at (0.505, 1.000): space 0.210 um", self.only_line("m1_gap0p21"))
        self.assertClean("m1_gap0p23", "m1_narrow0p3")

    def test_upper_metals_by_layer(self):
        self.assertIn("* M4.e Metal4", self.only_line("m4_gap0p23"))
        self.assertIn("* M5.e Metal5", self.only_line("m5_gap0p23"))

    def test_topmetal2_limits(self):
        line = self.only_line("tm2_gap4p9")
        self.assertIn("* TM2.bR TopMetal2 at (8.450, 30.000): space 4.900 um", line)
        self.assertIn("over 60.000 um, limit 5.000 um", line)
        self.assertClean("tm2_gap5p1", "tm2_run50", "tm2_in_ind")

    # BROKEN INPUT
    def assertBroken(self, *paths):
        result = run_script(*paths)
        self.assertEqual(result.returncode, 2, result.stdout)
        self.assertTrue(result.stderr.strip())
        return result

    def test_missing_file(self):
        self.assertBroken(self.path / "absent.gds")

    def test_text_file_named_gds(self):
        path = self.path / "text.gds"
        path.write_text("lu_b_violations = 0\nwide_space_violations = 0\n")
        self.assertBroken(path)

    def test_oasis_named_gds(self):
        layout = db.Layout()
        layout.create_cell("TOP").shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 1000, 1000))
        path = self.path / "oasis.gds"
        options = db.SaveLayoutOptions()
        options.format = "OASIS"
        layout.write(str(path), options)
        self.assertBroken(path)

    def test_truncated_gds(self):
        whole = (self.path / "lu_19p5.gds").read_bytes()
        path = self.path / "truncated.gds"
        path.write_bytes(whole[:len(whole) // 2])
        self.assertBroken(path)

    def test_empty_layout(self):
        self.assertBroken(write_gds(self.path / "empty.gds", []))

    def test_no_checked_layer(self):
        self.assertBroken(write_gds(self.path / "poly.gds", [(GATPOLY, (0, 0, 1, 1))]))

    def test_top_cell_count(self):
        self.assertBroken(write_gds(self.path / "two.gds", TIE, cells=("ONE", "TWO")))
        self.assertBroken(write_gds(self.path / "none.gds", [], cells=()))

    def test_one_broken_file_fails_the_run(self):
        result = self.assertBroken(self.path / "lu_19p5.gds", self.path / "absent.gds")
        self.assertIn("lu_b_violations = 0", result.stdout)
