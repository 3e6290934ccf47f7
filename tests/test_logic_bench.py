"""Tests of scripts/logic_bench.py (figure parsing, endings, missing sources) and of the scoreboard that the
logic testbenches share, on known answers in Icarus."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench as lb  # noqa: E402

GOOD = """case wake-up at 212.0 ns
  ok   wake-up: READY rises at 3387.55 ns
cases = 22
checks = 75
failures = 3
tests/logic/gempix_logic_tb.sv:258: $finish called at 139337550 (1ps)
"""


class ParseCount(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(lb.parse_count(GOOD, "failures"), 3)
        self.assertEqual(lb.parse_count(GOOD, "checks"), 75)

    def test_name_is_whole(self):
        text = "unknown_samples = 4\nunknown_outputs = 0\n"
        self.assertEqual(lb.parse_count(text, "unknown_outputs"), 0)

    def test_missing_line(self):
        with self.assertRaises(lb.BenchError):
            lb.parse_count("cases = 22\n", "failures")

    def test_garbled_value(self):
        for bad in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures =\n"):
            with self.assertRaises(lb.BenchError, msg=bad):
                lb.parse_count(bad, "failures")

    def test_repeated_line(self):
        with self.assertRaises(lb.BenchError):
            lb.parse_count("failures = 0\nfailures = 1\n", "failures")


class Ending(unittest.TestCase):
    def test_finished(self):
        lb.check_ending(GOOD, "logic")

    def test_no_finish(self):
        with self.assertRaises(lb.BenchError):
            lb.check_ending("failures = 0\n", "logic")

    def test_timeout(self):
        with self.assertRaises(lb.BenchError):
            lb.check_ending("timeout at 400000.0 ns\nfailures = 1\n$finish called at 1\n", "logic")


class MissingSources(unittest.TestCase):
    def test_exits_non_zero_without_figures(self):
        here = os.getcwd()
        with tempfile.TemporaryDirectory() as root:
            os.chdir(root)
            try:
                out, err = io.StringIO(), io.StringIO()
                with redirect_stdout(out), redirect_stderr(err):
                    rc = lb.main(["logic_bench.py", os.path.join(root, "out")])
            finally:
                os.chdir(here)
        self.assertNotEqual(rc, 0)
        self.assertNotIn("failures =", out.getvalue())
        self.assertIn("missing source", err.getvalue())


class ScoreboardKnownAnswer(unittest.TestCase):
    """One wake-up of the sequencer, seen by three scoreboards: as it is, with AZ one clock late (two samples
    wrong at each of AZ's edges), and with CHK unknown (every sample wrong: 268 clock edges in the run)."""

    def test_counts(self):
        root = os.path.join(os.path.dirname(__file__), "..")
        sources = [os.path.join(root, p) for p in
                   ("rtl/gempix_seq.sv", "tests/logic/gempix_seq_check.sv", "tests/logic/gempix_seq_check_tb.sv")]
        with tempfile.TemporaryDirectory() as folder:
            text = lb.build_and_run("check", sources, folder)
        self.assertEqual(lb.parse_count(text, "corrections"), 1)
        self.assertEqual(lb.parse_count(text, "clean_mismatches"), 0)
        self.assertEqual(lb.parse_count(text, "late_mismatches"), 4)
        self.assertEqual(lb.parse_count(text, "unknown_mismatches"), 268)


if __name__ == "__main__":
    unittest.main()
