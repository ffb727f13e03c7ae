"""The crossings tool's reading of signoff sim's row lines."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402


class Rows(unittest.TestCase):
    def test_met_and_missed(self):
        text = ("line ff_hot: tau_fastest_ps=48.027\n"
                "row line_reach, met on the schematic: 48.0267 ps (at most 67.5) at ff_hot\n"
                "row duty, missed on the schematic: 46.6 % (at least 48) at ss_cold\n")
        self.assertEqual(crossings.rows_of(text), [("line_reach", True, "48.0267 ps", "at most 67.5"),
                                                   ("duty", False, "46.6 %", "at least 48")])

    def test_garbled_lines_are_not_rows(self):
        for text in ("", "row line_reach met 48 ps\n", "rows: 3\n", "row x, fine: 1 (at most 2) at tt\n"):
            with self.subTest(text=text):
                self.assertEqual(crossings.rows_of(text), [])


if __name__ == "__main__":
    unittest.main()


class Figures(unittest.TestCase):
    def test_the_bench_and_corner_line(self):
        text = "row x, met on the schematic: 1 (at most 2) at ss_cold\nclkout ss_cold: duty_pct=46.6, skew_ps=-16.3\n"
        self.assertEqual(crossings.figures_of(text, "clkout", "ss_cold"), "duty_pct=46.6, skew_ps=-16.3")
        self.assertEqual(crossings.figures_of(text, "clkout", "ff_hot"), "")
        self.assertEqual(crossings.figures_of(text, "dco", "ss_cold"), "")
