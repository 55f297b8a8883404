import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_table as generator  # noqa: E402

# The script reads signoff/edesense.toml and signoff/sense_core.toml from the folder it starts in,
# so the tests start in the cases folder, which holds small configurations of those names.
CASES = ROOT / "tests" / "cases" / "datasheet"
SPEC = Path("edesense/spec")
COLUMNS = ["label", "limit", "least", "typical", "worst", "where", "source", "run", "state"]


def rows(text):
    """The generated table by the name in each row's label."""
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == len(COLUMNS) and "(`" in cells[0]:
            row = dict(zip(COLUMNS, cells))
            found[row["label"].rsplit("(`", 1)[1].rstrip("`)")] = row
    return found


class RunFolder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="datasheet_table_")
        self.build = Path(self.folder.name) / "signoff"
        shutil.copytree(CASES / "run", self.build)
        self.addCleanup(os.chdir, os.getcwd())
        os.chdir(CASES)

    def tearDown(self):
        self.folder.cleanup()

    def table(self):
        return generator.table(str(self.build), "the test run")

    def edit(self, path, old, new):
        path = self.build / path
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def command_logs(self, name, by_corner):
        for corner, value in by_corner.items():
            path = self.build / SPEC / "model" / corner / "command.log"
            text = path.read_text().splitlines(True)
            path.write_text("".join(f"{name} = {value}\n" if line.startswith(f"{name} = ") else line
                                    for line in text))


class KnownTable(RunFolder):
    def test_rows_in_the_order_of_the_configurations(self):
        # limits first, then the configuration's own rows, the model's figures after edesense
        self.assertEqual(list(rows(self.table())), [
            "bits_correct", "sense_margin", "comparator_offset", "model_match", "comparator_noise",
            "read_current_high", "logic_bench", "error_ppm", "vn_est_mv", "core_energy",
            "core_firing"])

    def test_row_with_a_least_limit(self):
        row = rows(self.table())["sense_margin"]
        self.assertEqual(row, {
            "label": "Least BL - REF differential at the band edges (`sense_margin`)",
            "limit": "at least 30 mV", "least": "44.62", "typical": "50.58", "worst": "44.62",
            "where": "ss_cold", "source": "schematic, extracted core", "run": "edesense",
            "state": "met"})

    def test_limit_in_words(self):
        self.assertEqual(generator.limit_text({"min": 0.776, "max": 0.824, "unit": "ratio"}),
                         "0.776 to 0.824 ratio")
        self.assertEqual(generator.limit_text({"max": 0.5, "unit": "mV", "stretch": True}),
                         "at most 0.5 mV (stretch)")
        self.assertEqual(generator.limit_text({"min": 26, "unit": "mV"}), "at least 26 mV")

    def test_row_with_a_most_limit(self):
        row = rows(self.table())["read_current_high"]
        self.assertEqual((row["limit"], row["least"], row["typical"], row["worst"], row["where"]),
                         ("at most 15.45 uA", "15.02", "15.04", "15.09", "fs_hot"))
        row = rows(self.table())["core_energy"]
        self.assertEqual((row["least"], row["typical"], row["worst"], row["where"], row["run"]),
                         ("198.2", "207.5", "216.3", "ff_hot", "sense_core"))

    def test_values_in_either_order(self):
        first = self.table()
        for config in ("edesense", "sense_core"):
            path = self.build / config / "spec" / "values.csv"
            header, *lines = path.read_text().splitlines(True)
            path.write_text(header + "".join(reversed(lines)))
        self.assertEqual(self.table(), first)

    def test_least_and_typical_follow_the_values(self):
        # tt the least and ss_cold in the middle: least and typical swap places
        self.edit(SPEC / "values.csv", "read_current_high,ss_cold,15.0244", "read_current_high,ss_cold,15.0611")
        self.edit(SPEC / "values.csv", "read_current_high,tt,15.0432", "read_current_high,tt,15.0117")
        row = rows(self.table())["read_current_high"]
        self.assertEqual((row["least"], row["typical"], row["worst"]), ("15.01", "15.01", "15.09"))
        self.edit(SPEC / "values.csv", "read_current_high,tt,15.0117", "read_current_high,tt,15.0432")
        row = rows(self.table())["read_current_high"]
        self.assertEqual((row["least"], row["typical"]), ("15.04", "15.04"))

    def test_worst_and_its_corner_from_signoff(self):
        self.edit(SPEC / "table.md", "| 15.09 | uA | fs_hot |", "| 15.0901 | uA | ss_cold |")
        row = rows(self.table())["read_current_high"]
        self.assertEqual((row["worst"], row["where"]), ("15.09", "ss_cold"))

    def test_statistic_row_has_no_typical(self):
        row = rows(self.table())["comparator_offset"]
        self.assertEqual((row["least"], row["typical"], row["worst"], row["where"], row["source"]),
                         ("4.364", "", "4.364", "tt, sigma of 50 samples", "extracted core"))

    def test_states(self):
        table = rows(self.table())
        self.assertEqual(table["bits_correct"]["state"], "not measured")
        self.assertEqual(table["logic_bench"]["state"], "met")
        self.assertEqual((table["comparator_noise"]["limit"], table["comparator_noise"]["state"]),
                         ("at most 0.5 mV (stretch)", "missed on the schematic"))
        self.assertEqual([table["bits_correct"][column] for column in ("least", "typical", "worst")],
                         ["", "", ""])

    def test_sources(self):
        table = rows(self.table())
        self.assertEqual({name: table[name]["source"] for name in table}, {
            "bits_correct": "schematic", "sense_margin": "schematic, extracted core",
            "comparator_offset": "extracted core", "model_match": "model",
            "comparator_noise": "extracted core", "read_current_high": "schematic, extracted core",
            "logic_bench": "RTL and mapped gates", "error_ppm": "model", "vn_est_mv": "model",
            "core_energy": "extracted layout", "core_firing": "extracted layout"})

    def test_model_row_not_yet_printed(self):
        row = rows(self.table())["model_match"]
        self.assertEqual([row[column] for column in ("least", "typical", "worst", "where", "state")],
                         ["to be filled"] * 3 + ["", "to be filled (model)"])


class ModelFigures(RunFolder):
    def test_worst_is_the_greatest_with_its_corner(self):
        # the corners come in the order ff_hot, ss_cold, tt: the greatest first, then last
        for by_corner, worst, where in (({"ff_hot": 2.5, "ss_cold": 0.5, "tt": 0.125}, "2.5", "ff_hot"),
                                        ({"ff_hot": 0.125, "ss_cold": 0.5, "tt": 2.5}, "2.5", "tt"),
                                        ({"ff_hot": 0.5, "ss_cold": 2.5, "tt": 0.125}, "2.5", "ss_cold")):
            with self.subTest(by_corner=by_corner):
                self.command_logs("error_ppm", by_corner)
                row = rows(self.table())["error_ppm"]
                self.assertEqual((row["least"], row["typical"], row["worst"], row["where"]),
                                 ("0.125", generator.number(by_corner["tt"]), worst, where))
                self.assertEqual(row["state"], "printed")

    def test_noise_estimate(self):
        row = rows(self.table())["vn_est_mv"]
        self.assertEqual((row["limit"], row["least"], row["typical"], row["worst"], row["where"]),
                         ("none", "0.2418", "0.3214", "0.5418", "ff_hot"))

    def test_no_model_run(self):
        shutil.rmtree(self.build / SPEC / "model")
        row = rows(self.table())["error_ppm"]
        self.assertEqual([row[column] for column in ("least", "typical", "worst", "where", "state")],
                         ["to be filled"] * 3 + ["", "to be filled"])


class TripTable(RunFolder):
    MARGIN = SPEC.parent / "spec" / "margin"

    def trip_rows(self):
        lines = self.trip_text().splitlines()
        return {cells[0]: cells[1:] for cells in
                ([cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines
                 if line.startswith("| ") and not line.startswith("| corner"))}

    def trip_text(self):
        return generator.trip_table(str(self.build), "the test run")

    # KNOWN ANSWER
    def test_corners_in_the_order_of_the_configuration(self):
        # tt and ss_cold were run, ff_hot is a corner of the configuration with no run yet
        self.assertEqual(list(self.trip_rows()), ["tt", "ss_cold", "ff_hot"])

    def test_figures_of_a_corner(self):
        self.assertEqual(self.trip_rows()["ss_cold"], ["4470", "3580", "5371", "0.8008", "1.201",
                                                       "50.88", "38.57", "33.25", "25.31"])
        self.assertEqual(self.trip_rows()["tt"][:5], ["4498", "3604", "5384", "0.8012", "1.197"])

    def test_corner_not_run_is_marked(self):
        self.assertEqual(self.trip_rows()["ff_hot"], [generator.FILL] * len(generator.MARGIN_FIGURES))

    def test_names_the_run_between_its_markers(self):
        text = self.trip_text()
        self.assertTrue(text.startswith(generator.TRIP_BEGIN + " from the test run;"))
        self.assertTrue(text.endswith(generator.TRIP_END))
        self.assertNotIn(generator.BEGIN, text)

    def test_no_margin_run(self):
        shutil.rmtree(self.build / self.MARGIN)
        self.assertEqual(set(map(tuple, self.trip_rows().values())),
                         {tuple([generator.FILL] * len(generator.MARGIN_FIGURES))})

    # MISSING OR GARBLED INPUT
    def test_missing_twice_or_garbled_figure_fails(self):
        path = self.build / self.MARGIN / "tt" / "run.log"
        original = path.read_text()
        for new in ("", "trip_low_ohm = 3603.75\ntrip_low_ohm = 3603.75", "trip_low_ohm = 36O3.75"):
            with self.subTest(new=new):
                path.write_text(original.replace("trip_low_ohm = 3603.75", new))
                with self.assertRaises(ValueError):
                    self.trip_text()
        path.write_text(original)


class Numbers(unittest.TestCase):
    def test_four_digits_and_small_values(self):
        for value, text in (("", ""), ("0.0", "0"), (0, "0"), ("4.364144672068146", "4.364"),
                            (216.349, "216.3"), (-52.9, "-52.9"), (0.001234, "0.00123"),
                            (0.01, "0.01"), (-0.004567, "-0.00457"), ("1e-9", "1e-09")):
            with self.subTest(value=value):
                self.assertEqual(generator.number(value), text)

    def test_garbled_number_fails(self):
        for value in ("4.36x", "n/a", "1.2.3"):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    generator.number(value)


class MissingOrGarbled(RunFolder):
    def assert_fails(self):
        with self.assertRaises((OSError, KeyError, ValueError)):
            self.table()

    def test_missing_files_fail(self):
        for config in ("edesense", "sense_core"):
            for name in ("values.csv", "table.md"):
                with self.subTest(config=config, name=name):
                    path = self.build / config / "spec" / name
                    original = path.read_text()
                    path.unlink()
                    self.assert_fails()
                    path.write_text(original)

    def test_garbled_value_fails(self):
        self.edit(SPEC / "values.csv", "sense_margin,tt,50.5828", "sense_margin,tt,50.58.28")
        self.assert_fails()

    def test_values_without_their_columns_fail(self):
        self.edit(SPEC / "values.csv", "row,where,value,unit,netlist", "row,where,figure,unit,netlist")
        self.assert_fails()

    def test_garbled_worst_fails(self):
        self.edit(SPEC / "table.md", "| 44.62 | mV | ss_cold |", "| 44.6.2 | mV | ss_cold |")
        self.assert_fails()

    def test_garbled_model_figure_fails(self):
        self.command_logs("error_ppm", {"ss_cold": "1.5.0"})
        self.assert_fails()

    def test_table_without_its_rows_fails(self):
        # the values were printed but signoff's table holds no row, or no header, to judge them
        path = self.build / SPEC / "table.md"
        header = "".join(path.read_text().splitlines(True)[:2])
        for text in ("", header):
            with self.subTest(text=text):
                path.write_text(text)
                self.assert_fails()

    def test_row_missing_from_the_table_fails(self):
        path = self.build / SPEC / "table.md"
        path.write_text("".join(line for line in path.read_text().splitlines(True)
                                if not line.startswith("| Least bitline")))
        self.assert_fails()

    def test_values_missing_for_a_judged_row_fail(self):
        path = self.build / SPEC / "values.csv"
        path.write_text("".join(line for line in path.read_text().splitlines(True)
                                if not line.startswith("sense_margin,")))
        self.assert_fails()

    def test_row_cut_short_fails(self):
        self.edit(SPEC / "table.md", "| 4.3641 | 4.3641 | met on the schematic |", "| 4.3641 |")
        self.assert_fails()


class Script(unittest.TestCase):
    DATASHEET = "# Sheet\n\nBefore.\n\n{BEGIN} from an older run -->\n\n| old |\n\n{END}\n\nAfter.\n"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="datasheet_table_")
        self.build = Path(self.folder.name) / "signoff"
        shutil.copytree(CASES / "run", self.build)
        self.datasheet = Path(self.folder.name) / "datasheet.md"

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, text):
        self.datasheet.write_text(text)
        return subprocess.run([sys.executable, str(ROOT / "benches" / "datasheet_table.py"),
                               str(self.build), "--run", "the test run",
                               "--datasheet", str(self.datasheet)],
                              cwd=CASES, capture_output=True, text=True)

    def test_table_between_the_markers(self):
        text = self.DATASHEET.format(BEGIN=generator.BEGIN, END=generator.END)
        result = self.run_script(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        written = self.datasheet.read_text()
        self.assertTrue(written.startswith("# Sheet\n\nBefore.\n\n" + generator.BEGIN + " from the test run;"))
        self.assertTrue(written.endswith(generator.END + "\n\nAfter.\n"))
        self.assertNotIn("| old |", written)
        self.assertEqual(len(rows(written)), 11)

    def test_trip_table_between_its_markers(self):
        text = (self.DATASHEET.format(BEGIN=generator.BEGIN, END=generator.END)
                + f"\nModes.\n\n{generator.TRIP_BEGIN} from an older run -->\n\n| old trips |\n\n"
                + f"{generator.TRIP_END}\n\nEnd.\n")
        result = self.run_script(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        written = self.datasheet.read_text()
        self.assertNotIn("| old trips |", written)
        self.assertIn("\nModes.\n\n" + generator.TRIP_BEGIN + " from the test run;", written)
        self.assertTrue(written.endswith(generator.TRIP_END + "\n\nEnd.\n"))
        self.assertIn("| ss_cold | 4470 | 3580 |", written)
        self.assertEqual(len(rows(written)), 11)

    def test_no_trip_markers_leaves_the_rest(self):
        text = self.DATASHEET.format(BEGIN=generator.BEGIN, END=generator.END)
        result = self.run_script(text)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("trip table not written", result.stdout)

    def test_no_markers_fails(self):
        for text in ("# Sheet\n\nNo table.\n",
                     self.DATASHEET.format(BEGIN=generator.BEGIN, END="<!-- end -->"),
                     self.DATASHEET.format(BEGIN=generator.END, END=generator.BEGIN)):
            with self.subTest(text=text):
                result = self.run_script(text)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(self.datasheet.read_text(), text)

    def test_missing_run_fails(self):
        (self.build / SPEC / "values.csv").unlink()
        text = self.DATASHEET.format(BEGIN=generator.BEGIN, END=generator.END)
        result = self.run_script(text)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(self.datasheet.read_text(), text)


if __name__ == "__main__":
    unittest.main()
