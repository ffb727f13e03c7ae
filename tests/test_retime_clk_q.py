"""The retiming flop's clock to q (tools/retime_clk_q.py): its figures from the deck's measures.
python3 -m unittest tests/test_retime_clk_q.py. No simulator run."""
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import retime_clk_q  # noqa: E402
from hatch.common import BenchError  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "retime_clk_q.log").read_text()


def with_value(text, name, value):
    return re.sub(rf"(?m)^{name}\s*=.*$", f"{name} = {value:e}", text)


class Figures(unittest.TestCase):
    def test_known_answer(self):
        f = retime_clk_q.figures(CASE)
        self.assertAlmostEqual(f["clk_ns"], 0.42369, places=4)
        self.assertAlmostEqual(f["q_rise_ns"], 0.75363, places=4)
        self.assertAlmostEqual(f["q_fall_ns"], 0.79736, places=4)
        self.assertAlmostEqual(f["q_ns"], 0.79736, places=4)          # the later edge: q falling
        self.assertAlmostEqual(f["q_slew_ns"], 0.26639, places=4)     # the slower: q rising
        self.assertAlmostEqual(f["input_delay_ns"], 5.79736, places=4)  # after the REF_CK rise

    def test_worst_in_either_order(self):
        # the rising edge later and the falling edge slower: the other picks
        text = with_value(CASE, "t_qr", 16.85e-9)
        text = with_value(text, "t_qr80", 16.70e-9)
        text = with_value(text, "t_qr20", 16.64e-9)
        f = retime_clk_q.figures(text)
        self.assertAlmostEqual(f["q_ns"], 0.85, places=4)
        self.assertAlmostEqual(f["q_slew_ns"], 0.23121, places=4)

    def test_missing_garbled_or_failed_run_fails(self):
        bad = [CASE.replace("t_qf ", "t_qx "),                        # a measure missing
               re.sub(r"(?m)^t_rc\s*=.*$", "t_rc = x", CASE),         # garbled
               CASE + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-08\n",
               CASE + "\nError: measure  t_qr  when(WHEN) : out of interval\n",
               with_value(CASE, "q0_end", 0.4),                       # q0 did not capture 1
               with_value(CASE, "q1_end", 1.5),                       # q1 did not capture 0
               with_value(CASE, "t_rc", 15.9e-9),                     # the clock before REF_CK's fall
               with_value(CASE, "t_qr20", 16.95e-9),                  # 20 % after 80 %
               ""]
        for text in bad:
            with self.subTest(text=text[-80:]):
                with self.assertRaises(BenchError):
                    retime_clk_q.figures(text)


if __name__ == "__main__":
    unittest.main()
