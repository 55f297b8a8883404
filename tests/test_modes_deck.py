import math
import tempfile
import tomllib
import unittest

from tests.stubbed_deck import ROOT, failed_measures, printed, renamed_stub, run_decks

# The mode-change decks (benches/modes.sp, benches/modes_read.sp) on stubs with known edges. Each
# class runs its cases side by side once, one ngspice thread each, and its tests read the figures.

# STUB VALUES (tests/cases/modes_stub.spice, tests/cases/modes_read_stub.spice)
VDD_MV = 1200.0
EDGE = 0.1e-9  # PD's 0.2 ns ramps: the stub counts from their half swing
T_RELEASE = 200e-9
T_WAKE1, T_WAKE2 = 270e-9, 230e-9
LD_OFF, HDR_OFF = 2e-9, 1e-9  # and D 5 ns unless a case says otherwise
T_LATE, T_ACTIVE = 2.5e-9, 4e-9
READY_LOW_MV, READY_FLOOR_MV, READY_BUMP_MV = 7.0, 4.0, 30.0
HDR_PD_MV = 0.97 * VDD_MV
STROBE_BASE_MV, D_BASE_MV = 5.0, 2.0
VDDG_ON_MV, TAU_VDDG = VDD_MV * 50e3 / (50e3 + 10), 50e-9
S_ARST, S_RESET = 0.2, 0.15  # mV a ps below half the supply

# CASES
# DONE: PD after the first read; ROW1: PD while row 1 (0x3C, D2 to D5 high) is loaded, its LD from
# 358.1 to 366.1 ns; SHORT: a 3 ns pulse with the clock running.
DONE = {"t_pd": 520e-9, "pd_width": 100e-9, "t_end": 900e-9}
ROW1 = {"t_pd": 362e-9, "pd_width": 100e-9, "t_end": 720e-9}
SHORT = {"t_pd": 520e-9, "pd_width": 3e-9, "clk_stop": 0, "t_end": 800e-9}
PEAKS = {"strobe_peak": 40e-3, "d_peak": 20e-3}
RUNTS = {"t_runt": 600e-9, "w_runt": 0.1e-9, "t_end": 935e-9}

FIRST = ["wake_first_ns", "errors_first"]
SECOND = ["wake_second_ns", "errors_second"]
WINDOW = ["ready_pd_mv", "hdr_n_pd_mv", "strobe_pd_mv"]
CLAMPED = ["d_pd_mv", "vddg_pd_mv"]
ABORT = ["abort_row", "ld_fall_ns", "d_after_ld_ps"]
POWERDOWN = ["ones_before_pd", "bits_changed_in_pd", "pd_late_ns", "active_ns"] + WINDOW + CLAMPED
NO_SECOND_READY = "second read: READY did not rise after PD fell"
RUNT_FIGURES = ["input_ps", "rst_min_mv", "rst_below_ps", "clr_max_mv", "reset_n_min_mv",
                "arst_min_mv", "ready_mv", "ones", "cleared", "core_ready_low"]


def ns(seconds):
    return 1e9 * seconds


def vddg_mv(t_open, case):
    """VDDG where the deck reads it, 0.5 ns before PD falls, the header open from t_open."""
    t_held = case["t_pd"] + case["pd_width"] - 0.5e-9
    return VDDG_ON_MV * math.exp(-(t_held - t_open) / TAU_VDDG)


def ones(word):
    return sum(bin(byte).count("1") for byte in word)


def may_fail(bench):
    """The measures that benches/long.toml lets a bench's run leave without a value."""
    config = tomllib.loads((ROOT / "benches" / "long.toml").read_text())
    return [entry.get("may_fail", []) for entry in config["bench"] if entry["name"] == bench][0]


class PowerDownFigures:
    """The figures that modes.sp and modes_read.sp share: the two reads and the PD pulse."""
    DECK, BENCH, STUBS, WORD = None, None, None, None

    @classmethod
    def cases(cls, folder):
        renamed = [str(renamed_stub(cls.STUBS[0], ["pd_late_n", "active"], folder))] + cls.STUBS[1:]
        cases = {
            "done": (cls.STUBS, DONE, None),
            "row1": (cls.STUBS, dict(ROW1, d_off3=4e-9, strobe_hot=6, d_hot=4, **PEAKS), None),
            "row1_first": (cls.STUBS, dict(ROW1, d_off2=4e-9, strobe_hot=0, d_hot=0, **PEAKS),
                           None),
            "row1_last": (cls.STUBS, dict(ROW1, d_off5=4e-9, strobe_hot=10, d_hot=7, **PEAKS),
                          None),
            "inside": (cls.STUBS, dict(ROW1, strobe_off=10.5e-9, d_off=16e-9, t_bump=12.5e-9,
                                       hdr_dip=0.1, t_dip=12.5e-9), None),
            "outside": (cls.STUBS, dict(ROW1, strobe_off=9.5e-9, d_off=14e-9, t_bump=7.5e-9,
                                        hdr_dip=0.1, t_dip=7.5e-9), None),
            "d_first": (cls.STUBS, dict(ROW1, d_off=1e-9), None),
            "flips": (cls.STUBS, dict(DONE, flip1_bit=13, flip2_bit=30, clr_in_pd=1), None),
            "ready_held": (cls.STUBS, dict(DONE, ready_off=1), None),
            "short": (cls.STUBS, SHORT, None),
            "absent": (renamed, dict(DONE, t_wake1=2e-6, t_wake2=2e-6), None),
        }
        for stop in (480e-9, 600e-9, 622e-9, 860e-9):
            cases[f"stop_{ns(stop):.0f}"] = (cls.STUBS, DONE, stop)
        return cases

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="modes_")
        cases = cls.cases(cls.folder.name)
        cls.runs = run_decks({name: (cls.DECK, stubs, {"params": params, "stop_at": stop})
                              for name, (stubs, params, stop) in cases.items()})

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check(self, name, wanted, delta):
        figures, log = self.runs[name]
        for figure, value in wanted.items():
            with self.subTest(case=name, figure=figure):
                self.assertIn(figure, figures, log[-1500:])
                self.assertAlmostEqual(figures[figure], value, delta=delta, msg=figure)

    def absent(self, name, figures):
        self.assertEqual(printed(self.runs[name][1], figures), [], name)

    # KNOWN ANSWER
    def test_read_powerdown_read(self):
        t_open = T_RELEASE + EDGE + T_WAKE1  # the header opens as READY rises
        self.check("done", {"wake_first_ns": ns(T_WAKE1 + EDGE),
                            "wake_second_ns": ns(T_WAKE2 + EDGE), "pd_late_ns": ns(T_LATE + EDGE),
                            "active_ns": ns(T_ACTIVE + EDGE), "t_last_ns": 900}, 0.02)
        self.check("done", {"errors_first": 0, "errors_second": 0, "bits_changed_in_pd": 0,
                            "ones_before_pd": ones(self.WORD)}, 0)
        self.check("done", {"ready_pd_mv": READY_FLOOR_MV + READY_BUMP_MV, "hdr_n_pd_mv": HDR_PD_MV,
                            "strobe_pd_mv": STROBE_BASE_MV, "d_pd_mv": D_BASE_MV}, 0.1)
        self.check("done", {"vddg_pd_mv": vddg_mv(t_open, DONE)}, 0.005 * vddg_mv(t_open, DONE))
        self.absent("done", ABORT + [NO_SECOND_READY])

    def test_abort_in_row1(self):
        # READY first rises after the pulse, so there is no first read; row 1's LD is high at PD
        self.check("row1", {"ld_fall_ns": ns(LD_OFF + EDGE),
                            "wake_second_ns": ns(T_WAKE2 + EDGE)}, 0.02)
        self.check("row1", {"d_after_ld_ps": 1e12 * (4e-9 - LD_OFF)}, 10)
        self.check("row1", {"abort_row": 1, "ones_before_pd": ones(self.WORD[:2]),
                            "bits_changed_in_pd": 0, "errors_second": 0}, 0)
        t_open = ROW1["t_pd"] + EDGE + HDR_OFF
        self.check("row1", {"vddg_pd_mv": vddg_mv(t_open, ROW1)}, 0.005 * vddg_mv(t_open, ROW1))
        self.absent("row1", FIRST)

    # WORST CASE IN EITHER ORDER
    def test_highest_level_and_earliest_d_fall_in_any_place(self):
        # the strobe, the D column and the D that falls first (at 4 ns, of D2 to D5, high at PD;
        # the others at 5 ns) are in the middle of the deck's loops, first and last
        for name in ("row1", "row1_first", "row1_last"):
            self.check(name, {"strobe_pd_mv": STROBE_BASE_MV + 40, "d_pd_mv": D_BASE_MV + 20}, 0.1)
            self.check(name, {"d_after_ld_ps": 1e12 * (4e-9 - LD_OFF)}, 10)

    # WINDOWS
    def test_powerdown_windows_begin_10_and_15_ns_after_pd(self):
        # strobes let go 0.5 ns either side of 10 ns, D either side of 15 ns; READY's step and
        # HDR_N's dip lie just inside 10 ns (10.5 to 14.5 ns) or just before it (5.5 to 9.5 ns)
        self.check("inside", {"strobe_pd_mv": VDD_MV, "d_pd_mv": VDD_MV,
                              "ready_pd_mv": READY_FLOOR_MV + READY_BUMP_MV,
                              "hdr_n_pd_mv": HDR_PD_MV - 100}, 0.5)
        self.check("outside", {"strobe_pd_mv": STROBE_BASE_MV, "d_pd_mv": D_BASE_MV,
                               "ready_pd_mv": READY_FLOOR_MV, "hdr_n_pd_mv": HDR_PD_MV}, 0.1)
        self.check("inside", {"d_after_ld_ps": 1e12 * (16e-9 - LD_OFF)}, 10)
        self.check("outside", {"d_after_ld_ps": 1e12 * (14e-9 - LD_OFF)}, 10)

    # ABORTS
    def test_d_falling_before_ld_loses_the_row(self):
        # D 1 ns after PD, LD 2 ns: row 1's ones are written to 0 while LD is still high
        self.check("d_first", {"ld_fall_ns": ns(LD_OFF + EDGE)}, 0.02)
        self.check("d_first", {"d_after_ld_ps": 1e12 * (1e-9 - LD_OFF)}, 10)
        self.check("d_first", {"bits_changed_in_pd": ones(self.WORD[1:2]), "abort_row": 1}, 0)

    # WORDS
    def test_wrong_bits_and_a_register_cleared_in_powerdown(self):
        # bit 13 (a one) read wrong in the first read, bit 30 in the second; CLR in power-down
        held = ones(self.WORD) - 1
        self.check("flips", {"errors_first": 1, "errors_second": 1, "ones_before_pd": held,
                             "bits_changed_in_pd": held}, 0)

    # READY
    def test_ready_held_in_powerdown(self):
        self.check("ready_held", {"ready_pd_mv": VDD_MV}, 0.5)
        self.check("ready_held", {"wake_second_ns": ns(T_WAKE2 + EDGE)}, 0.02)

    def test_short_pulse_has_no_window_figures(self):
        # 3 ns: the windows from 10 and 15 ns after PD are empty, active has not fallen yet
        self.check("short", {"pd_late_ns": ns(T_LATE + EDGE),
                             "wake_second_ns": ns(T_WAKE2 + EDGE)}, 0.02)
        self.check("short", {"ones_before_pd": ones(self.WORD), "bits_changed_in_pd": 0,
                             "errors_second": 0}, 0)
        self.absent("short", WINDOW + CLAMPED + ABORT + ["active_ns"])
        # active's fall is not found, as the bench allows
        self.assertEqual(failed_measures(self.runs["short"][1]), ["t_active"])
        self.assertIn("t_active", may_fail(self.BENCH))

    # BROKEN RUNS
    def test_missing_ready_and_probe_nodes_print_no_figure(self):
        # READY never rises and the logic has no pd_late_n or active: the deck says so
        figures, log = self.runs["absent"]
        self.absent("absent", FIRST + SECOND + ["pd_late_ns", "active_ns"])
        self.assertIn(NO_SECOND_READY, log)
        self.check("absent", {"ones_before_pd": 0, "ready_pd_mv": READY_FLOOR_MV + READY_BUMP_MV,
                              "hdr_n_pd_mv": HDR_PD_MV}, 0.1)

    def test_stopped_transient_prints_only_what_it_passed(self):
        # the first word is read at 490.1 ns, PD falls at 620 ns and READY is searched to 625 ns,
        # READY rises again at 850.1 ns and the second word is read at 870.1 ns
        for stop, passed in ((480, []), (600, FIRST), (622, FIRST), (860, FIRST + POWERDOWN)):
            with self.subTest(stop=stop):
                figures, log = self.runs[f"stop_{stop}"]
                self.assertAlmostEqual(figures["t_last_ns"], stop, delta=1)
                self.assertEqual(printed(log, FIRST + POWERDOWN + ABORT + SECOND), passed)
                self.assertNotIn(NO_SECOND_READY, log)


class ModesDeck(PowerDownFigures, unittest.TestCase):
    DECK, BENCH, STUBS = "modes.sp", "modes", ["modes_stub.spice"]
    WORD = [0xA5, 0x3C, 0xC9, 0x5A]

    @classmethod
    def cases(cls, folder):
        cases = super().cases(folder)
        core = ["reset_n", "ready_core", "n_arst_n"]
        renamed = [str(renamed_stub("modes_stub.spice", core, folder))]
        cases.update({
            "short_ready_late": (cls.STUBS, dict(SHORT, ready_off=4e-9), None),
            "runts": (cls.STUBS, RUNTS, None),
            "runts_half": (cls.STUBS, dict(RUNTS, v_runt=0.5), None),
            "runts_shallow": (cls.STUBS, dict(RUNTS, v_runt=0.7), None),
            "runts_absent": (renamed, RUNTS, None),
            "runts_stop": (cls.STUBS, RUNTS, 700e-9),
            # the last runt, 28.8 ns wide, is still low when the run ends 27 ns after it began
            "runt_held_low": (cls.STUBS, dict(RUNTS, w_runt=0.5e-9, t_end=927e-9), None),
        })
        return cases

    # READY IN A PULSE
    def test_ready_minimum_in_the_pulse_and_5_ns_after(self):
        self.check("done", {"ready_pulse_min_mv": READY_FLOOR_MV}, 0.05)
        self.check("short", {"ready_pulse_min_mv": READY_FLOOR_MV}, 0.05)
        # READY holds through the 3 ns pulse and drops to its awake low level as PD falls
        self.check("short_ready_late", {"ready_pulse_min_mv": READY_LOW_MV}, 0.05)
        self.check("ready_held", {"ready_pulse_min_mv": READY_LOW_MV}, 0.05)

    # RUNTS
    def runt_answers(self, v_runt):
        """The figures of each runt. Its 50 ps edges run between 1.2 V and v_runt, so RST_N is below
        half the supply for the input width less 50 ps * v_runt / (1.2 V - v_runt), or not at all;
        the core resets once n_arst_n has fallen below half the supply (3 ns below), READY falls to
        its awake low level and CLR clears the register."""
        answers, reset = [], False
        for runt in range(11):
            width = 100 * 1.5 ** runt
            below = width - 50 * v_runt / (1.2 - v_runt) if v_runt < 0.6 else 0
            first_reset = not reset and 1200 - S_ARST * below < 600
            answers.append({"input_ps": width, "rst_min_mv": 1e3 * v_runt, "rst_below_ps": below,
                            "clr_max_mv": S_ARST * below, "reset_n_min_mv": 1200 - S_RESET * below,
                            "arst_min_mv": 1200 - S_ARST * below,
                            "ready_mv": READY_LOW_MV if reset or first_reset else VDD_MV,
                            "ones": 0 if reset else ones(self.WORD),
                            "cleared": ones(self.WORD) if first_reset else 0,
                            "core_ready_low": int(reset or first_reset)})
            reset = reset or first_reset
        return answers

    def check_runts(self, name, v_runt):
        figures, log = self.runs[name]
        for runt, answers in enumerate(self.runt_answers(v_runt)):
            for figure, value in answers.items():
                key = f"runt_{figure}_{runt}"
                delta = 1.5 if figure.endswith("mv") else 0.5
                with self.subTest(case=name, figure=key):
                    self.assertIn(key, figures, log[-1500:])
                    self.assertAlmostEqual(figures[key], value, delta=delta)

    def test_runts_to_ground(self):
        self.check_runts("runts", 0)
        # the case reaches a reset: the runt numbered 9 clears the register
        self.assertEqual(self.runt_answers(0)[9]["cleared"], 16)

    def test_runts_to_half_a_volt(self):
        self.check_runts("runts_half", 0.5)

    def test_runts_that_stay_above_half_the_supply(self):
        self.check_runts("runts_shallow", 0.7)

    def test_runts_with_missing_core_nodes_print_no_core_figure(self):
        # the names are echoed with no value, which reads as no figure
        figures, log = self.runs["runts_absent"]
        for runt in range(11):
            for figure in ("reset_n_min_mv", "arst_min_mv", "core_ready_low"):
                self.assertNotIn(f"runt_{figure}_{runt}", figures)
            self.assertAlmostEqual(figures[f"runt_rst_below_ps_{runt}"], 100 * 1.5 ** runt,
                                   delta=0.5)

    def test_stopped_runts_print_only_the_windows_passed(self):
        # each runt's window ends 25 ns after it begins, 30 ns apart from 600 ns on
        figures, log = self.runs["runts_stop"]
        self.assertEqual(printed(log, [f"runt_{figure}_{runt}" for runt in range(11)
                                       for figure in RUNT_FIGURES]),
                         [f"runt_{figure}_{runt}" for runt in range(3) for figure in RUNT_FIGURES])

    def test_runt_still_low_at_the_end_prints_no_time_below(self):
        figures, log = self.runs["runt_held_low"]
        self.assertIn("t_rst_rise", failed_measures(log))
        self.assertNotIn("runt_rst_below_ps_10", figures,
                         f"{figures.get('runt_rst_below_ps_10')} ps")


class ModesReadDeck(PowerDownFigures, unittest.TestCase):
    DECK, BENCH = "modes_read.sp", "modes_read"
    STUBS = ["modes_stub.spice", "modes_read_stub.spice"]
    WORD = [0xA5, 0x3C, 0xC9, 0x00]


class ModesReadReset(unittest.TestCase):
    """An RST_N pulse in the first read of benches/modes_read.sp, no PD pulse: the stub's shell
    clears the word and READY while RST_N is low and reads again 270 ns after it rises; its IREF_OK
    is stuck high, so one output counts as not cleared."""

    @classmethod
    def setUpClass(cls):
        params = {"t_pd": 10, "t_rst": 400e-9, "w_rst": 40e-9, "t_end": 900e-9}
        cls.figures, cls.log = run_decks({"reset": ("modes_read.sp", ModesReadDeck.STUBS,
                                                    {"params": params, "stop_at": None})})["reset"]

    def test_reset_clears_and_reads_again(self):
        wanted = {"ones_in_reset": 1, "errors_reset": 0, "iref_ok_reset": 1, "errors_first": 0}
        for figure, value in wanted.items():
            with self.subTest(figure=figure):
                self.assertIn(figure, self.figures, self.log[-1500:])
                self.assertEqual(self.figures[figure], value)
        # counted from RST_N's step; the stub's reset input slews (S_RESET) before its count starts
        self.assertAlmostEqual(self.figures["wake_reset_ns"], ns(T_WAKE1 + EDGE), delta=0.5)

    def test_no_pd_figures_without_a_pulse(self):
        self.assertEqual(printed(self.log, POWERDOWN + SECOND), [])


if __name__ == "__main__":
    unittest.main()
