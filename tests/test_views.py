"""The benches' note of which blocks come from an extracted layout (hatch.common.extracted_cells)."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hatch.common import BenchError, extracted_cells  # noqa: E402


class Views(unittest.TestCase):
    def test_extracted_and_schematic(self):
        text = ("* The cells of bench tdc\n* vdl_line, extracted by the project\n* vdl_line\n"
                ".subckt vdl_line in out vdd vss\n.ends\n* saff\n.subckt saff d ck q qb vdd vss\n.ends\n")
        self.assertEqual(extracted_cells(text), ["vdl_line"])

    def test_all_schematics(self):
        self.assertEqual(extracted_cells("* saff\n.subckt saff d ck q qb vdd vss\n.ends\n"), [])

    def test_heading_without_subckt_fails(self):
        with self.assertRaises(BenchError):
            extracted_cells("* vdl_line, extracted by Magic\n* saff\n.subckt saff d ck q qb vdd vss\n.ends\n")


if __name__ == "__main__":
    unittest.main()
