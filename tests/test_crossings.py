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



class Figures(unittest.TestCase):
    def test_the_bench_and_corner_line(self):
        text = "row x, met on the schematic: 1 (at most 2) at ss_cold\nclkout ss_cold: duty_pct=46.6, skew_ps=-16.3\n"
        self.assertEqual(crossings.figures_of(text, "clkout", "ss_cold"), "duty_pct=46.6, skew_ps=-16.3")
        self.assertEqual(crossings.figures_of(text, "clkout", "ff_hot"), "")
        self.assertEqual(crossings.figures_of(text, "dco", "ss_cold"), "")


class RunFiles(unittest.TestCase):
    def test_commit_and_rows_from_a_run_file(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            out = Path(d)
            (out / "line-ss_cold.txt").write_text(
                "# exit 1, 0.20 minutes, commit bc4c30f\nline ss_cold: tau_fastest_ps=71.919\n"
                "row line_reach, missed: 71.9194 ps (at most 67.5) at ss_cold\n")
            bench, corner, rows, error, minutes, figs, commit = crossings.from_file("line", "ss_cold", out)
            self.assertEqual((bench, corner, commit, error), ("line", "ss_cold", "bc4c30f", ""))
            self.assertEqual(rows, [("line_reach", False, "71.9194 ps", "at most 67.5")])
            self.assertAlmostEqual(minutes, 0.2)
            self.assertEqual(figs, "tau_fastest_ps=71.919")

    def test_run_file_without_commit_or_missing_is_an_error_row(self):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            out = Path(d)
            (out / "line-ff_hot.txt").write_text("# exit 0, 0.20 minutes\nrow line_reach, met: 48 ps (at most 67.5) at ff_hot\n")
            self.assertIn("no exit line", crossings.from_file("line", "ff_hot", out)[3])
            self.assertIn("missing", crossings.from_file("tdc", "ff_hot", out)[3])
            self.assertEqual(crossings.from_file("tdc", "ff_hot", out)[2], [])


if __name__ == "__main__":
    unittest.main()
