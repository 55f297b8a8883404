import unittest

from tests.stubbed_deck import printed, run_decks

# The shadow deck (benches/shadow.sp) on stubs whose bits can be broken one at a time or all
# together (tests/cases/shadow_stub.spice). Its cases run side by side once, one ngspice thread
# each.

STUBS = ["kit_cells.spice", "shadow_stub.spice"]
FIGURES = ["write_errors", "wrong_zeros", "wrong_ones", "clear_errors", "ld_width_ns",
           "d_after_ns"]
FLAG = 32  # the IREF_OK latch's index in the stub
EVERY = 99
NO_ZERO, NO_ONE, NO_CLEAR = 1, 2, 3

# A bit that cannot write 0 over 1 is wrong in two of the four words (after all ones, the zeros
# and whichever of 0x5A and 0xA5 has its column at 0), and so is one that cannot write 1 over 0;
# the IREF_OK latch, written 1, 0, 1, 0, likewise.
CASES = {
    "known": ({}, None),
    "no_zero_bit0": ({"fail_bit": 0, "fail_kind": NO_ZERO}, None),
    "no_zero_bit31": ({"fail_bit": 31, "fail_kind": NO_ZERO}, None),
    "no_zero_flag": ({"fail_bit": FLAG, "fail_kind": NO_ZERO}, None),
    "no_zero_every": ({"fail_bit": EVERY, "fail_kind": NO_ZERO}, None),
    "no_one_bit12": ({"fail_bit": 12, "fail_kind": NO_ONE}, None),
    "no_one_every": ({"fail_bit": EVERY, "fail_kind": NO_ONE}, None),
    "no_clear_bit5": ({"fail_bit": 5, "fail_kind": NO_CLEAR, "start_one": 1}, None),
    "no_clear_every": ({"fail_bit": EVERY, "fail_kind": NO_CLEAR, "start_one": 1}, None),
    "cleared_from_ones": ({"start_one": 1}, None),
    "long_strobe": ({"ld_width": 11e-9, "d_after": 5e-9}, None),
    "stopped": ({}, 200e-9),
}


class ShadowDeck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.runs = run_decks({name: ("shadow.sp", STUBS, {"params": params, "stop_at": stop})
                              for name, (params, stop) in CASES.items()})

    def figures(self, name):
        figures, log = self.runs[name]
        self.assertEqual(printed(log, FIGURES), FIGURES, log[-1500:])
        return figures

    def check(self, name, zeros=0, ones=0, clear=0):
        figures = self.figures(name)
        self.assertEqual(figures["wrong_zeros"], zeros)
        self.assertEqual(figures["wrong_ones"], ones)
        self.assertEqual(figures["write_errors"], zeros + ones)
        self.assertEqual(figures["clear_errors"], clear)

    # KNOWN ANSWER
    def test_known_answer(self):
        self.check("known")
        self.check("cleared_from_ones")
        figures = self.figures("known")
        self.assertAlmostEqual(figures["ld_width_ns"], 9.0, delta=0.01)
        self.assertAlmostEqual(figures["d_after_ns"], 3.0, delta=0.01)

    def test_strobe_and_data_times_follow_the_stimuli(self):
        figures = self.figures("long_strobe")
        self.assertAlmostEqual(figures["ld_width_ns"], 11.0, delta=0.01)
        self.assertAlmostEqual(figures["d_after_ns"], 5.0, delta=0.01)
        self.check("long_strobe")

    # EVERY PLACE AND EACH DIRECTION
    def test_a_bit_that_keeps_its_one_is_counted_in_any_place(self):
        for name in ("no_zero_bit0", "no_zero_bit31", "no_zero_flag"):
            with self.subTest(case=name):
                self.check(name, zeros=2)

    def test_a_bit_that_keeps_its_zero_is_counted_apart(self):
        self.check("no_one_bit12", ones=2)

    def test_every_bit_broken(self):
        self.check("no_zero_every", zeros=66)
        self.check("no_one_every", ones=66)

    def test_a_bit_that_clr_misses(self):
        # it keeps the 1 that it started with; the words then overwrite it
        self.check("no_clear_bit5", clear=1)
        self.check("no_clear_every", clear=33)

    # BROKEN RUNS
    def test_stopped_run_prints_no_figure(self):
        figures, log = self.runs["stopped"]
        self.assertEqual(printed(log, FIGURES), [], log[-1500:])
        self.assertIn("before its end: no figure printed", log)


if __name__ == "__main__":
    unittest.main()
