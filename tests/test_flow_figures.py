import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
READER = HERE.parent / "flow" / "figures.py"
CASES = HERE / "cases"


def run(folder):
    result = subprocess.run([sys.executable, str(READER), str(folder), str(folder)],
                            capture_output=True, text=True)
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return result.returncode, found


def routed_with(name, replacement):
    folder = Path(tempfile.mkdtemp())
    shutil.copytree(CASES / "flow_routed", folder, dirs_exist_ok=True)
    target = folder / name
    if replacement is None:
        target.unlink()
    else:
        shutil.copy(CASES / "flow_broken" / replacement, target)
    return folder


class KnownAnswers(unittest.TestCase):
    def test_routed_run(self):
        code, found = run(CASES / "flow_routed")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["setup_slack_ns"], 2.8599, places=4)
        self.assertAlmostEqual(found["hold_slack_ns"], 0.1028, places=4)
        self.assertEqual(found["violations"], 0)
        self.assertEqual(found["density_items"], 3)
        self.assertAlmostEqual(found["osc_setup_slack_ns"], 2.8599, places=4)
        self.assertAlmostEqual(found["osc_hold_slack_ns"], 0.1725, places=4)
        self.assertAlmostEqual(found["clk_setup_slack_ns"], 15.8026, places=4)
        self.assertAlmostEqual(found["clk_hold_slack_ns"], 0.1028, places=4)

    # flow_routed lists slow first and flow_negative fast first, and in each some worst figure
    # lies at either corner.
    def test_worst_in_both_orders_and_signs(self):
        code, found = run(CASES / "flow_negative")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(found["setup_slack_ns"], -0.3120, places=4)
        self.assertAlmostEqual(found["hold_slack_ns"], -0.0415, places=4)
        self.assertAlmostEqual(found["osc_setup_slack_ns"], -0.3120, places=4)
        self.assertAlmostEqual(found["osc_hold_slack_ns"], 0.1500, places=4)
        self.assertAlmostEqual(found["clk_setup_slack_ns"], 12.5000, places=4)
        self.assertAlmostEqual(found["clk_hold_slack_ns"], -0.0415, places=4)

    def test_violations_add_up(self):
        code, found = run(CASES / "flow_violations")
        self.assertEqual(code, 0)
        self.assertEqual(found["route_drc"], 3)
        self.assertEqual(found["antenna_nets"], 1)
        self.assertEqual(found["drc_items"], 2)
        self.assertEqual(found["density_items"], 1)
        self.assertEqual(found["max_slew_cap_fanout"], 3)
        self.assertEqual(found["violations"], 9)


class BrokenInputs(unittest.TestCase):
    def assert_fails(self, folder):
        self.addCleanup(shutil.rmtree, folder)
        code, found = run(folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(found, {})

    def test_unfinished_flow(self):
        self.assert_fails(routed_with("6_corner_slack.rpt", None))
        self.assert_fails(routed_with("6_report.json", None))
        self.assert_fails(routed_with("5_2_route.json", None))
        self.assert_fails(routed_with("6_drc.lyrdb", None))

    def test_one_corner_only(self):
        self.assert_fails(routed_with("6_corner_slack.rpt", "slack_one_corner.rpt"))

    def test_garbled_slack(self):
        self.assert_fails(routed_with("6_corner_slack.rpt", "slack_garbled.rpt"))
        self.assert_fails(routed_with("6_corner_slack.rpt", "slack_unread_line.rpt"))

    def test_counter_untimed(self):
        self.assert_fails(routed_with("6_corner_slack.rpt", "slack_no_osc.rpt"))
        self.assert_fails(routed_with("6_corner_slack.rpt", "slack_without_osc.rpt"))

    def test_garbled_metrics(self):
        self.assert_fails(routed_with("6_report.json", "report_truncated.json"))
        self.assert_fails(routed_with("6_report.json", "report_no_cap.json"))

    def test_truncated_drc(self):
        self.assert_fails(routed_with("6_drc.lyrdb", "drc_truncated.lyrdb"))


if __name__ == "__main__":
    unittest.main()
