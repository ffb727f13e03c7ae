"""The summary of the logic's timing report (tools/logic_timing.py, make logic-timing):
python3 -m unittest tests/test_logic_timing.py. No simulator or STA run."""
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import logic_timing  # noqa: E402

CASES = ROOT / "tests" / "cases"


def summary(path):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        code = logic_timing.main(["logic_timing.py", str(path)])
    return code, out.getvalue()


class LogicTimingTest(unittest.TestCase):
    def test_worst_paths_and_buses(self):
        paths = logic_timing.parse((CASES / "logic_timing_report.txt").read_text())
        self.assertEqual(paths["reg_to_reg"][0], ("u_canc.e_c", "u_pi.fc_reg", 11.995, -2.191))
        self.assertEqual(paths["q_to_reg"][0], ("q", "u_canc.e_c", 11.492, -1.728))
        self.assertEqual(len(paths["reg_to_reg"]), 3)

    def test_figures_from_launch(self):
        code, text = summary(CASES / "logic_timing_report.txt")
        self.assertEqual(code, 3)                                   # a path misses the clock
        self.assertIn("ref_ck_reg_to_reg_ns = 11.995\n", text)
        self.assertIn("ref_ck_q_to_reg_ns = 6.492\n", text)         # this report's launch: 5 ns
        self.assertIn("ref_ck_q_slack_ns = -1.728\n", text)
        self.assertIn("ref_ck_reg_to_reg_slack_ns = -2.191\n", text)
        self.assertEqual(text.count("u_canc.e_c -> u_pi.fc_reg"), 1)  # bits merged

    def test_worst_is_picked_in_either_order(self):
        # the worse path last in the file (met report) and first (above): both give the worst
        paths = logic_timing.parse((CASES / "logic_timing_met.txt").read_text())
        self.assertEqual(paths["reg_to_reg"][0][1], "u_pi.fc_reg")
        code, text = summary(CASES / "logic_timing_met.txt")
        self.assertEqual(code, 0)
        self.assertIn("ref_ck_reg_to_reg_ns = 9.700\n", text)
        self.assertIn("ref_ck_q_to_reg_ns = 7.111\n", text)         # 9.511 ns arrival, launched at 2.4
        self.assertIn("from q (launched 2.400 ns after the REF rise)", text)
        self.assertIn("ref_ck_q_slack_ns = 0.127\n", text)

    def test_launch_is_read_not_assumed(self):
        # the same paths launched at 5 ns read 2.6 ns shorter: the launch comes from the report
        text = (CASES / "logic_timing_met.txt").read_text().replace("q_launch 2.400 ns", "q_launch 5.000 ns")
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "late.txt"
            path.write_text(text)
            code, out = summary(path)
        self.assertEqual(code, 0)
        self.assertIn("ref_ck_q_to_reg_ns = 4.511\n", out)
        self.assertAlmostEqual(logic_timing.launch("q_launch 2.400 ns\n"), 2.4)

    def test_missing_or_garbled_launch_fails(self):
        met = (CASES / "logic_timing_met.txt").read_text()
        with tempfile.TemporaryDirectory() as tmp:
            for name, text in (("no_launch.txt", met.replace("q_launch 2.400 ns\n", "")),
                               ("two_launches.txt", "q_launch 1.000 ns\n" + met),
                               ("garbled_launch.txt", met.replace("q_launch 2.400 ns", "q_launch x ns")),
                               ("past_period.txt", met.replace("q_launch 2.400 ns", "q_launch 12.000 ns"))):
                path = Path(tmp) / name
                path.write_text(text)
                code, _ = summary(path)
                self.assertEqual(code, 1, name)

    def test_missing_or_garbled_report_fails(self):
        code, _ = summary(CASES / "does_not_exist.txt")
        self.assertEqual(code, 1)
        with tempfile.TemporaryDirectory() as tmp:
            for name, text in (("empty.txt", ""),
                               ("garbled.txt", "reg_to_reg 0: a -> b  arrival x ns  slack 1 ns\n"),
                               ("no_q.txt", "q_launch 2.400 ns\nreg_to_reg 0: a -> b  arrival 1.0 ns  slack 8.0 ns\n")):
                path = Path(tmp) / name
                path.write_text(text)
                code, _ = summary(path)
                self.assertEqual(code, 1, name)


if __name__ == "__main__":
    unittest.main()
