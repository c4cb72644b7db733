import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

REPORT = """setup_slack_slow_ns = 157.7130
hold_slack_slow_ns = 0.5979
setup_slack_fast_ns = 159.1855
hold_slack_fast_ns = 0.1138
"""


class Slack(unittest.TestCase):
    def test_report_values(self):
        slack = flow.read_slack(REPORT)
        self.assertEqual(slack["setup", "slow"], 157.713)
        self.assertEqual(slack["hold", "fast"], 0.1138)

    def test_worst_in_both_orders(self):
        for slow, fast in ((1.0, -2.0), (-2.0, 1.0)):
            slack = {("setup", "slow"): slow, ("setup", "fast"): fast}
            self.assertEqual(flow.worst(slack, "setup"), -2.0)

    def test_setup_and_hold_kept_apart(self):
        slack = flow.read_slack(REPORT)
        self.assertEqual(flow.worst(slack, "setup"), 157.713)
        self.assertEqual(flow.worst(slack, "hold"), 0.1138)

    def test_missing_corner_fails(self):
        slack = flow.read_slack(REPORT.replace("hold_slack_fast_ns = 0.1138\n", ""))
        with self.assertRaises(ValueError):
            flow.worst(slack, "hold")

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            flow.read_slack(REPORT + "hold slack fast 0.2\n")

    def test_unconstrained_fails(self):
        with self.assertRaises(ValueError):
            flow.read_slack(REPORT.replace("159.1855", "1e+30"))
        with self.assertRaises(ValueError):
            flow.read_slack(REPORT.replace("159.1855", "inf"))


class Violations(unittest.TestCase):
    def test_count(self):
        self.assertEqual(flow.route_violations({"detailedroute__route__drc_errors": 3}), 3)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(KeyError):
            flow.route_violations({"detailedroute__route__drc_errors__iter:0": 15})
        with self.assertRaises(ValueError):
            flow.route_violations({"detailedroute__route__drc_errors": "N/A"})


if __name__ == "__main__":
    unittest.main()
