import subprocess
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "logic_results.py"


def run(*arguments):
    command = [sys.executable, str(SCRIPT)]
    command += [str(CASES / argument) if argument.endswith(".txt") else argument for argument in arguments]
    return subprocess.run(command, capture_output=True, text=True)


def figures(output):
    return {name: int(value) for name, value in (line.split(" = ") for line in output.splitlines())}


class Totals(unittest.TestCase):
    def test_clean_benches(self):
        result = run("--expect", "failures", "--expect", "reset_unknowns",
                     "column_clean.txt", "bench_short.txt", "reset_clean.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(values["failures"], 0)
        self.assertEqual(values["reset_unknowns"], 0)
        self.assertEqual(values["failures_column_clean"], 0)

    def test_failures_add_up_in_either_order(self):
        forward, _ = logic_results.totals([CASES / "column_failing.txt", CASES / "bench_short.txt"])
        backward, _ = logic_results.totals([CASES / "bench_short.txt", CASES / "column_failing.txt"])
        self.assertEqual(forward, {"failures": 3})
        self.assertEqual(backward, forward)

    def test_unknowns_kept_apart_from_failures(self):
        summed, _ = logic_results.totals([CASES / "column_clean.txt", CASES / "reset_unknown.txt"])
        self.assertEqual(summed, {"failures": 0, "reset_unknowns": 7})


class BrokenLogs(unittest.TestCase):
    def assert_fails(self, *arguments):
        result = run(*arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_crashed_simulation(self):
        self.assert_fails("column_clean.txt", "crashed.txt")

    def test_missing_log(self):
        self.assert_fails("column_clean.txt", "no_such.txt")

    def test_garbled_count(self):
        self.assert_fails("garbled.txt")

    def test_result_printed_twice(self):
        self.assert_fails("two_results.txt")

    def test_expected_figure_missing(self):
        self.assert_fails("--expect", "reset_unknowns", "column_clean.txt")


if __name__ == "__main__":
    unittest.main()
