import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

# Loaded by path under its own name, because "run" is too common a module name to put on sys.path
SCRIPT = Path(__file__).resolve().parent.parent / "tb" / "run.py"
SPEC = importlib.util.spec_from_file_location("logic_run", SCRIPT)
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)
LogicError = run.LogicError

BENCH_END = """sequencer_tb: 54 conversions, 46 held outputs judged, worst -0.200 mV, 14 rst_n pulses
FAIL phase_order at 47.500 ns: gap followed by integrate
FAIL phase_length at 52.500 ns: integrate lasted 3 cycles, expected 4
failures = 2
sequencer_tb.sv:437: $finish called at 6070000 (1ps)
"""


class ReadCount(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(run.read_count(BENCH_END, "failures"), 2)
        unknown = "UNKNOWN adc_track = x at 2.501 ns\nunknown_outputs = 17\n"
        self.assertEqual(run.read_count(unknown, "unknown_outputs"), 17)
        self.assertEqual(run.read_count("unknown_outputs = 0\n", "unknown_outputs"), 0)

    def test_names_are_kept_apart(self):
        text = "unknown_outputs = 4\nfailures = 31\n"
        self.assertEqual(run.read_count(text, "failures"), 31)
        self.assertEqual(run.read_count(text, "unknown_outputs"), 4)

    def test_missing_line_fails(self):
        with self.assertRaises(LogicError):
            run.read_count(BENCH_END.replace("failures = 2\n", ""), "failures")
        with self.assertRaises(LogicError):
            run.read_count("", "unknown_outputs")

    def test_garbled_line_fails(self):
        for line in ("failures = 2x", "failures = -1", "failures =", "failures=2", "failures = 2.0", "failures = nan"):
            with self.subTest(line=line), self.assertRaises(LogicError):
                run.read_count(line + "\n", "failures")

    def test_repeated_line_fails(self):
        with self.assertRaises(LogicError):
            run.read_count("failures = 0\nfailures = 0\n", "failures")


class Simulate(unittest.TestCase):
    def test_stopped_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(LogicError):
                run.simulate("logic_stops_tb", "tests/cases/logic_stops_tb.sv", Path(folder))

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(LogicError):
                run.simulate("sequencer_tb", "tb/absent_tb.sv", Path(folder))

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.dict(os.environ, {"PATH": folder, "SIGNOFF_DIR": folder}), \
                    contextlib.redirect_stderr(io.StringIO()) as message:
                self.assertEqual(run.main(), 1)
        self.assertIn("iverilog is not installed", message.getvalue())


if __name__ == "__main__":
    unittest.main()
