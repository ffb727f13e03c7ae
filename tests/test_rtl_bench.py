"""Unit tests of the logic bench's reset-test reading (benches/hatch/rtl.py): python3 -m unittest."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.hatch.common import BenchError  # noqa: E402
from benches.hatch.rtl import parse_reset  # noqa: E402


class ParseReset(unittest.TestCase):
    def test_known_answer(self):
        out = "# 10 unknown output bits with reset held\nreset_unknown = 10\n"
        self.assertEqual(parse_reset(out, 0, "log"), 10)

    def test_zero_is_read_not_assumed(self):
        self.assertEqual(parse_reset("reset_unknown = 0\n", 0, "log"), 0)

    def test_crash_fails(self):
        with self.assertRaises(BenchError):
            parse_reset("reset_unknown = 0\n", 1, "log")

    def test_missing_line_fails(self):
        with self.assertRaises(BenchError):
            parse_reset("# 3 unknown output bits\n", 0, "log")

    def test_garbled_count_fails(self):
        for out in ("reset_unknown = x\n", "reset_unknown = -1\n", "reset_unknown = 2.5\n"):
            with self.assertRaises(BenchError):
                parse_reset(out, 0, "log")

    def test_two_counts_fail(self):
        with self.assertRaises(BenchError):
            parse_reset("reset_unknown = 0\nreset_unknown = 4\n", 0, "log")


if __name__ == "__main__":
    unittest.main()
