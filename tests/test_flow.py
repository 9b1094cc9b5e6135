"""The flow bench's reading of the router's log and the timing report (camshare/flow.py)."""

import unittest
from pathlib import Path

from camshare import flow

CASES = Path(__file__).parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
REPORT = (CASES / "flow_report.log").read_text()

# one marker in the detailed router's DRC report format
MARKER = ("violation type: Short\n"
          "\tsrcs: net12 net40\n"
          "\tbbox = ( 20.1, 31.5 ) - ( 20.3, 31.7 ) on Layer Metal2\n")


class RouteViolations(unittest.TestCase):
    def test_last_count_is_taken(self):
        self.assertEqual(flow.route_violations(ROUTE_LOG, ""), 0)

    def test_count_left_by_the_router(self):
        log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 1.\n"
        self.assertEqual(flow.route_violations(log, MARKER), 1)

    def test_no_count_fails(self):
        with self.assertRaises(ValueError):
            flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")

    def test_report_that_disagrees_fails(self):
        with self.assertRaises(ValueError):
            flow.route_violations(ROUTE_LOG, MARKER)


class Report(unittest.TestCase):
    def test_figures(self):
        found = flow.figures(ROUTE_LOG, "", REPORT)
        self.assertEqual(found["route_violations"], 0)
        slow = flow.report_figures(REPORT)
        self.assertEqual(found["setup_slack_ns"],
                         min(slow["setup_slack_ns_slow"], slow["setup_slack_ns_fast"]))
        self.assertEqual(found["hold_slack_ns"],
                         min(slow["hold_slack_ns_slow"], slow["hold_slack_ns_fast"]))
        self.assertGreater(found["cell_count"], 0)

    def test_missing_line_fails(self):
        text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("hold_slack_ns_fast"))
        with self.assertRaises(ValueError):
            flow.report_figures(text)

    def test_repeated_line_fails(self):
        with self.assertRaises(ValueError):
            flow.report_figures(REPORT + "setup_slack_ns_slow = 1.0\n")

    def test_unparsed_value_fails(self):
        text = REPORT.replace("hold_slack_ns_slow = ", "hold_slack_ns_slow = nan ", 1)
        with self.assertRaises(ValueError):
            flow.report_figures(text)

    def test_openroad_error_fails(self):
        with self.assertRaises(ValueError):
            flow.report_figures("[ERROR STA-0400] sdc not found\n" + REPORT)


if __name__ == "__main__":
    unittest.main()
