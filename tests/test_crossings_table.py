import io
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def run_folder(test, values, table="crossings_table.md"):
    """A run folder as signoff leaves it, with spec/values.csv and spec/table.md."""
    folder = Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    (folder / "spec").mkdir()
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    shutil.copy(CASES / table, folder / "spec" / "table.md")
    return folder


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = crossings_table.main([str(folder)])
    return code, out.getvalue(), err.getvalue()


class CrossingsTable(unittest.TestCase):
    def test_least_and_greatest_per_crossing(self):
        code, out, _ = run(run_folder(self, "crossings_values.csv"))
        self.assertEqual(code, 0)
        lines = [line.split() for line in out.splitlines()]
        self.assertIn(["stability", "sf_1v62_0c", "58", "75", "degrees", "extracted"], lines)
        self.assertIn(["stability", "tt", "62.5", "91.1", "degrees", "extracted"], lines)

    def test_summary_keeps_the_miss(self):
        code, out, _ = run(run_folder(self, "crossings_values.csv"))
        self.assertEqual(code, 0)
        self.assertIn("missed", out)

    def test_order_of_values_does_not_matter(self):
        values, _ = crossings_table.read_values(CASES / "crossings_values.csv")
        self.assertEqual(sorted(values["stability"]["tt"]), [62.5, 91.1])

    def test_garbled_value_fails(self):
        code, out, err = run(run_folder(self, "crossings_values_garbled.csv"))
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("not a number", err)

    def test_missing_run_fails(self):
        code, _, err = run(CASES / "no_such_run")
        self.assertEqual(code, 1)
        self.assertIn("error", err)


if __name__ == "__main__":
    unittest.main()
