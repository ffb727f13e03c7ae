"""The loop decks' start with three cycles of latency: loop_en's timed write and the cycle-0 edge."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from hatch import loop  # noqa: E402


class LoopStartTest(unittest.TestCase):
    def test_cycle0_is_the_fifth_edge_and_model_rise_four(self):
        # edge 4 counted from 0 (the model's --start-rise 4), loop_en two edges before it
        self.assertEqual(loop.START, 4)
        self.assertEqual(loop.LATENCY, 3)
        self.assertEqual(loop.FIRST_UPDATE, 2)

    def test_loop_en_written_at_its_time_after_the_preload(self):
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "bus.txt"
            _, t_end = loop.bus_vectors(path, [(loop.CTRL, 0x10), (loop.CB, 5)], timed=[(22.7e-9, loop.CTRL, 0x11)])
            rows = [r.split() for r in path.read_text().splitlines()[1:]]
        # the pclk rises (column 2) with pwrite (column 3) high: the writes, in order
        writes = [(float(r[0][:-1]), r) for a, r in zip(rows, rows[1:]) if a[2] == "0s" and r[2] == "1s" and r[3] == "1s"]
        self.assertEqual(len(writes), 3)
        self.assertAlmostEqual(writes[-1][0], 22.7, places=6)      # ns: the timed write's clock edge
        self.assertLess(writes[1][0], 1.0)                          # the preload long before it
        self.assertEqual(writes[-1][1][-1], "1s")                   # loop_en, pwdata bit 0

    def test_timed_write_before_the_preload_ends_goes_after_it(self):
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "bus.txt"
            loop.bus_vectors(path, [(loop.CTRL, 0x10)] * 4, timed=[(0.0, loop.CTRL, 0x11)])
            rows = [r.split() for r in path.read_text().splitlines()[1:]]
        times = [float(r[0][:-1]) for r in rows]
        self.assertEqual(times, sorted(times))


if __name__ == "__main__":
    unittest.main()
