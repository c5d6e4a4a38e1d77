import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import report  # noqa: E402
from report import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
SLOW = (CASES / "flow_sta_slow.log").read_text()
FAST = (CASES / "flow_sta_fast.log").read_text()


def run(arguments):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = report.main(arguments)
    return code, out.getvalue()


# VIOLATIONS

class Violations(unittest.TestCase):
    def test_last_route_pass_plus_antenna_nets_after_it(self):
        # 3 left by the second pass, 2 antenna nets after it; the 26, 4 and 1 before it do not count
        self.assertEqual(report.violations(ROUTE_LOG, DRC_REPORT), 5)

    def test_clean_route(self):
        clean = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")
        clean = clean.replace("Found 2 net violations.", "Found 0 net violations.")
        self.assertEqual(report.violations(clean, ""), 0)

    def test_antenna_nets_alone(self):
        routed = ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = 0.")
        self.assertEqual(report.violations(routed, ""), 2)

    def test_report_that_disagrees_with_the_log_fails(self):
        with self.assertRaises(ReportError):
            report.violations(ROUTE_LOG, "")
        with self.assertRaises(ReportError):
            report.violations(ROUTE_LOG, DRC_REPORT + DRC_REPORT)

    def test_no_antenna_check_after_the_last_pass_fails(self):
        cut = ROUTE_LOG.split("[INFO ANT-0002] Found 2 net violations.")[0]
        with self.assertRaises(ReportError):
            report.violations(cut, DRC_REPORT)

    def test_no_route_count_fails(self):
        with self.assertRaises(ReportError):
            report.violations("", DRC_REPORT)
        without = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
        with self.assertRaises(ReportError):
            report.violations(without, DRC_REPORT)

    def test_garbled_count_fails(self):
        for garbled in (
            ROUTE_LOG.replace("Number of violations = 3.", "Number of violations = three."),
            ROUTE_LOG.replace("Found 2 net violations.", "Found -2 net violations."),
        ):
            with self.assertRaises(ReportError):
                report.violations(garbled, DRC_REPORT)


# SLACK

class Slack(unittest.TestCase):
    def test_known_answers(self):
        self.assertEqual(report.slacks(SLOW), (2.505, 0.098))
        self.assertEqual(report.slacks(FAST), (3.043, 0.077))

    def test_negative_slack(self):
        failing = SLOW.replace("worst slack min 0.098", "worst slack min -0.120")
        self.assertEqual(report.slacks(failing), (2.505, -0.120))

    def test_worst_corner_in_either_order(self):
        slow, fast = (2.505, 0.098), (3.043, 0.077)
        self.assertEqual(report.worst_over_corners({"slow": slow, "fast": fast}), (2.505, 0.077))
        self.assertEqual(report.worst_over_corners({"fast": fast, "slow": slow}), (2.505, 0.077))
        self.assertEqual(report.worst_over_corners({"slow": (3.0, 0.05), "fast": (1.0, 0.2)}), (1.0, 0.05))
        self.assertEqual(report.worst_over_corners({"fast": (1.0, 0.2), "slow": (3.0, 0.05)}), (1.0, 0.05))

    def test_missing_or_repeated_slack_fails(self):
        for broken in (
            SLOW.replace("worst slack max 2.505\n", ""),
            SLOW.replace("worst slack min 0.098\n", ""),
            SLOW + "worst slack min 0.098\n",
            "",
        ):
            with self.assertRaises(ReportError):
                report.slacks(broken)

    def test_garbled_slack_fails(self):
        for garbled in (
            SLOW.replace("worst slack max 2.505", "worst slack max 2.5.05"),
            SLOW.replace("worst slack max 2.505", "worst slack max INF"),
            SLOW.replace("worst slack min 0.098", "worst slack min 0.098 ns extra"),
        ):
            with self.assertRaises(ReportError):
                report.slacks(garbled)

    def test_warning_or_error_fails(self):
        for noisy in (
            "Warning: There are 4 unconstrained endpoints.\n" + SLOW,
            SLOW.replace("Found 0 partially", "Error: cannot read file x.spef\nFound 0 partially"),
        ):
            with self.assertRaises(ReportError):
                report.slacks(noisy)

    def test_no_corner_fails(self):
        with self.assertRaises(ReportError):
            report.worst_over_corners({})


# COMMAND LINE

class CommandLine(unittest.TestCase):
    def arguments(self, slow, fast):
        return ["--route-log", str(CASES / "flow_route.log"), "--drc-report", str(CASES / "flow_route_drc.rpt"),
                "--sta", f"slow={slow}", "--sta", f"fast={fast}"]

    def test_three_figures_in_either_corner_order(self):
        slow, fast = CASES / "flow_sta_slow.log", CASES / "flow_sta_fast.log"
        expected = "violations = 5\nsetup_slack_ns = 2.505\nhold_slack_ns = 0.077\n"
        self.assertEqual(run(self.arguments(slow, fast)), (0, expected))
        swapped = ["--route-log", str(CASES / "flow_route.log"), "--drc-report", str(CASES / "flow_route_drc.rpt"),
                   "--sta", f"fast={fast}", "--sta", f"slow={slow}"]
        self.assertEqual(run(swapped), (0, expected))

    def test_missing_report_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = Path(folder) / "fast.log"
            self.assertEqual(run(self.arguments(CASES / "flow_sta_slow.log", missing)), (1, ""))

    def test_garbled_report_prints_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            garbled = Path(folder) / "fast.log"
            garbled.write_text(FAST.replace("worst slack min 0.077", "worst slack min"))
            self.assertEqual(run(self.arguments(CASES / "flow_sta_slow.log", garbled)), (1, ""))

    def test_repeated_corner_fails(self):
        slow = CASES / "flow_sta_slow.log"
        self.assertEqual(run(self.arguments(slow, slow) + ["--sta", f"slow={slow}"]), (1, ""))


if __name__ == "__main__":
    unittest.main()
