"""The reset test (tests/rtl/tb_reset.sv, Icarus) reads 0 on the logic and catches a flop left
without reset: python3 -m unittest tests/test_rtl_reset.py. Needs iverilog; fails without it."""
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def unknown_bits(rtl_dir):
    files = sorted(rtl_dir.glob("*.sv"), key=lambda p: (not p.name.endswith("_pkg.sv"), p.name))
    with tempfile.TemporaryDirectory() as tmp:
        vvp = Path(tmp) / "tb_reset.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, files),
                        str(ROOT / "tests" / "rtl" / "tb_reset.sv")], check=True, capture_output=True)
        out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    return int(re.search(r"^reset_unknown = (\d+)$", out, re.M).group(1))


class ResetTest(unittest.TestCase):
    def test_logic_has_no_unknown_output(self):
        self.assertEqual(unknown_bits(ROOT / "rtl"), 0)

    def test_flop_without_reset_is_caught(self):
        with tempfile.TemporaryDirectory() as tmp:
            copy = Path(tmp) / "rtl"
            shutil.copytree(ROOT / "rtl", copy)
            top = copy / "hatch_ctrl.sv"
            text = top.read_text()
            self.assertIn("      e_obs   <= '0;\n", text)
            top.write_text(text.replace("      e_obs   <= '0;\n", "", 1))   # e_obs keeps x in reset
            # 10 bits at 17 checks with reset held and 2 more before the ref_ck reset synchroniser
            # lets e_obs take a value
            self.assertEqual(unknown_bits(copy), 10 * 19)


if __name__ == "__main__":
    unittest.main()
