import io
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import noise_table  # noqa: E402


def summary(devices):
    """ngspice's print of a noise summary for the given device parts in V rms, with one source line each."""
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    lines = [f"inoise_total = 1.0e+03", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total{name} = {value:.10e}")
        lines.append(f"onoise_total{name}{'_thermal' if name.startswith('_') else '.id'} = {value:.10e}")
    return "\n".join(lines) + "\n"


def build_run(test, photodiode_all=3e-4, photodiode_edge=1e-5, rest_all=5e-4, rest_edge=4e-4):
    """Every held-phase file with a photodiode part and a column part, in each band."""
    folder = Path(tempfile.mkdtemp())
    test.addCleanup(shutil.rmtree, folder)
    for current in noise_table.CURRENTS:
        for mode in noise_table.MODES:
            for phase in noise_table.PHASES:
                for band, photodiode, rest in (("all", photodiode_all, rest_all), ("cds", photodiode_edge, rest_edge)):
                    devices = {"_d.xdiode.dph": photodiode, ".m.xreadout.xamp.x1.msky130_fd_pr__nfet_01v8": rest}
                    (folder / f"noise_{current}_{mode}_{phase}_{band}.txt").write_text(summary(devices))
    return folder


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = noise_table.main([str(folder), "--run", "test run"])
    return code, out.getvalue(), err.getvalue()


class NoiseTable(unittest.TestCase):
    def test_known_parts(self):
        parts = noise_table.estimate(build_run(self), "10p", "1")
        gain = noise_table.GAIN
        # photodiode sources from 1 Hz, the rest above the edge; signal scaled by G, dark and evaluation not
        self.assertAlmostEqual(parts["photodiode"], math.sqrt(gain ** 2 + 1) * 0.3, places=6)
        self.assertAlmostEqual(parts["column"], math.sqrt(gain ** 2 + 1) * 0.4, places=6)
        self.assertAlmostEqual(parts["evaluation"], math.sqrt(0.3 ** 2 + 0.4 ** 2), places=6)
        total = math.sqrt(parts["photodiode"] ** 2 + parts["column"] ** 2 + parts["evaluation"] ** 2)
        self.assertAlmostEqual(parts["total"], total, places=6)

    def test_bands_are_not_swapped(self):
        parts = noise_table.estimate(build_run(self, photodiode_all=1e-5, photodiode_edge=3e-4), "10n", "0")
        self.assertAlmostEqual(parts["photodiode"], math.sqrt(noise_table.GAIN ** 2 + 1) * 0.01, places=6)

    def test_page_has_every_case(self):
        code, out, _ = run(build_run(self))
        self.assertEqual(code, 0)
        self.assertIn("test run", out.splitlines()[0])
        self.assertEqual(sum(line.startswith(("10 pA", "10 nA")) for line in out.splitlines()), 4)

    def test_parts_that_do_not_add_up_fail(self):
        folder = build_run(self)
        path = folder / "noise_10p_1_dark_all.txt"
        path.write_text(path.read_text().replace("onoise_total = ", "onoise_total = 2", 1))
        code, out, err = run(folder)
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("add up", err)

    def test_garbled_value_fails(self):
        folder = build_run(self)
        path = folder / "noise_10n_0_evaluate_cds.txt"
        path.write_text(path.read_text() + "onoise_total_rshot = nan\n")
        code, _, err = run(folder)
        self.assertEqual(code, 1)
        self.assertIn("not a number", err)

    def test_missing_file_fails(self):
        folder = build_run(self)
        (folder / "noise_10p_0_signal_cds.txt").unlink()
        code, _, err = run(folder)
        self.assertEqual(code, 1)
        self.assertIn("can't read", err)


if __name__ == "__main__":
    unittest.main()
