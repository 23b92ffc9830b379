# Flow report reading tests

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Load the flow script as a module
spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


class SlackTest(unittest.TestCase):
    def setUp(self):
        print(f"test_flow: {self._testMethodName}", flush=True)

    def test_corner_slacks(self):
        self.assertEqual(flow.corner_slacks(case("flow_sta_slow.log")), (1.8838, 0.4162))
        self.assertEqual(flow.corner_slacks(case("flow_sta_fast.log")), (2.5549, 0.1981))

    def test_negative_slack(self):
        setup, hold = flow.corner_slacks(case("flow_sta_negative.log"))
        self.assertEqual(setup, -0.1162)
        self.assertEqual(hold, 0.4162)

    def test_worst_in_both_orders(self):
        slow = flow.corner_slacks(case("flow_sta_slow.log"))
        fast = flow.corner_slacks(case("flow_sta_fast.log"))
        for first, second in ((slow, fast), (fast, slow)):
            self.assertEqual(flow.worst([first[0], second[0]]), 1.8838)
            self.assertEqual(flow.worst([first[1], second[1]]), 0.1981)
        self.assertEqual(flow.worst([0.4162, -0.1162]), -0.1162)
        self.assertEqual(flow.worst([-0.1162, 0.4162]), -0.1162)

    def test_no_corner(self):
        with self.assertRaises(flow.ReportError):
            flow.worst([])

    def test_missing_report(self):
        with self.assertRaises(flow.ReportError):
            flow.read(CASES / "flow_sta_absent.log")
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks("")

    def test_garbled_report(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(case("flow_sta_garbled.log"))
        text = case("flow_sta_slow.log").replace("worst slack max 1.8838", "worst slack max 1.8.838")
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(text)

    def test_duplicated_report(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(case("flow_sta_slow.log") + case("flow_sta_fast.log"))

    def test_infinite_slack(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(case("flow_sta_infinite.log"))

    def test_unclocked_registers(self):
        with self.assertRaises(flow.ReportError):
            flow.corner_slacks(case("flow_sta_unclocked.log"))


class RouteTest(unittest.TestCase):
    def setUp(self):
        print(f"test_flow: {self._testMethodName}", flush=True)

    def test_violations(self):
        self.assertEqual(flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_open.log")), 14)

    def test_clean_route(self):
        self.assertEqual(flow.route_violations(case("flow_route_drc_clean.rpt"), case("flow_route_clean.log")), 0)

    def test_count_mismatch(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(case("flow_route_drc.rpt"), case("flow_route_clean.log"))
        with self.assertRaises(flow.ReportError):
            flow.route_violations(case("flow_route_drc_clean.rpt"), case("flow_route_open.log"))

    def test_garbled_report(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(case("flow_route_drc_garbled.rpt"), case("flow_route_open.log"))
        text = case("flow_route_drc.rpt").replace("\tsrcs: net:clock_gated\n", "\tsrcs: net:clock_gated\nrouting stopped\n")
        with self.assertRaises(flow.ReportError):
            flow.route_violations(text, case("flow_route_open.log"))

    def test_missing_log_count(self):
        with self.assertRaises(flow.ReportError):
            flow.route_violations(case("flow_route_drc_clean.rpt"), "")


if __name__ == "__main__":
    unittest.main()
