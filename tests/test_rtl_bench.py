"""Unit tests of the logic bench's reset-test and cell-count reading (benches/hatch/rtl.py): python3 -m unittest."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.hatch.common import BenchError  # noqa: E402
import json  # noqa: E402
from benches.hatch.rtl import parse_cells, parse_reset  # noqa: E402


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


def stat(by_type, n=None):
    return json.dumps({"design": {"num_cells": sum(by_type.values()) if n is None else n,
                                  "num_cells_by_type": by_type}})


class ParseCells(unittest.TestCase):
    LIB = {"sky130_fd_sc_hd__dfrtp_1": 300, "sky130_fd_sc_hd__nand2_1": 2700}

    def test_known_answer(self):
        self.assertEqual(parse_cells(stat(self.LIB), "sky130_fd_sc_hd__"), 3000)

    def test_factor_of_two(self):
        doubled = {k: 2 * v for k, v in self.LIB.items()}
        self.assertEqual(parse_cells(stat(doubled), "sky130_fd_sc_hd__"), 6000)

    def test_generic_count_without_prefix(self):
        self.assertEqual(parse_cells(stat({"$_DFF_PN0_": 2, "$_AND_": 5})), 7)

    def test_unmapped_cell_fails(self):
        with self.assertRaises(BenchError):
            parse_cells(stat({**self.LIB, "$_DFF_PN0_": 1}), "sky130_fd_sc_hd__")

    def test_negative_or_inconsistent_count_fails(self):
        for text in (stat(self.LIB, n=-3000), stat(self.LIB, n=1500)):
            with self.assertRaises(BenchError):
                parse_cells(text, "sky130_fd_sc_hd__")

    def test_garbled_fails(self):
        for text in ("", "3096 cells", "{\"design\": {}}", "[1, 2]"):
            with self.assertRaises(BenchError):
                parse_cells(text)


if __name__ == "__main__":
    unittest.main()
