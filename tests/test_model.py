import math
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import edesense_model as model  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def sweep_log(i_read=15e-6, r_select=200.0, v_ref=0.0675, kick=0.0, out_gain=9.0, clamp=0.35,
              values=(1000, 8000, 4000, 4500, 5000, 1e9)):
    """A front-end log of a linear column: BL = I (R + R_sel), REF = v_ref + kick BL."""
    lines = []
    for rfuse in values:
        v_bl = min(i_read * (rfuse + r_select), clamp)
        v_ref_here = v_ref + kick * v_bl
        lines.append(f"point {rfuse:g} {v_bl:.9g} {v_ref_here:.9g} {i_read:.6g} {i_read:.6g} "
                     f"{out_gain * (v_bl - v_ref_here):.9g}")
    return "\n".join(["Edesense model: front", *lines, ""])


class ColumnEquations(unittest.TestCase):
    def test_known_column(self):
        column = model.Column(model.fuse_sweep(sweep_log()))
        self.assertAlmostEqual(column.i_read, 15e-6, delta=1e-10)
        self.assertAlmostEqual(column.r_select, 200.0, delta=0.01)
        self.assertAlmostEqual(column.r_reference, 4500.0, delta=0.01)
        self.assertAlmostEqual(column.v_clamp, 0.35, delta=1e-9)
        # 15 uA x (4500 - 1200) and 15 uA x (8200 - 4500)
        self.assertAlmostEqual(column.differential(1000), -0.0495, delta=1e-7)
        self.assertAlmostEqual(column.differential(8000), 0.0555, delta=1e-7)
        self.assertAlmostEqual(column.differential(1e9), 0.35 - 0.0675, delta=1e-7)

    def test_kickback_follows_the_bit_line(self):
        column = model.Column(model.fuse_sweep(sweep_log(kick=0.025)))
        self.assertAlmostEqual(column.kick, 0.025, delta=1e-6)
        self.assertAlmostEqual(column.reference(8000), 0.0675 + 0.025 * 0.123, delta=1e-7)

    def test_least_differential_picks_either_side(self):
        # a high reference leaves the blown side short, a low one the intact side
        blown_short = model.Column(model.fuse_sweep(sweep_log(v_ref=0.0800)))
        intact_short = model.Column(model.fuse_sweep(sweep_log(v_ref=0.0550)))
        self.assertAlmostEqual(model.least_differential(blown_short), 0.123 - 0.080, delta=1e-7)
        self.assertAlmostEqual(model.least_differential(intact_short), 0.055 - 0.018, delta=1e-7)

    def test_gain_from_points_near_balance(self):
        points = model.fuse_sweep(sweep_log(out_gain=9.0))
        self.assertAlmostEqual(model.preamp_gain(points), 9.0, delta=1e-6)
        points = model.fuse_sweep(sweep_log(out_gain=-9.0))
        self.assertAlmostEqual(model.preamp_gain(points), -9.0, delta=1e-6)

    def test_gain_needs_two_points_near_balance(self):
        points = model.fuse_sweep(sweep_log(values=(1000, 8000, 4500, 1e9)))
        with self.assertRaises(model.SimulationError):
            model.preamp_gain(points)

    def test_missing_edge_fails(self):
        with self.assertRaises(model.SimulationError):
            model.fuse_sweep(sweep_log(values=(1000, 4500, 1e9)))

    def test_garbled_point_fails(self):
        log = sweep_log() + "point 6000 no firing\n"
        with self.assertRaises(model.SimulationError):
            model.fuse_sweep(log)
        with self.assertRaises(ValueError):
            model.fuse_sweep(sweep_log().replace("point 8000 ", "point 8000 x"))


class ErrorProbability(unittest.TestCase):
    def test_balance_is_even(self):
        self.assertAlmostEqual(model.error_probability(0.0, 0.0, 0.005, True), 0.5)

    def test_one_sigma_each_way(self):
        one_sigma = 0.5 * math.erfc(1 / math.sqrt(2))  # 0.1587
        self.assertAlmostEqual(model.error_probability(0.005, 0.0, 0.005, True), one_sigma, places=6)
        self.assertAlmostEqual(model.error_probability(-0.005, 0.0, 0.005, False), one_sigma, places=6)
        # the wrong side of the threshold is the likely error
        self.assertAlmostEqual(model.error_probability(-0.005, 0.0, 0.005, True), 1 - one_sigma, places=6)

    def test_offset_sign(self):
        # Q = 1 needs BL - REF above the offset: a positive offset hurts a blown fuse only
        blown = model.error_probability(0.010, 0.005, 0.005, True)
        intact = model.error_probability(-0.010, 0.005, 0.005, False)
        self.assertAlmostEqual(blown, 0.5 * math.erfc(1 / math.sqrt(2)), places=6)
        self.assertAlmostEqual(intact, 0.5 * math.erfc(3 / math.sqrt(2)), places=6)

    def test_draws_are_half_in_each_band_and_seeded(self):
        draws = [(blown, rfuse) for blown, rfuse, _ in model.draw_fuses(1000, 3)]
        self.assertEqual(sum(blown for blown, _ in draws), 500)
        self.assertTrue(all(rfuse >= model.BLOWN_MIN for blown, rfuse in draws if blown))
        self.assertTrue(all(rfuse <= model.INTACT_MAX for blown, rfuse in draws if not blown))
        again = [(blown, rfuse) for blown, rfuse, _ in model.draw_fuses(1000, 3)]
        self.assertEqual(draws, again)

    def test_rate_of_a_column_at_balance(self):
        # with the reference at a 20 kohm fuse's level, every blown fuse under 20 kohm reads as
        # intact: ln(2.5)/ln(125) of the blown half, 95 000 ppm of all draws
        column = model.Column(model.fuse_sweep(sweep_log()))
        column.v_ref0 = column.bitline(20e3)
        ppm, expected, margin = model.error_rate(column, 0.0, 1e-6, 0.0, count=20000, seed=5)
        share = 0.5 * math.log(2.5) / math.log(125)
        self.assertAlmostEqual(ppm, 1e6 * share, delta=0.1e6 * share)
        self.assertAlmostEqual(expected, 1e6 * share, delta=0.1e6 * share)
        self.assertLess(margin, -1000)

    def test_rate_of_a_good_column(self):
        column = model.Column(model.fuse_sweep(sweep_log()))
        ppm, expected, margin = model.error_rate(column, 0.0, 0.005, 0.0005, count=4000, seed=5)
        self.assertEqual(ppm, 0)
        # least margin: the intact edge, 49.5 mV over 5.02 mV
        self.assertAlmostEqual(margin, 0.0495 / math.hypot(0.005, 0.0005), delta=0.2)


class LogsAndHeaders(unittest.TestCase):
    def test_figure(self):
        self.assertEqual(model.figure("x\nvos_mv = -4.25\n", "vos_mv", "t"), -4.25)

    def test_missing_or_repeated_figure_fails(self):
        with self.assertRaises(model.SimulationError):
            model.figure("vn_mv =\n", "vn_mv", "t")
        with self.assertRaises(model.SimulationError):
            model.figure("vn_mv = 1\nvn_mv = 2\n", "vn_mv", "t")

    def test_mismatch_header(self):
        with open(os.path.join(CASES, "header_ss_cold.spice")) as text:
            header = text.read()
        sampled = model.mismatch_header(header, 4)
        self.assertIn("cornerMOSlv.lib mos_ss_mismatch", sampled)
        self.assertIn("cornerRES.lib res_wcs_mismatch", sampled)
        self.assertIn("cornerDIO.lib dio_ss\n", sampled)
        self.assertIn("seed=4 ", sampled)
        self.assertNotIn("seed=1 ", sampled)

    def test_header_without_a_section_fails(self):
        with open(os.path.join(CASES, "header_ss_cold.spice")) as text:
            header = text.read()
        with self.assertRaises(model.SimulationError):
            model.mismatch_header(header.replace("cornerCAP.lib", "capacitors.lib"), 1)

    def test_failed_simulation_fails(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.SimulationError):
                model.simulate("broken", "broken deck\nR1 a 0\n.tran 1n 10n\n.end\n", folder)


if __name__ == "__main__":
    unittest.main()
