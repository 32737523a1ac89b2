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
FAST_EVALUATION_S = 11 * 100e-9


def evaluated(goal, start, tau, rate, seconds):
    """out after an evaluation that slews from start until it is rate * tau from goal, then settles exponentially"""
    distance = goal - start
    knee = math.copysign(rate * tau, distance)
    slewing = (distance - knee) / math.copysign(rate, distance)
    if slewing <= 0:
        return goal - distance * math.exp(-seconds / tau)
    if seconds < slewing:
        return start + math.copysign(rate, distance) * seconds
    return goal - knee * math.exp(-(seconds - slewing) / tau)


class ColumnModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.work = Path(cls.folder.name)
        cls.bench = cls.work / "model.vvp"
        sources = [ROOT / "model/logpv_column.sv", ROOT / "tests/model/logpv_column_tb.sv", ROOT / "rtl/logpv_sequencer.sv"]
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

    def reads(self, params, fast=1, temp=27.0, gap_mv=0.1):
        result = self.run_model(params, fast, temp)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        currents, outs = measure.read_points(result.stdout, "read")
        self.assertEqual(len(outs), 7)
        self.assertLess(measure.read_figure(result.stdout, "law_gap_mv"), gap_mv)
        return outs

    def test_ideal_column_reads_the_open_circuit_voltage(self):
        for fast, temp in [(1, 27.0), (0, 27.0), (1, 70.0)]:
            outs = self.reads(CASES / "model_params_ideal.txt", fast, temp)
            for current, out in zip(CURRENTS, outs):
                settled = 0.9 - model_fit.open_circuit(current, 1.0, 1e-15, 3.0, 1.11, temp)
                # each evaluation starts from vcm, where the auto-zero left out; fast mode keeps a tail of some 15 uV
                expected = evaluated(settled, 0.9, 100e-9, 1.7e6, FAST_EVALUATION_S) if fast else settled
                self.assertAlmostEqual(out, expected, delta=2e-6, msg=f"{current:g} A, fast {fast}, {temp} C")

    def test_readout_gain_and_offset(self):
        # twice the step leaves a tail of up to 0.2 mV at the end of a fast evaluation
        outs = self.reads(self.params(fast_readout_gain=2.0, fast_readout_offset=0.003), gap_mv=0.3)
        for current, out in zip(CURRENTS, outs):
            settled = 0.903 - 2.0 * model_fit.open_circuit(current, 1.0, 1e-15, 3.0, 1.11, 27.0)
            expected = evaluated(settled, 0.903, 100e-9, 1.7e6, FAST_EVALUATION_S)
            self.assertAlmostEqual(out, expected, delta=2e-6)

    def test_kick_decays_with_light(self):
        plain = self.reads(CASES / "model_params_ideal.txt")
        kicked = self.reads(self.params(fast_kick=0.01))
        # 10 pA on 80 fF decays over 207 us and keeps nearly all of 10 mV through a 2 us phi1; 10 nA keeps none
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


def run_bench(test, bench_file, arguments=()):
    """A testbench of tests/model around the column model with the typical parameters, compiled and run in Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "bench.vvp"
        sources = [ROOT / "model/logpv_column.sv", ROOT / "tests/model" / bench_file]
        result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(bench)] + [str(path) for path in sources],
                                capture_output=True, text=True)
        test.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        result = subprocess.run(["vvp", "-n", str(bench), f"+logpv_params={ROOT / 'model/params/tt.txt'}", *arguments],
                                capture_output=True, text=True)
    test.assertEqual(result.returncode, 0, result.stdout + result.stderr)
    return result


def crossings(times, volts, level=0.9):
    """Times at which a phase crosses level, each with its direction."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), "up" if v1 > v0 else "down"))
    return found


class Waveform(unittest.TestCase):
    """The model against the frame bench's transistor waveform of a park and a fast 10 nA read at tt."""

    def test_out_through_phi2_and_evaluation(self):
        rows = [[float(word) for word in line.split()] for line in (CASES / "frame_wave_tt.txt").read_text().splitlines()
                if line.strip() and not line.startswith("#")]
        self.assertGreater(len(rows), 100)
        times = [(row[0] - rows[0][0]) * 1e9 for row in rows]
        outs = [row[1] for row in rows]
        phi2 = crossings(times, [row[2] for row in rows])
        phi3 = crossings(times, [row[3] for row in rows])
        self.assertEqual([kind for _, kind in phi2], ["up", "down", "up", "down"])
        self.assertEqual([kind for _, kind in phi3], ["down", "up", "down"])
        edges = {"park_start": phi2[0][0], "park_end": phi2[1][0], "dark_start": phi2[2][0], "dark_end": phi2[3][0],
                 "evaluate_start": phi3[1][0], "evaluate_end": phi3[2][0], "stop": times[-1]}
        result = run_bench(self, "logpv_column_model_wave_tb.sv", [f"+{name}={round(value)}" for name, value in edges.items()])
        model = {round(float(words[1])): float(words[2]) for words in
                 (line.split() for line in result.stdout.splitlines()) if words and words[0] == "out_at"}
        self.assertEqual(len(model), len(times))

        # from 0.5 us into each phi2 and into evaluation, until the phase falls
        compared = 0
        for start, end, settle in [(edges["park_start"], edges["park_end"], 500), (edges["dark_start"], edges["dark_end"], 500),
                                   (edges["evaluate_start"], edges["evaluate_end"], 500)]:
            for time, out in zip(times, outs):
                if start + settle <= time < end - 50:
                    self.assertAlmostEqual(model[round(time)], out, delta=0.005, msg=f"{time:.0f} ns into the window")
                    compared += 1
        self.assertGreater(compared, 25)


class Phases(unittest.TestCase):
    def test_phase_lengths_and_overlap(self):
        result = run_bench(self, "logpv_column_model_phases_tb.sv")
        gaps = {name: measure.read_figure(result.stdout, f"{name}_mv")
                for name in ["nominal_10n", "nominal_10p", "early_read", "cut_phi3", "overlap", "short_phi1"]}
        self.assertLess(abs(gaps["nominal_10n"]), 2)
        self.assertLess(abs(gaps["nominal_10p"]), 2)
        # 5 us after its reset a 10 pA pd has barely left the dark level, and the overlap overwrites the signal
        self.assertGreater(gaps["early_read"], 100)
        self.assertGreater(gaps["overlap"], 100)
        self.assertGreater(gaps["cut_phi3"], 2)
        self.assertLess(gaps["short_phi1"], -0.5)



class PowerDown(unittest.TestCase):
    def test_out_on_vss_then_wakes_to_the_same_reads(self):
        result = run_bench(self, "logpv_column_model_power_down_tb.sv")
        figure = lambda name: measure.read_figure(result.stdout, name)
        params = {words[0]: float(words[1]) for words in
                  (line.split() for line in (ROOT / "model/params/tt.txt").read_text().splitlines())
                  if len(words) == 2 and not words[0].startswith("#")}
        auto_zero = params["vcm"] + params["fast_readout_offset"]

        # out holds the last read until power_down rises, then stays on vss
        self.assertGreater(figure("held_out"), 0.3)
        self.assertEqual(figure("down_out"), 0.0)
        self.assertEqual(figure("down_largest_mv"), 0.0)

        # 200 ns after power_down falls out is still slewing up from vss
        expected = evaluated(auto_zero, 0.0, params["fast_settle_tau"], params["fast_slew_rate"], 200e-9)
        self.assertAlmostEqual(figure("wake_200ns_out"), expected, delta=1e-4)
        self.assertLess(figure("wake_200ns_out"), 0.7 * auto_zero)
        self.assertAlmostEqual(figure("wake_end_out"), auto_zero, delta=1e-5)

        for name in ["before_10n", "before_10p", "after_10n", "after_10p"]:
            self.assertLess(abs(figure(f"{name}_mv")), 2, name)
        self.assertAlmostEqual(figure("after_10n_mv"), figure("before_10n_mv"), delta=0.01)
        self.assertAlmostEqual(figure("after_10p_mv"), figure("before_10p_mv"), delta=0.01)


if __name__ == "__main__":
    unittest.main()
