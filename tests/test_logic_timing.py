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
        self.assertEqual(paths["q_stage"][0], ("n8_r", "u_canc.e_c", 9.612, -0.010))
        self.assertEqual(len(paths["reg_to_reg"]), 3)

    def test_figures_from_launch(self):
        code, text = summary(CASES / "logic_timing_report.txt")
        self.assertEqual(code, 3)                                   # a path misses the clock
        self.assertIn("ref_ck_reg_to_reg_ns = 11.995\n", text)
        self.assertIn("ref_ck_q_to_reg_ns = 6.492\n", text)         # launched at the fall, 5 ns
        self.assertIn("ref_ck_q_stage_ns = 9.612\n", text)          # from its register's clock
        self.assertIn("q_slack_ns = -1.728\n", text)
        self.assertIn("reg_to_reg_slack_ns = -2.191\n", text)
        self.assertEqual(text.count("u_canc.e_c -> u_pi.fc_reg"), 1)  # bits merged

    def test_worst_is_picked_in_either_order(self):
        # the worse path last in the file (met report) and first (above): both give the worst
        paths = logic_timing.parse((CASES / "logic_timing_met.txt").read_text())
        self.assertEqual(paths["reg_to_reg"][0][1], "u_pi.fc_reg")
        code, text = summary(CASES / "logic_timing_met.txt")
        self.assertEqual(code, 0)
        self.assertIn("ref_ck_reg_to_reg_ns = 9.700\n", text)
        self.assertIn("ref_ck_q_to_reg_ns = 4.511\n", text)
        self.assertIn("q_slack_ns = 0.127\n", text)               # q's own path, not its stage's
        self.assertIn("ref_ck_q_stage_ns = 9.251\n", text)         # the worse stage path, last in the file

    def test_register_paths_alone_do_not_fail(self):
        # the filter's paths left to the flow: their slack is a figure, the q paths decide
        code, text = summary(CASES / "logic_timing_r2r_miss.txt")
        self.assertEqual(code, 0)
        self.assertIn("reg_to_reg_slack_ns = -16.615\n", text)
        self.assertIn("ref_ck_reg_to_reg_ns = 26.173\n", text)
        self.assertIn("q_slack_ns = 0.347\n", text)

    def test_a_q_stage_miss_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = Path(tmp) / "stage_miss.txt"
            path.write_text((CASES / "logic_timing_r2r_miss.txt").read_text().replace("slack 0.347", "slack -0.020"))
            code, text = summary(path)
        self.assertEqual(code, 3)
        self.assertIn("q_slack_ns = -0.020\n", text)

    def test_missing_or_garbled_report_fails(self):
        code, _ = summary(CASES / "does_not_exist.txt")
        self.assertEqual(code, 1)
        with tempfile.TemporaryDirectory() as tmp:
            for name, text in (("empty.txt", ""),
                               ("garbled.txt", "reg_to_reg 0: a -> b  arrival x ns  slack 1 ns\n"),
                               ("no_q.txt", "reg_to_reg 0: a -> b  arrival 1.0 ns  slack 8.0 ns\n"),
                               ("no_stage.txt", "reg_to_reg 0: a -> b  arrival 1.0 ns  slack 8.0 ns\n"
                                                "q_to_reg 0: q[1] -> n8_r[0]  arrival 8.0 ns  slack 1.0 ns\n")):
                path = Path(tmp) / name
                path.write_text(text)
                code, _ = summary(path)
                self.assertEqual(code, 1, name)


if __name__ == "__main__":
    unittest.main()
