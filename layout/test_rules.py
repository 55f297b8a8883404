import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (CONT, (0.42, 0.42, 0.58, 0.58))]
RAIL = [(METAL1, (0, -6, 40, -5))]


# CASES
def write(directory, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for spec, (x0, y0, x1, y1) in shapes:
        box = db.DBox(x0, y0, x1, y1)
        top.shapes(layout.layer(*spec)).insert(box)
    path = os.path.join(directory, name)
    layout.write(path)
    return path


def run(path):
    output = io.StringIO()
    with redirect_stdout(output), redirect_stderr(output):
        status = rules.main([path])
    return status, output.getvalue()


class TieDistance(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()

    def worst(self, shapes):
        layout, top = rules.load(write(self.directory, shapes))
        return rules.tie_distance(layout, top)[0]

    def test_known_distance(self):
        self.assertAlmostEqual(self.worst(TIE + RAIL + [(ACTIV, (15, 0, 25, 1))]), 24.0, places=3)
        self.assertAlmostEqual(self.worst(TIE + RAIL + [(ACTIV, (6, 0, 12, 1))]), 11.0, places=3)

    def test_verdict(self):
        status, output = run(write(self.directory, TIE + RAIL + [(ACTIV, (15, 0, 25, 1))]))
        self.assertEqual(status, 1)
        self.assertIn("FAIL  LU.b", output)
        status, output = run(write(self.directory, TIE + RAIL + [(ACTIV, (6, 0, 12, 1))]))
        self.assertEqual(status, 0, output)

    def test_worst_in_both_orders(self):
        near, far = (ACTIV, (3, 0, 6, 1)), (ACTIV, (-13, 0, -8, 1))
        self.assertAlmostEqual(self.worst(TIE + [near, far]), 13.0, places=3)
        self.assertAlmostEqual(self.worst(TIE + [far, near]), 13.0, places=3)

    def test_diagonal_corner(self):
        self.assertAlmostEqual(self.worst(TIE + [(ACTIV, (4, 5, 7, 9))]), math.hypot(6, 8), places=3)

    def test_inside_well_is_not_counted(self):
        shapes = TIE + [(ACTIV, (3, 0, 5, 1)), (ACTIV, (40, 0, 42, 1)), (NWELL, (39, -1, 43, 2))]
        self.assertAlmostEqual(self.worst(shapes), 4.0, places=3)

    def test_tie_needs_contact(self):
        shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (ACTIV, (3, 0, 5, 1))]
        self.assertTrue(math.isinf(self.worst(shapes)))
        status, output = run(write(self.directory, shapes + RAIL))
        self.assertEqual(status, 1)

    def test_no_nplus_cannot_be_measured(self):
        status, output = run(write(self.directory, TIE + RAIL))
        self.assertEqual(status, 1)
        self.assertIn("cannot measure", output)


class WideSpace(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()

    def least(self, shapes, name="Metal1", width=0.3, run=1.0, limit=0.22):
        layout, top = rules.load(write(self.directory, shapes))
        return rules.wide_space(layout, top, name, width, run, limit)

    def test_known_space(self):
        wide = (METAL1, (0, 0, 5, 1))
        self.assertAlmostEqual(self.least([wide, (METAL1, (0, 1.2, 5, 1.36))])[0], 0.2, places=3)
        self.assertAlmostEqual(self.least([wide, (METAL1, (0, 1.25, 5, 1.41))])[0], 0.25, places=3)

    def test_verdict(self):
        shapes = TIE + [(ACTIV, (3, 0, 5, 1)), (METAL1, (0, 10, 5, 11)), (METAL1, (0, 11.2, 5, 11.36))]
        status, output = run(write(self.directory, shapes))
        self.assertEqual(status, 1)
        self.assertIn("FAIL  Metal1 space beside a line wider than 0.3 um", output)

    def test_two_wide_lines(self):
        shapes = [(METAL2, (0, 0, 5, 4)), (METAL2, (0, 4.3, 5, 8))]
        self.assertAlmostEqual(self.least(shapes, "Metal2", 0.39, 1.0, 0.24)[0], 0.3, places=3)

    def test_short_run_is_not_counted(self):
        found = self.least([(METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.2, 0.8, 1.36))])
        self.assertTrue(math.isinf(found[0]))

    def test_width_is_exclusive(self):
        self.assertIsNone(self.least([(METAL1, (0, 0, 5, 0.3)), (METAL1, (0, 0.5, 5, 0.66))]))
        self.assertIsNone(self.least([(METAL2, (0, 0, 5, 0.39)), (METAL2, (0, 0.6, 5, 0.8))],
                                     "Metal2", 0.39, 1.0, 0.24))
        self.assertAlmostEqual(self.least([(METAL2, (0, 0, 5, 0.4)), (METAL2, (0, 0.63, 5, 0.83))],
                                          "Metal2", 0.39, 1.0, 0.24)[0], 0.23, places=3)

    def test_least_in_both_orders(self):
        wide, above, below = (METAL1, (0, 0, 5, 1)), (METAL1, (0, 1.25, 5, 1.41)), (METAL1, (0, -0.39, 5, -0.23))
        self.assertAlmostEqual(self.least([wide, above, below])[0], 0.23, places=3)
        self.assertAlmostEqual(self.least([below, above, wide])[0], 0.23, places=3)

    def test_ten_micron_rule(self):
        shapes = [(METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.5, 12, 12.7))]
        self.assertAlmostEqual(self.least(shapes, "Metal3", 10.0, 10.0, 0.6)[0], 0.5, places=3)
        shapes = [(METAL3, (0, 0, 12, 9.9)), (METAL3, (0, 10.4, 12, 10.6))]
        self.assertIsNone(self.least(shapes, "Metal3", 10.0, 10.0, 0.6))


class Inputs(unittest.TestCase):
    def test_missing_file(self):
        status, output = run(os.path.join(tempfile.mkdtemp(), "absent.gds"))
        self.assertEqual(status, 1)
        self.assertIn("cannot measure", output)

    def test_garbled_file(self):
        path = os.path.join(tempfile.mkdtemp(), "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58 not a stream file")
        status, output = run(path)
        self.assertEqual(status, 1)

    def test_no_wide_line_cannot_be_measured(self):
        path = write(tempfile.mkdtemp(), TIE + [(ACTIV, (3, 0, 5, 1)), (METAL1, (0, 5, 5, 5.2))])
        status, output = run(path)
        self.assertEqual(status, 1)
        self.assertIn("no wide line on any metal layer", output)


if __name__ == "__main__":
    unittest.main()
