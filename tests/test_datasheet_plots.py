import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_plots as plots  # noqa: E402

SAMPLE = ROOT / "tests" / "cases" / "datasheet" / "sim"
MODEL = Path("edesense.sim.model/spec/model")
OFFSET = Path("edesense.sim.offset/spec/offset")
READ = Path("edesense.sim.read/spec/read/tt")
LEAK = Path("edesense.sim.leak/spec/leak")


def summary(name, data):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        plots.summarise(name, data)
    return printed.getvalue().splitlines()


class FirstCrossing(unittest.TestCase):
    # 0 to 1 V over 10 ns and back down over the next 40 ns
    TIMES = [0.0, 10e-9, 50e-9]
    VALUES = [0.0, 1.0, 0.0]

    # KNOWN ANSWER
    def test_ramp_up_and_down(self):
        self.assertAlmostEqual(plots.first_crossing(self.TIMES, self.VALUES, 0.25, rising=True),
                               2.5e-9, delta=1e-15)
        self.assertAlmostEqual(plots.first_crossing(self.TIMES, self.VALUES, 0.25, rising=False),
                               40e-9, delta=1e-15)
        self.assertAlmostEqual(plots.first_crossing(self.TIMES, self.VALUES, 0.5, rising=True),
                               5e-9, delta=1e-15)

    def test_crossing_on_a_sample(self):
        self.assertEqual(plots.first_crossing([0, 1, 2], [0, 0.5, 1], 0.5, rising=True), 1)
        self.assertEqual(plots.first_crossing([0, 1, 2], [1, 0.5, 0], 0.5, rising=False), 1)

    def test_first_of_two_and_after(self):
        times = [0, 1, 2, 3, 4, 5]
        pulses = [0, 1, 0, 0, 1, 0]
        self.assertAlmostEqual(plots.first_crossing(times, pulses, 0.5, rising=True), 0.5)
        self.assertAlmostEqual(plots.first_crossing(times, pulses, 0.5, rising=False), 1.5)
        self.assertAlmostEqual(plots.first_crossing(times, pulses, 0.5, rising=True, after=1), 3.5)
        self.assertAlmostEqual(plots.first_crossing(times, pulses, 0.5, rising=False, after=2), 4.5)

    def test_crossing_before_after_in_the_same_step(self):
        # the first rising edge, at 0.5, lies in the step that straddles 0.7 but comes before it
        self.assertAlmostEqual(plots.first_crossing([0, 1, 2, 3], [0, 1, 0, 1], 0.5, rising=True,
                                                    after=0.7), 2.5)

    # NO CROSSING
    def test_no_crossing_fails(self):
        for values, rising in (([0, 0.2, 0.4], True), ([0, 0.6, 1.0], False),
                               ([1.0, 0.6, 0.0], True), ([0.5, 0.5, 0.5], True),
                               ([0.5, 0.5, 0.5], False)):
            with self.subTest(values=values, rising=rising):
                with self.assertRaises(plots.Missing):
                    plots.first_crossing([0, 1, 2], values, 0.5, rising=rising)
        with self.assertRaises(plots.Missing):
            plots.first_crossing([0, 1, 2], [0, 1, 1], 0.5, rising=True, after=1)


class RunFolder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="datasheet_plots_")
        self.build = Path(self.folder.name) / "signoff"
        shutil.copytree(SAMPLE, self.build)

    def tearDown(self):
        self.folder.cleanup()

    def edit(self, path, old, new):
        path = self.build / path
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    @contextlib.contextmanager
    def changed(self, path, text):
        """The file holds text inside the block and its own text again after it."""
        path = self.build / path
        original = path.read_text()
        path.write_text(text(original) if callable(text) else text)
        try:
            yield
        finally:
            path.write_text(original)

    def assert_missing(self, load):
        with self.assertRaises(plots.Missing):
            load(str(self.build))


class FuseSweeps(RunFolder):
    # KNOWN ANSWER
    def test_sorted_by_resistance_with_model(self):
        sweeps = plots.fuse_sweeps(str(self.build))
        self.assertEqual(sorted(sweeps), ["ss_cold", "tt"])
        tt = sweeps["tt"]
        self.assertEqual([p["rfuse"] for p in tt], [100, 1000, 4000, 8000, 20000, 1e9])
        self.assertEqual([p["diff"] for p in tt], [-63.0, -49.5, -4.5, 55.5, 235.5, 282.5])
        self.assertEqual([p["model"] for p in tt], [-63.2, -49.6, -4.4, 55.3, 235.0, 282.5])
        self.assertEqual([p["model"] for p in sweeps["ss_cold"]], [None, None, None])

    def test_summary_at_the_band_edges(self):
        self.assertEqual(summary("sense_vs_fuse", plots.fuse_sweeps(str(self.build))), [
            "sense_vs_fuse: ss_cold, -44.6 mV at 1 kohm, 60.1 mV at 8 kohm",
            "sense_vs_fuse: tt, -49.5 mV at 1 kohm, 55.5 mV at 8 kohm"])

    # MISSING OR GARBLED INPUT
    def test_no_sweep_fails(self):
        shutil.rmtree(self.build / MODEL)
        self.assert_missing(plots.fuse_sweeps)

    def test_missing_band_edge_fails(self):
        for edge in ("1000,", "8000,"):
            def without(text):
                return "".join(line for line in text.splitlines(True) if not line.startswith(edge))
            with self.subTest(edge=edge), self.changed(MODEL / "tt" / "fuse_sweep.csv", without):
                self.assert_missing(plots.fuse_sweeps)

    def test_missing_column_fails(self):
        self.edit(MODEL / "tt" / "fuse_sweep.csv", "rfuse_ohm,v_bl_mv,v_ref_mv,diff_mv",
                  "rfuse_ohm,v_bl_mv,v_ref_mv,delta_mv")
        self.assert_missing(plots.fuse_sweeps)

    def test_empty_sweep_fails(self):
        for text in ("", "rfuse_ohm,v_bl_mv,v_ref_mv,diff_mv,model_diff_mv\n"):
            with self.subTest(text=text), self.changed(MODEL / "tt" / "fuse_sweep.csv", text):
                self.assert_missing(plots.fuse_sweeps)

    def test_garbled_point_fails(self):
        # a value that is not a number, a short row, and a resistance that is not one or is twice
        for old, new in (("4000,63.000,67.500,-4.500", "4000,63.000,67.500,-4.5OO"),
                         ("4000,63.000,67.500,-4.500,-4.400", "4000,63.000,67.500"),
                         ("4000,63.000,67.500,-4.500,-4.400", "4000,63.000,67.500,-4.500"),
                         ("4000,63.000,67.500,-4.500,-4.400", "4000,63.000,67.500,-4.500,-4.400,0"),
                         ("20000,", "2OOOO,"),
                         ("20000,", "8000,")):
            def garbled(text):
                return text.replace(old, new)
            with self.subTest(new=new), self.changed(MODEL / "tt" / "fuse_sweep.csv", garbled):
                self.assert_missing(plots.fuse_sweeps)


class ModeSweeps(RunFolder):
    # KNOWN ANSWER
    def test_each_mode_at_tt(self):
        points = plots.mode_sweeps(str(self.build))
        self.assertEqual([p["rfuse"] for p in points], [100, 1000, 4000, 8000, 20000, 1e9])
        self.assertEqual([p["model_diff_low_mv"] for p in points], [-49.5, -36.0, 9.0, 69.0, 249.0, 296.0])
        self.assertEqual([p["model_diff_high_mv"] for p in points],
                         [-76.5, -63.0, -18.0, 42.0, 222.0, 269.0])
        self.assertEqual([p["diff"] for p in points], [-63.0, -49.5, -4.5, 55.5, 235.5, 282.5])

    def test_trips_between_points(self):
        points = plots.mode_sweeps(str(self.build))
        # the stub's legs: 3.6, 4.5 and 5.4 kohm at 15 uA with 200 ohm of select
        self.assertAlmostEqual(plots.zero_crossing(points, "model_diff_low_mv"), 3400, delta=1e-9)
        self.assertAlmostEqual(plots.zero_crossing(points, "model_diff_high_mv"), 5200, delta=1e-9)
        self.assertAlmostEqual(plots.zero_crossing(points, "model_diff_mv"), 4000 + 4000 * 4.4 / 59.7,
                               delta=1e-9)

    def test_summary(self):
        self.assertEqual(summary("modes_vs_fuse", plots.mode_sweeps(str(self.build))), [
            "modes_vs_fuse: tt, intact screen trip 3400 ohm, 36.0 and 69.0 mV at the edges, "
            "normal trip 4295 ohm, 49.6 and 55.3 mV at the edges, "
            "blown screen trip 5200 ohm, 63.0 and 42.0 mV at the edges"])

    # MISSING OR GARBLED INPUT
    def test_no_crossing_fails(self):
        points = plots.mode_sweeps(str(self.build))
        for point in points:
            point["model_diff_high_mv"] = -1.0
        with self.assertRaises(plots.Missing):
            plots.zero_crossing(points, "model_diff_high_mv")

    def test_no_sweep_at_tt_fails(self):
        # the plot is of tt alone: another corner's sweep does not stand in
        shutil.rmtree(self.build / MODEL / "tt")
        self.assert_missing(plots.mode_sweeps)

    def test_missing_mode_column_fails(self):
        self.edit(MODEL / "tt" / "fuse_sweep.csv", ",model_diff_high_mv", ",model_diff_hi_mv")
        self.assert_missing(plots.mode_sweeps)

    def test_garbled_point_fails(self):
        for old, new in (("4000,63.000,67.500,-4.500,-4.400,9.000,-18.000",
                          "4000,63.000,67.500,-4.500,-4.400,9.000,-1B.000"),
                         ("4000,63.000,67.500,-4.500,-4.400,9.000,-18.000",
                          "4000,63.000,67.500,-4.500,-4.400,9.000"),
                         ("1000,", "8000,")):
            def garbled(text):
                return text.replace(old, new)
            with self.subTest(new=new), self.changed(MODEL / "tt" / "fuse_sweep.csv", garbled):
                self.assert_missing(plots.mode_sweeps)


class Offsets(RunFolder):
    # KNOWN ANSWER
    def test_samples_in_numeric_order(self):
        # sample 10 after sample 3, not after sample 1
        self.assertEqual(plots.offsets(str(self.build)), [2.0, -1.0, 4.0, 3.0])

    def test_statistics(self):
        # mean 2, squares of the deviations 0 + 9 + 4 + 1 over 3 degrees of freedom, as the
        # sigma row of the table and the model take it
        self.assertEqual(summary("offset_histogram", plots.offsets(str(self.build))), [
            "offset_histogram: 4 samples, mean 2.00 mV, sigma 2.16 mV, -1.00 to 4.00 mV"])
        self.assertEqual(summary("offset_histogram", [-3.0, 1.0]), [
            "offset_histogram: 2 samples, mean -1.00 mV, sigma 2.83 mV, -3.00 to 1.00 mV"])

    # MISSING OR GARBLED INPUT
    def test_no_run_fails(self):
        shutil.rmtree(self.build / OFFSET)
        self.assert_missing(plots.offsets)

    def test_one_sample_fails(self):
        for sample in ("tt_sample_2", "tt_sample_3", "tt_sample_10"):
            shutil.rmtree(self.build / OFFSET / sample)
        self.assert_missing(plots.offsets)

    def test_missing_log_fails(self):
        (self.build / OFFSET / "tt_sample_3" / "run.log").unlink()
        self.assert_missing(plots.offsets)

    def test_missing_or_twice_printed_figure_fails(self):
        for new in ("vos_mv = -1.0\nvos_mv = -1.5", "", "vos_mv = nan", "vos_mv = 1.0.0",
                    "vos_mv = e", "vos_mv = -"):
            def garbled(text):
                return text.replace("vos_mv = -1.0", new)
            with self.subTest(new=new), self.changed(OFFSET / "tt_sample_2" / "run.log", garbled):
                self.assert_missing(plots.offsets)


class ReadEnergy(RunFolder):
    # KNOWN ANSWER
    def test_parts_in_order(self):
        parts, total = plots.energy_split(str(self.build))
        self.assertEqual(total, 76.0)
        self.assertEqual(parts, [("read currents", 12.5), ("bias", 8.3), ("gated domain", 20.1),
                                 ("comparators", 4.6), ("logic and drivers", 30.5)])
        self.assertEqual(summary("read_energy", (parts, total)), [
            "read_energy: 76.0 pJ, read currents 12.5, bias 8.3, gated domain 20.1, "
            "comparators 4.6, logic and drivers 30.5"])

    # MISSING OR GARBLED INPUT
    def test_stopped_read_fails_with_its_time(self):
        path = self.build / READ / "run.log"
        path.write_text("doAnalyses: TRAN:  Timestep too small; time = 2.25e-07, timestep = "
                        "6.25e-21: trouble with node \"vdd\"\nt_last_ns = 225\nread incomplete: "
                        "the transient stopped at t_last_ns, no figure printed\n")
        with self.assertRaisesRegex(plots.Missing, "timestep too small.* at 225.0 ns"):
            plots.energy_split(str(self.build))
        self.assert_missing(plots.wake_waveform)

    def test_unfinished_read_fails(self):
        self.edit(READ / "run.log", "energy_pj = 76\n", "")
        with self.assertRaisesRegex(plots.Missing, "did not run to its end"):
            plots.energy_split(str(self.build))

    def test_missing_log_fails(self):
        (self.build / READ / "run.log").unlink()
        self.assert_missing(plots.energy_split)

    def test_missing_or_twice_printed_part_fails(self):
        for new in ("", "energy_bias_pj = 8.3\nenergy_bias_pj = 8.5", "energy_bias_pj = 8.3.0"):
            def garbled(text):
                return text.replace("energy_bias_pj = 8.3", new)
            with self.subTest(new=new), self.changed(READ / "run.log", garbled):
                self.assert_missing(plots.energy_split)


class WakeUp(RunFolder):
    # KNOWN ANSWER
    def test_traces_by_name(self):
        columns = plots.wake_waveform(str(self.build))
        self.assertEqual(sorted(columns), ["time", "v(pd)", "v(ready)", "v(xtop.en)",
                                           "v(xtop.go)", "v(xtop.hdr_n)", "v(xtop.vddg)"])
        self.assertEqual(len(columns["time"]), 10)
        self.assertEqual(columns["v(xtop.vddg)"][3], 0.6)
        self.assertEqual(columns["v(xtop.hdr_n)"][3], 0.0)
        self.assertEqual(columns["v(xtop.en)"][4], 1.2)
        self.assertEqual(columns["v(xtop.go)"][5], 1.2)

    def test_pd_falling_to_ready(self):
        # PD crosses 0.6 V falling at 105 ns, READY rising at 1005 ns; the second READY edge is
        # not the first read's
        vdd, release, ready = plots.wake_up_times(plots.wake_waveform(str(self.build)))
        self.assertEqual(vdd, 1.2)
        self.assertAlmostEqual(release, 105e-9, delta=1e-15)
        self.assertAlmostEqual(ready, 1005e-9, delta=1e-15)

    def test_ready_before_release_is_not_counted(self):
        # READY still high from an earlier read falls with PD and rises again later
        columns = {"time": [0, 10, 20, 30, 40, 50],
                   "v(pd)": [1.32, 1.32, 0, 0, 0, 0],
                   "v(ready)": [0, 1.32, 0, 0, 1.32, 1.32]}
        vdd, release, ready = plots.wake_up_times(columns)
        self.assertEqual((vdd, release, ready), (1.32, 15, 35))

    # MISSING OR GARBLED INPUT
    def test_missing_file_fails(self):
        (self.build / READ / "wake.dat").unlink()
        self.assert_missing(plots.wake_waveform)

    def test_missing_trace_fails(self):
        original = (self.build / READ / "wake.dat").read_text()
        for old, new in (("v(xtop.VDDG)", "v(xtop.VDD) "), ("v(xtop.GO)", "v(xtop.G) ")):
            with self.subTest(trace=old), self.changed(READ / "wake.dat", original.replace(old, new)):
                self.assert_missing(plots.wake_waveform)

    def test_garbled_file_fails(self):
        # empty, names alone, numbers alone, a row cut short, a value that is not a number
        original = (self.build / READ / "wake.dat").read_text()
        lines = original.splitlines(True)
        for text in ("", lines[0], "".join(lines[1:]), "".join(lines[:5]) + lines[5][:40] + "\n",
                     original.replace("6.00000000e-01", "6.0000000Oe-01")):
            with self.subTest(text=text[:60]), self.changed(READ / "wake.dat", text):
                self.assert_missing(plots.wake_waveform)

    def test_no_edge_fails(self):
        columns = plots.wake_waveform(str(self.build))
        columns["v(ready)"] = [0.0] * len(columns["time"])
        with self.assertRaises(plots.Missing):
            plots.wake_up_times(columns)


class Leakage(RunFolder):
    # KNOWN ANSWER
    def test_sorted_by_temperature(self):
        self.assertEqual(plots.leakage(str(self.build)), [
            (-40.0, 7.95929e-06, 1.9039e-05, 0.0506346),
            (27.0, 0.000845421, 0.00131341, 0.191176),
            (85.0, 0.039268, 0.0517143, 1.6548)])

    def test_temperature_from_the_deck_not_the_folder(self):
        # the figures go with the .temp line of their own run, in either order of the folders
        cold, hot = self.build / LEAK / "ff_hot_temp_-40.0", self.build / LEAK / "ff_hot_temp_85.0"
        cold_log, hot_log = (cold / "run.log").read_text(), (hot / "run.log").read_text()
        (cold / "run.log").write_text(hot_log)
        (hot / "run.log").write_text(cold_log)
        self.edit(LEAK / "ff_hot_temp_-40.0" / "run.sp", ".temp -40.0", ".temp 85.0")
        self.edit(LEAK / "ff_hot_temp_85.0" / "run.sp", ".temp 85.0", ".temp -40.0")
        self.assertEqual(plots.leakage(str(self.build)), [
            (-40.0, 7.95929e-06, 1.9039e-05, 0.0506346),
            (27.0, 0.000845421, 0.00131341, 0.191176),
            (85.0, 0.039268, 0.0517143, 1.6548)])

    def test_summary(self):
        self.assertEqual(summary("powerdown_leakage", plots.leakage(str(self.build)))[2],
                         "powerdown_leakage: 85 C, shadow bit 0.03927 nA (0) and 0.05171 nA (1), "
                         "sequencer 1.655 nA")

    # MISSING OR GARBLED INPUT
    def test_no_run_fails(self):
        shutil.rmtree(self.build / LEAK)
        self.assert_missing(plots.leakage)

    def test_one_temperature_fails(self):
        shutil.rmtree(self.build / LEAK / "ff_hot_temp_-40.0")
        shutil.rmtree(self.build / LEAK / "ff_hot_temp_27.0")
        self.assert_missing(plots.leakage)

    def test_missing_temperature_fails(self):
        for new in ("", ".temp", ".temp hot"):
            def garbled(text):
                return text.replace(".temp 27.0", new)
            with self.subTest(new=new), self.changed(LEAK / "ff_hot_temp_27.0" / "run.sp", garbled):
                self.assert_missing(plots.leakage)
        (self.build / LEAK / "ff_hot_temp_27.0" / "run.sp").unlink()
        self.assert_missing(plots.leakage)

    def test_missing_figure_fails(self):
        for name in ("shadow_bit0_na", "shadow_bit1_na", "logic_pd_na"):
            def without(text):
                return "".join(line for line in text.splitlines(True) if not line.startswith(name))
            with self.subTest(name=name), self.changed(LEAK / "ff_hot_temp_85.0" / "run.log", without):
                self.assert_missing(plots.leakage)
        (self.build / LEAK / "ff_hot_temp_85.0" / "run.log").unlink()
        self.assert_missing(plots.leakage)


class Script(unittest.TestCase):
    def test_imports_without_matplotlib(self):
        # matplotlib is blocked in the child, as on a machine that does not have it
        code = ("import sys; sys.modules['matplotlib'] = None; sys.path.insert(0, 'benches'); "
                "import datasheet_plots, datasheet_table")
        result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True,
                                text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_every_plot_missing_fails(self):
        with tempfile.TemporaryDirectory(prefix="datasheet_plots_") as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet_plots.py"),
                                     "--build", os.path.join(folder, "none"), "--doc", folder],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout.count(": not made: "), len(plots.PLOTS), result.stdout)
            self.assertEqual(os.listdir(folder), [])


if __name__ == "__main__":
    unittest.main()
