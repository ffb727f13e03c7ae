"""The equivalence check's own parts (tests/rtl/equiv.py): the reference's renaming and the
reading of the testbench's counts. python3 -m unittest tests/test_rtl_equiv.py. No simulator."""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
import equiv  # noqa: E402

GOOD = """mismatch e_q = 0
mismatch e_c = 0
mismatch fc = 3
mismatch cb = 0
mismatch dth = 0
mismatch div_sel = 0
mismatch other_outputs = 7
cycles = 1200
"""


class RenameTest(unittest.TestCase):
    def test_modules_package_and_uses_renamed(self):
        src = {"rtl/a_pkg.sv": "package a_pkg;\n  localparam int N = 2;\nendpackage\n",
               "rtl/seq.sv": "module seq import a_pkg::*; (input logic seq_en);\nendmodule\n",
               "rtl/top.sv": "module top;\n  logic seq_en;\n  seq u_seq (.seq_en);\nendmodule\n"}
        out = equiv.renamed(src)
        self.assertIn("package a_pkg_ref;", out["rtl/a_pkg.sv"])
        self.assertIn("module seq_ref import a_pkg_ref::*; (input logic seq_en);", out["rtl/seq.sv"])
        self.assertIn("  seq_ref u_seq (.seq_en);", out["rtl/top.sv"])
        self.assertIn("  logic seq_en;", out["rtl/top.sv"])          # a longer name is left

    def test_no_module_fails(self):
        with self.assertRaises(ValueError):
            equiv.renamed({"rtl/x.sv": "// nothing\n"})


class ParseTest(unittest.TestCase):
    def test_counts(self):
        counts, cycles = equiv.parse(GOOD)
        self.assertEqual(cycles, 1200)
        self.assertEqual(counts["fc"], 3)
        self.assertEqual(counts["e_q"], 0)
        self.assertEqual(counts["other_outputs"], 7)

    def test_missing_signal_or_cycles_fails(self):
        for bad in (GOOD.replace("mismatch dth = 0\n", ""), GOOD.replace("cycles = 1200\n", ""),
                    GOOD.replace("cycles = 1200", "cycles = 0"), GOOD.replace("= 3", "= three"), ""):
            with self.assertRaises(ValueError):
                equiv.parse(bad)


if __name__ == "__main__":
    unittest.main()
