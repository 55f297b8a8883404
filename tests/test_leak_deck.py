import unittest

from tests.stubbed_deck import printed, run_deck

STUBS = ["kit_cells.spice", "leak_stub.spice"]
FIGURES = ["shadow_bit0_na", "shadow_bit1_na", "logic_pd_na", "added_pd_na", "added_latch_mv",
           "q0_held_mv", "q1_held_mv", "logic_supply_on_mv", "logic_supply_pd_mv", "hdr_n_pd_mv"]
VDD = 1.2


class LeakDeck(unittest.TestCase):
    def check(self, figures, wanted):
        for name, value in wanted.items():
            self.assertAlmostEqual(figures[name], value, delta=0.001 * max(abs(value), 1), msg=name)

    # KNOWN ANSWER
    def test_known_answer(self):
        figures, log = run_deck("leak.sp", STUBS)
        # bit 0 holds 0 and bit 1 holds 1
        # the added devices: seven hv and2 gates at 0.5 nA and a latch holding 1
        self.check(figures, {"shadow_bit0_na": 3, "shadow_bit1_na": 7, "logic_pd_na": 40,
                             "added_pd_na": 7 * 0.5 + 7, "added_latch_mv": 0.9 * VDD * 1e3,
                             "q0_held_mv": 0, "q1_held_mv": 0.9 * VDD * 1e3,
                             "logic_supply_on_mv": 1150, "logic_supply_pd_mv": 20,
                             "hdr_n_pd_mv": 0.98 * VDD * 1e3})

    # EITHER ORDER AND SIGN
    def test_bits_follow_their_own_supply(self):
        for zero, one in ((7e-9, 3e-9), (3e-9, 7e-9), (-2e-9, 5e-9)):
            with self.subTest(zero=zero, one=one):
                figures, log = run_deck("leak.sp", STUBS, params={"leak_zero": zero, "leak_one": one})
                self.check(figures, {"shadow_bit0_na": 1e9 * zero, "shadow_bit1_na": 1e9 * one,
                                     "added_pd_na": 7 * 0.5 + 1e9 * one})

    # BROKEN RUNS
    def test_stopped_transient_prints_no_figure(self):
        for stop in (150e-9, 10e-6):
            with self.subTest(stop=stop):
                figures, log = run_deck("leak.sp", STUBS, stop_at=stop)
                self.assertEqual(printed(log, FIGURES), [], log[-2000:])


if __name__ == "__main__":
    unittest.main()
