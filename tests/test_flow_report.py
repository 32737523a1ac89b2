import subprocess
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "flow_report.py"


def case(name):
    return (CASES / name).read_text()


def run(route, drc, finish, *timing):
    command = [sys.executable, str(SCRIPT), "--route-log", str(CASES / route), "--drc", str(CASES / drc),
               "--finish", str(CASES / finish)] + [str(CASES / name) for name in timing]
    return subprocess.run(command, capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


class CleanRun(unittest.TestCase):
    def test_clean_reports(self):
        result = run("route_clean.txt", "drc_clean.rpt", "finish_clean.rpt", "timing_slow.txt", "timing_fast.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["violations"], 0)
        self.assertAlmostEqual(values["setup_slack_ns"], 10.0703)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.1327)

    def test_last_router_iteration_counts(self):
        drc, antennas = flow_report.route_log_counts(case("route_clean.txt"))
        self.assertEqual((drc, antennas), (0, 0))


class Violations(unittest.TestCase):
    def test_every_kind_adds_up(self):
        result = run("route_violations.txt", "drc_violations.rpt", "finish_violations.rpt",
                     "timing_slow.txt", "timing_fast.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["drc_violations"], 2)
        self.assertEqual(values["antenna_violations"], 1)
        self.assertEqual(values["electrical_violations"], 3)
        self.assertEqual(values["violations"], 6)

    def test_report_and_log_must_agree(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.summary(case("route_clean.txt"), case("drc_violations.rpt"), case("finish_clean.rpt"),
                                [case("timing_slow.txt"), case("timing_fast.txt")])


class WorstSlack(unittest.TestCase):
    def test_setup_from_slow_hold_from_fast(self):
        setup, hold, _ = flow_report.worst_slacks([case("timing_slow_negative.txt"), case("timing_fast_negative.txt")])
        self.assertEqual((setup, hold), (-0.25, -0.03))

    def test_either_order_of_corners(self):
        forward = flow_report.worst_slacks([case("timing_slow.txt"), case("timing_fast.txt")])
        backward = flow_report.worst_slacks([case("timing_fast.txt"), case("timing_slow.txt")])
        self.assertEqual(forward[:2], (10.0703, 0.1327))
        self.assertEqual(backward[:2], forward[:2])

    def test_negative_slack_in_either_order(self):
        forward = flow_report.worst_slacks([case("timing_slow_negative.txt"), case("timing_fast.txt")])
        backward = flow_report.worst_slacks([case("timing_fast.txt"), case("timing_slow_negative.txt")])
        self.assertEqual(forward[:2], (-0.25, 0.1327))
        self.assertEqual(backward[:2], forward[:2])


class BrokenInputs(unittest.TestCase):
    def assert_fails(self, *names):
        result = run(*names)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_drc_report(self):
        self.assert_fails("route_clean.txt", "no_such.rpt", "finish_clean.rpt", "timing_slow.txt", "timing_fast.txt")

    def test_garbled_drc_report(self):
        self.assert_fails("route_clean.txt", "drc_garbled.rpt", "finish_clean.rpt", "timing_slow.txt", "timing_fast.txt")

    def test_router_cut_short(self):
        self.assert_fails("route_cut.txt", "drc_clean.rpt", "finish_clean.rpt", "timing_slow.txt", "timing_fast.txt")

    def test_final_report_without_fanout(self):
        self.assert_fails("route_clean.txt", "drc_clean.rpt", "finish_cut.rpt", "timing_slow.txt", "timing_fast.txt")

    def test_garbled_slack(self):
        self.assert_fails("route_clean.txt", "drc_clean.rpt", "finish_clean.rpt", "timing_garbled.txt", "timing_fast.txt")

    def test_missing_hold_slack(self):
        self.assert_fails("route_clean.txt", "drc_clean.rpt", "finish_clean.rpt", "timing_slow.txt", "timing_no_hold.txt")

    def test_missing_corner(self):
        self.assert_fails("route_clean.txt", "drc_clean.rpt", "finish_clean.rpt", "timing_slow.txt")

    def test_corner_given_twice(self):
        self.assert_fails("route_clean.txt", "drc_clean.rpt", "finish_clean.rpt", "timing_slow.txt", "timing_slow.txt",
                          "timing_fast.txt")


if __name__ == "__main__":
    unittest.main()
