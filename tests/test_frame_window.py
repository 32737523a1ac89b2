import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import frame_window  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "frame_window.py"


def wave_text(rows):
    return "".join(f" {t:.6e} {out:.6e} {t:.6e} {phi2:.6e} {t:.6e} {phi3:.6e}\n" for t, out, phi2, phi3 in rows)


class Window(unittest.TestCase):
    rows = [(0.0, 0.9, 0.0, 1.8), (1e-6, 0.5, 1.8, 0.0), (3e-6, 0.7, 0.0, 1.8)]

    def write(self, folder, text):
        path = Path(folder) / "frame_wave.dat"
        path.write_text(text)
        return path

    def test_interpolates_on_the_grid(self):
        with tempfile.TemporaryDirectory() as folder:
            points = frame_window.window(frame_window.read_columns(self.write(folder, wave_text(self.rows))), 0.5e-6, 2e-6, 0.5e-6)
        self.assertEqual(len(points), 4)
        expected = [(0.5e-6, 0.7, 0.9, 0.9), (1e-6, 0.5, 1.8, 0.0), (1.5e-6, 0.55, 1.35, 0.45), (2e-6, 0.6, 0.9, 0.9)]
        for point, want in zip(points, expected):
            for value, wanted in zip(point, want):
                self.assertAlmostEqual(value, wanted, places=9)

    def test_window_outside_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = frame_window.read_columns(self.write(folder, wave_text(self.rows)))
        with self.assertRaises(MeasureError):
            frame_window.window(rows, 1e-6, 4e-6, 0.5e-6)

    def test_garbled_and_unaligned_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                frame_window.read_columns(self.write(folder, wave_text(self.rows).replace("5.000000e-01", "nan")))
            with self.assertRaises(MeasureError):
                frame_window.read_columns(self.write(folder, " 0 0.9 1e-9 0 0 1.8\n 1e-6 0.5 1e-6 1.8 1e-6 0\n"))
            with self.assertRaises(MeasureError):
                frame_window.read_columns(self.write(folder, wave_text(self.rows[::-1])))

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, wave_text(self.rows))
            done = subprocess.run([sys.executable, str(SCRIPT), str(path), "--start", "0", "--stop", "3e-6", "--step", "1e-6",
                                   "--run", "a test"], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("from a test", done.stdout.splitlines()[0])
            self.assertEqual(len([line for line in done.stdout.splitlines() if not line.startswith("#")]), 4)
            done = subprocess.run([sys.executable, str(SCRIPT), str(Path(folder) / "missing.dat"), "--start", "0", "--stop", "1e-6",
                                   "--run", "a test"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
