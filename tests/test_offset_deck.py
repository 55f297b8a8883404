import unittest

from tests.stubbed_deck import printed, run_deck

STUBS = ["kit_cells.spice", "offset_stub.spice"]
RESOLUTION_MV = 80 / 2**12  # twelve halvings of the +-40 mV range


class OffsetDeck(unittest.TestCase):
    def assert_no_figure(self, figures, log):
        self.assertEqual(printed(log, ["vos_mv"]), [], log[-2000:])

    # KNOWN ANSWER AND SIGN
    def test_offset_of_either_sign(self):
        for offset in (7.3e-3, -12.1e-3, 0.45e-3):
            with self.subTest(offset=offset):
                figures, log = run_deck("offset.sp", STUBS, params={"vos": offset})
                self.assertAlmostEqual(figures["vos_mv"], 1e3 * offset, delta=RESOLUTION_MV)

    def test_low_level_below_zero(self):
        figures, log = run_deck("offset.sp", STUBS, params={"vos": 3e-3, "q_low": -0.2e-3})
        self.assertAlmostEqual(figures["vos_mv"], 3.0, delta=RESOLUTION_MV)

    # BROKEN RUNS
    def test_stuck_output_prints_no_figure(self):
        for level in (0, 1):
            with self.subTest(level=level):
                figures, log = run_deck("offset.sp", STUBS, params={"q_stuck": level})
                self.assert_no_figure(figures, log)

    def test_inverted_output_prints_no_figure(self):
        figures, log = run_deck("offset.sp", STUBS, params={"q_flip": 1, "vos": 5e-3})
        self.assert_no_figure(figures, log)

    def test_stopped_transient_prints_no_figure(self):
        figures, log = run_deck("offset.sp", STUBS, params={"vos": 5e-3}, stop_at=5e-9)
        self.assert_no_figure(figures, log)


if __name__ == "__main__":
    unittest.main()
