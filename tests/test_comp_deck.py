import math
import unittest

from tests.stubbed_deck import printed, run_deck

STUBS = ["kit_cells.spice", "comp_stub.spice"]
FIGURES = ["delay_ns", "tamp_ns", "energy_fj", "energy_pre_fj", "energy_post_fj",
           "kick_intact_mv", "kick_blown_mv"]

# STUB VALUES (tests/cases/comp_stub.spice, tests/cases/kit_cells.spice)
VDD, T_Q, T_PULSE, I_STATIC = 1.2, 0.7e-9, 2e-9, 1e-6
GO_B, GO_C = 30.075e-9, 50.075e-9  # GO at half swing in the second and third cycles
R_BITLINE, C_BITLINE = 260 * 15.5 / 0.5, 1.5e-3 * 10e-6 * 10e-6


def kick(current, t_amp):
    return -1e3 * current * R_BITLINE * (1 - math.exp(-t_amp / (R_BITLINE * C_BITLINE)))


class CompDeck(unittest.TestCase):
    def run_stub(self, **params):
        return run_deck("comp.sp", STUBS, params=params)

    def assert_no_figure(self, figures, log):
        self.assertEqual(printed(log, FIGURES), [], log[-2000:])

    # KNOWN ANSWER
    def test_known_answer(self):
        figures, log = self.run_stub()
        # cycle b reads an intact bit (Q falls, t_amp_neg, i_zero), cycle c a blown one
        self.assertAlmostEqual(figures["delay_ns"], 1.9 + 0.7, delta=0.02)
        self.assertAlmostEqual(figures["tamp_ns"], 1.6, delta=0.01)
        self.assertAlmostEqual(figures["energy_fj"], 1e15 * VDD * (I_STATIC * 20e-9 + 80e-6 * T_PULSE),
                               delta=0.5)
        q_fall = GO_B + 1.9e-9 + T_Q
        pre = VDD * (I_STATIC * (q_fall - 25e-9) + 50e-6 * (T_Q))
        post = VDD * (I_STATIC * (39.9e-9 - q_fall) + 50e-6 * (T_PULSE - T_Q))
        self.assertAlmostEqual(figures["energy_pre_fj"], 1e15 * pre, delta=0.5)
        self.assertAlmostEqual(figures["energy_post_fj"], 1e15 * post, delta=0.5)
        self.assertAlmostEqual(figures["kick_intact_mv"], kick(2e-6, 1.9e-9), delta=0.15)
        self.assertAlmostEqual(figures["kick_blown_mv"], kick(1e-6, 1.6e-9), delta=0.15)

    # WORST CASE IN EITHER ORDER
    def test_worst_cycle_either_order(self):
        # delay and energy take the larger of the two cycles, tamp (a floor) the smaller
        for first, second in ((1.6e-9, 2.2e-9), (2.2e-9, 1.6e-9)):
            for one, zero in ((80e-6, 50e-6), (50e-6, 80e-6)):
                with self.subTest(t_amp=(first, second), current=(one, zero)):
                    figures, log = self.run_stub(t_amp_pos=first, t_amp_neg=second,
                                                 i_one=one, i_zero=zero)
                    self.assertAlmostEqual(figures["tamp_ns"], 1.6, delta=0.01)
                    self.assertAlmostEqual(figures["delay_ns"], 2.2 + 0.7, delta=0.02)
                    energy = 1e15 * VDD * (I_STATIC * 20e-9 + 80e-6 * T_PULSE)
                    self.assertAlmostEqual(figures["energy_fj"], energy, delta=0.5)

    # SIGN
    def test_kick_sign_follows_the_input(self):
        figures, log = self.run_stub(i_kick_pos=-1e-6, i_kick_neg=-2e-6)
        self.assertAlmostEqual(figures["kick_intact_mv"], -kick(2e-6, 1.9e-9), delta=0.15)
        self.assertAlmostEqual(figures["kick_blown_mv"], -kick(1e-6, 1.6e-9), delta=0.15)

    # BROKEN RUNS
    def test_stuck_output_prints_no_figure(self):
        figures, log = self.run_stub(q_stuck=1)
        self.assert_no_figure(figures, log)

    def test_missing_firing_prints_no_figure(self):
        figures, log = self.run_stub(fire_dead=1)
        self.assert_no_figure(figures, log)

    def test_inverted_output_prints_no_figure(self):
        # Q rises in the second cycle and falls in the third: no edge of its own in either
        figures, log = self.run_stub(q_flip=1)
        self.assert_no_figure(figures, log)

    def test_stopped_transient_prints_no_figure(self):
        for stop in (35e-9, 55e-9):
            with self.subTest(stop=stop):
                figures, log = run_deck("comp.sp", STUBS, stop_at=stop)
                self.assert_no_figure(figures, log)


if __name__ == "__main__":
    unittest.main()
