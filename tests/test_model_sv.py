import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402
import model_fit  # noqa: E402

CURRENTS = [1e-11 * 10 ** (index / 2) for index in range(7)]


class ColumnModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        cls.bench = cls.work / "model.vvp"
        sources = [ROOT / "model/logpv_column.sv", ROOT / "model/logpv_column_tb.sv", ROOT / "rtl/logpv_sequencer.sv"]
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(cls.bench)] + [str(path) for path in sources],
                                capture_output=True, text=True)
        if result.returncode != 0 or result.stderr.strip():
            raise AssertionError(f"iverilog: {result.stdout}{result.stderr}")
        cls.currents = cls.work / "currents.txt"
        cls.currents.write_text("".join(f"{current:.6e}\n" for current in CURRENTS))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, **changes):
        lines = []
        for line in (CASES / "model_params_ideal.txt").read_text().splitlines():
            words = line.split()
            if words and words[0] in changes:
                line = f"{words[0]} {changes[words[0]]}"
            lines.append(line)
        path = self.work / f"params_{len(changes)}_{abs(hash(tuple(sorted(changes.items()))))}.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def run_model(self, params, fast=1, temp=27.0):
        return subprocess.run(["vvp", "-n", str(self.bench), f"+logpv_params={params}", f"+currents={self.currents}",
                               f"+fast={fast}", f"+temp={temp}", "+vdd=1.8"], capture_output=True, text=True)

    def reads(self, params, fast=1, temp=27.0):
        result = self.run_model(params, fast, temp)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        currents, outs = measure.read_points(result.stdout, "read")
        self.assertEqual(len(outs), 7)
        self.assertLess(measure.read_figure(result.stdout, "law_gap_mv"), 0.1)
        return outs

    def test_ideal_column_reads_the_open_circuit_voltage(self):
        for fast, temp in [(1, 27.0), (0, 27.0), (1, 70.0)]:
            outs = self.reads(CASES / "model_params_ideal.txt", fast, temp)
            for current, out in zip(CURRENTS, outs):
                expected = 0.9 - model_fit.open_circuit(current, 1.0, 1e-15, 3.0, 1.11, temp)
                self.assertAlmostEqual(out, expected, delta=1e-5, msg=f"{current:g} A, fast {fast}, {temp} C")

    def test_readout_gain_and_offset(self):
        outs = self.reads(self.params(fast_readout_gain=2.0, fast_readout_offset=0.003))
        for current, out in zip(CURRENTS, outs):
            expected = 0.903 - 2.0 * model_fit.open_circuit(current, 1.0, 1e-15, 3.0, 1.11, 27.0)
            # the first row's step from the park level is the largest, 20 uV short of its end after 1.1 us
            self.assertAlmostEqual(out, expected, delta=3e-5)

    def test_kick_decays_with_light(self):
        plain = self.reads(CASES / "model_params_ideal.txt")
        kicked = self.reads(self.params(fast_kick=0.01))
        # 10 pA on 80 fF decays over 207 us and keeps nearly all of 10 mV through a 1.5 us phi1; 10 nA keeps none
        self.assertAlmostEqual(plain[0] - kicked[0], 0.0099, delta=0.0001)
        self.assertLess(abs(plain[6] - kicked[6]), 1e-5)
        self.assertGreater(plain[4] - kicked[4], 0.002)
        self.assertLess(plain[4] - kicked[4], 0.006)

    def test_reset_drop_raises_the_output_read(self):
        plain = self.reads(CASES / "model_params_ideal.txt")
        dropped = self.reads(self.params(reset_ohm=1e5))
        self.assertAlmostEqual(dropped[6] - plain[6], 1e-3, delta=1e-5)
        self.assertAlmostEqual(dropped[0] - plain[0], 1e-6, delta=1e-6)

    def test_parameter_file_faults(self):
        missing_name = self.params()
        missing_name.write_text("\n".join(line for line in missing_name.read_text().splitlines()
                                          if not line.startswith("slow_kick")) + "\n")
        for path in [self.work / "no_such_file.txt", missing_name, CASES / "model_params_garbled.txt"]:
            result = self.run_model(path)
            self.assertNotEqual(result.returncode, 0, path)
            self.assertIn("FATAL", result.stdout + result.stderr)
        self.assertIn("slow_kick", self.run_model(missing_name).stdout)


class Phases(unittest.TestCase):
    def test_phase_lengths_and_overlap(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "phases.vvp"
            sources = [ROOT / "model/logpv_column.sv", ROOT / "tests/model/logpv_column_model_phases_tb.sv"]
            result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(bench)] + [str(path) for path in sources],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            result = subprocess.run(["vvp", "-n", str(bench), f"+logpv_params={ROOT / 'model/params/tt.txt'}"],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        gaps = {name: measure.read_figure(result.stdout, f"{name}_mv")
                for name in ["nominal_10n", "nominal_10p", "early_read", "cut_phi3", "overlap", "short_phi1"]}
        self.assertLess(abs(gaps["nominal_10n"]), 2)
        self.assertLess(abs(gaps["nominal_10p"]), 2)
        # 4 us after its reset a 10 pA pd has barely left the dark level, and the overlap overwrites the signal
        self.assertGreater(gaps["early_read"], 100)
        self.assertGreater(gaps["overlap"], 100)
        self.assertGreater(gaps["cut_phi3"], 2)
        self.assertLess(gaps["short_phi1"], -0.5)


if __name__ == "__main__":
    unittest.main()
