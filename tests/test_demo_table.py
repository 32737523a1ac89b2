import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import demo_table  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_run(folder, name, lines):
    run = Path(folder) / "spec/frame" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text("\n".join(lines) + "\n")


class DemoTable(unittest.TestCase):
    def test_steps_per_decade(self):
        # 60 mV a decade, then 130 mV over two decades, listed bright first as the frame bench prints them
        table = demo_table.rows([1e-8, 1e-9, 1e-11], [0.40, 0.46, 0.59])
        self.assertEqual([current for current, _, _ in table], [1e-11, 1e-9, 1e-8])
        self.assertIsNone(table[0][2])
        self.assertAlmostEqual(table[1][2], 65.0, places=6)
        self.assertAlmostEqual(table[2][2], 60.0, places=6)

    def test_rising_output_gives_a_negative_step(self):
        table = demo_table.rows([1e-11, 1e-10], [0.50, 0.56])
        self.assertAlmostEqual(table[1][2], -60.0, places=6)

    def test_command_prints_both_speeds(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt_fast_1.0", ["read_1_current = 1e-08", "read_1_out = 0.40", "read_2_current = 1e-09", "read_2_out = 0.46"])
            write_run(folder, "tt_fast_0.0", ["read_1_current = 1e-08", "read_1_out = 0.41", "read_2_current = 1e-09", "read_2_out = 0.47"])
            result = subprocess.run([sys.executable, str(ROOT / "scripts/demo_table.py"), folder], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 5)
        self.assertTrue(lines[1].startswith("fast") and lines[3].startswith("slow"))
        self.assertIn("60.0", lines[2])

    def test_missing_or_garbled_runs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                demo_table.runs(folder)
            write_run(folder, "tt_fast_1.0", ["read_1_current = 1e-08", "read_1_out = oops"])
            result = subprocess.run([sys.executable, str(ROOT / "scripts/demo_table.py"), folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)
        result = subprocess.run([sys.executable, str(ROOT / "scripts/demo_table.py"), "/nonexistent/folder"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
