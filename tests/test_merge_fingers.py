"""tools/merge_fingers.py: a flat extracted netlist's parallel fingers merged into one device."""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    return {l.split()[0]: l.split() for l in text.splitlines() if l.startswith("X")}


def param(tok, key):
    return float(next(t for t in tok if t.startswith(key + "="))[len(key) + 1:])


class MergeFingers(unittest.TestCase):
    def test_three_fingers_one_device(self):
        got = devices(merge_fingers.run(CASE))
        self.assertEqual(sorted(got), ["X0", "X3", "X4"])
        p = got["X0"]
        self.assertEqual(p[1:5], ["out", "in", "p", "vdd"])       # nets sorted: out before p
        self.assertAlmostEqual(param(p, "w"), 12)
        self.assertEqual(param(p, "nf"), 3)
        # out touches X0's drain, X1's source and X2's drain; p the rest
        self.assertAlmostEqual(param(p, "ad"), 0.66 + 0.66 + 0.66)
        self.assertAlmostEqual(param(p, "as"), 1.24 + 0.66 + 0.66)
        self.assertAlmostEqual(param(p, "pd"), 4.33 * 3)
        self.assertAlmostEqual(param(p, "ps"), 8.62 + 4.33 + 4.33)

    def test_single_and_suffixes_pass(self):
        got = devices(merge_fingers.run(CASE))
        self.assertNotIn("nf=", " ".join(got["X3"]))
        self.assertAlmostEqual(param(got["X3"], "w"), 1)
        # a gate capacitor: drain and source on one net keep its two areas, 2.142k read as 2142
        self.assertAlmostEqual(param(got["X4"], "ad") + param(got["X4"], "as"), 1.16 + 2142)
        self.assertIn("Cw0 out vss 2.5e-15", merge_fingers.run(CASE))

    def test_order_of_fingers_does_not_matter(self):
        lines = CASE.splitlines()
        swapped = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:])
        a, b = devices(merge_fingers.run(CASE))["X0"], devices(merge_fingers.run(swapped))["X1"]
        self.assertEqual(a[1:], b[1:])

    def test_garbled_fails(self):
        for bad in (CASE.replace("w=4 l=0.15", "w=four l=0.15", 1),
                    CASE.replace(" l=0.15", "", 1),
                    CASE.replace(".ends cell", ""),
                    "* nothing\n"):
            with self.assertRaises(ValueError):
                merge_fingers.run(bad)


if __name__ == "__main__":
    unittest.main()
