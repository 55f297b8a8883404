import math
import unittest

from tests.stubbed_deck import printed, run_deck

STUBS = ["kit_cells.spice", "noise_stub.spice"]
BOLTZMANN, KELVIN = 1.380649e-23, 300.15  # the deck runs at 27 C


def expected_vn_mv(resistance, t_amp, low=1e6, high=200e9, points=200000):
    """Input noise 4kTR weighted by the window of an integration over t_amp, by the midpoint rule
    on a fine logarithmic grid."""
    density = 4 * BOLTZMANN * KELVIN * resistance
    step = math.log(high / low) / points
    total = 0.0
    for index in range(points):
        frequency = low * math.exp((index + 0.5) * step)
        x = math.pi * frequency * t_amp
        total += density * (math.sin(x) / x) ** 2 * frequency * step
    return 1e3 * math.sqrt(total)


class NoiseDeck(unittest.TestCase):
    # KNOWN ANSWER
    def test_white_noise_through_the_window(self):
        for resistance, t_amp in ((10e3, 1e-9), (40e3, 0.5e-9)):
            with self.subTest(resistance=resistance, t_amp=t_amp):
                figures, log = run_deck("noise.sp", STUBS,
                                        params={"r_noise": resistance, "t_amp": t_amp})
                white = 1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * resistance)
                self.assertAlmostEqual(figures["white_nv"], white, delta=0.001 * white)
                self.assertAlmostEqual(figures["tamp_ns"], 1e9 * t_amp, delta=0.005)
                vn = expected_vn_mv(resistance, t_amp)
                self.assertAlmostEqual(figures["vn_mv"], vn, delta=0.01 * vn)

    # BROKEN RUNS
    def test_silent_device_prints_no_noise(self):
        figures, log = run_deck("noise.sp", STUBS, params={"quiet": 1})
        self.assertEqual(figures["white_nv"], 0)
        self.assertEqual(printed(log, ["vn_mv"]), [])

    def test_missing_firing_prints_no_figure(self):
        figures, log = run_deck("noise.sp", STUBS, params={"fire_dead": 1})
        self.assertEqual(printed(log, ["tamp_ns", "vn_mv"]), [], log[-2000:])

    def test_stopped_timing_run_prints_no_figure(self):
        figures, log = run_deck("noise.sp", STUBS, stop_at=1.5e-9)
        self.assertEqual(printed(log, ["tamp_ns", "vn_mv"]), [], log[-2000:])


if __name__ == "__main__":
    unittest.main()
