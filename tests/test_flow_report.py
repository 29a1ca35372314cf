# ------------------------------------------------------------------------------
# test_flow_report.py    tests of the flow report reader
# ------------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "flow_report.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def written(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


class FlowReport(unittest.TestCase):

    def test_known_report(self):
        done = run(CASES / "ctrl_route.json", CASES / "ctrl_slack.rpt")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(), [
            "route_violations = 3",
            "setup_slack_ns = 30247.2",
            "setup_slack_ns = 30248.9",
            "hold_slack_ns = -0.25",
            "hold_slack_ns = 0.0921",
        ])

    def test_corners_kept_apart_in_either_order(self):
        with tempfile.TemporaryDirectory() as folder:
            first = written(folder, "a.rpt", "setup slow 5\nsetup fast 7\nhold slow 0.5\nhold fast -0.1\n")
            second = written(folder, "b.rpt", "hold fast -0.1\nhold slow 0.5\nsetup fast 7\nsetup slow 5\n")
            for path in (first, second):
                found = flow_report.slacks(path)
                self.assertEqual(found[("setup", "slow")], 5.0)
                self.assertEqual(found[("setup", "fast")], 7.0)
                self.assertEqual(found[("hold", "slow")], 0.5)
                self.assertEqual(found[("hold", "fast")], -0.1)

    def test_missing_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertNotEqual(run(Path(folder) / "none.json", CASES / "ctrl_slack.rpt").returncode, 0)
            self.assertNotEqual(run(CASES / "ctrl_route.json", Path(folder) / "none.rpt").returncode, 0)

    def test_garbled_slack_report_fails(self):
        cases = {
            "garbled": "setup slow 5\nsetup fast 7\nhold slow 0.5\nhold fast abc\n",
            "missing corner": "setup slow 5\nsetup fast 7\nhold slow 0.5\n",
            "repeated": "setup slow 5\nsetup slow 6\nsetup fast 7\nhold slow 0.5\nhold fast 0.1\n",
            "unknown corner": "setup slow 5\nsetup fast 7\nhold slow 0.5\nhold nokit 0.1\n",
            "no timed path": "setup slow 1e30\nsetup fast 7\nhold slow 0.5\nhold fast 0.1\n",
            "nan": "setup slow nan\nsetup fast 7\nhold slow 0.5\nhold fast 0.1\n",
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.subTest(name):
                    path = written(folder, "slack.rpt", text)
                    self.assertNotEqual(run(CASES / "ctrl_route.json", path).returncode, 0)

    def test_garbled_route_metrics_fail(self):
        cases = {
            "not JSON": "{detailedroute",
            "no count": '{"detailedroute__route__drc_errors__iter:0": 1}',
            "text count": '{"detailedroute__route__drc_errors": "0"}',
            "negative": '{"detailedroute__route__drc_errors": -1}',
            "a list": "[0]",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in cases.items():
                with self.subTest(name):
                    path = written(folder, "route.json", text)
                    self.assertNotEqual(run(path, CASES / "ctrl_slack.rpt").returncode, 0)


if __name__ == "__main__":
    unittest.main()
