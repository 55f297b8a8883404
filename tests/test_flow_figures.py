import json
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "tests" / "cases" / "flow"
LOGS = Path("logs/ihp-sg13g2/edesense_seq/base")
DRC = Path("reports/ihp-sg13g2/edesense_seq/base/6_drc.lyrdb")
FIGURES = ["route_violations", "density_rules_open", "setup_slack_ns", "hold_slack_ns"]


def run(work):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(work)],
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="flow_")
        self.work = Path(self.folder.name) / "flow"
        shutil.copytree(SAMPLE, self.work)

    def tearDown(self):
        self.folder.cleanup()

    def assert_fails_without_figures(self):
        status, figures = run(self.work)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    # KNOWN ANSWER
    def test_known_answer(self):
        # 3 router errors, 2 antenna nets and 4 local rule markers (Act.a, M1.b three times);
        # AFil.g/g1, GFil.g and M2Fil.h/k are the density and coverage rules
        status, figures = run(self.work)
        self.assertEqual(status, 0)
        self.assertEqual(figures, {"route_violations": 9, "density_rules_open": 3,
                                   "setup_slack_ns": -0.1234, "hold_slack_ns": 0.0567})

    def test_setup_and_hold_each_from_its_own_key(self):
        table = {"finish__timing__setup__ws": 0.75, "finish__timing__hold__ws": -0.02}
        (self.work / LOGS / "6_report.json").write_text(json.dumps(table))
        status, figures = run(self.work)
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (0.75, -0.02))

    def test_each_source_of_violations_counts(self):
        (self.work / DRC).write_text((self.work / DRC).read_text()
                                     .replace("<items>", "<items>\n  <item><category>'Act.a'</category></item>"))
        for route, antenna, total in ((0, 0, 5), (3, 0, 8), (0, 2, 7)):
            with self.subTest(route=route, antenna=antenna):
                table = {"detailedroute__route__drc_errors": route,
                         "detailedroute__antenna__violating__nets": antenna}
                (self.work / LOGS / "5_2_route.json").write_text(json.dumps(table))
                status, figures = run(self.work)
                self.assertEqual(figures["route_violations"], total)
                self.assertEqual(figures["density_rules_open"], 3)

    # MISSING OR GARBLED INPUT
    def test_missing_key_fails(self):
        for step, key in (("5_2_route", "detailedroute__route__drc_errors"),
                          ("5_2_route", "detailedroute__antenna__violating__nets"),
                          ("6_report", "finish__timing__setup__ws"),
                          ("6_report", "finish__timing__hold__ws")):
            with self.subTest(key=key):
                path = self.work / LOGS / f"{step}.json"
                original = path.read_text()
                table = json.loads(original)
                del table[key]
                path.write_text(json.dumps(table))
                self.assert_fails_without_figures()
                path.write_text(original)

    def test_garbled_value_fails(self):
        path = self.work / LOGS / "6_report.json"
        table = json.loads(path.read_text())
        table["finish__timing__hold__ws"] = "N/A"
        path.write_text(json.dumps(table))
        self.assert_fails_without_figures()

    def test_truncated_report_fails(self):
        path = self.work / LOGS / "5_2_route.json"
        path.write_text(path.read_text()[:60])
        self.assert_fails_without_figures()

    def test_missing_drc_database_fails(self):
        (self.work / DRC).unlink()
        self.assert_fails_without_figures()

    def test_truncated_drc_database_fails(self):
        (self.work / DRC).write_text((self.work / DRC).read_text()[:400])
        self.assert_fails_without_figures()


if __name__ == "__main__":
    unittest.main()
