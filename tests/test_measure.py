import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"


def log_line(slope_mv, currents, offset=0.9):
    return [offset - slope_mv * 1e-3 * math.log10(current) + slope_mv * 1e-3 * math.log10(1e-11) for current in currents]


def step_wave(tau, step, start=1e-6, stop=5e-6, points=4001):
    times = [stop * index / (points - 1) for index in range(points)]
    volts = [0.9 if time < start else 0.9 - step * (1 - math.exp(-(time - start) / tau)) for time in times]
    return times, volts


def write_wave(path, times, volts):
    path.write_text("".join(f" {time:.9e}  {volt:.9e}\n" for time, volt in zip(times, volts)))


def sampled_waves(tau, drop, start=1e-6, stop=6e-6):
    """out with no ADC drifting by 0.1 mV/us, and a capacitor switched on at start that recovers onto it."""
    reference_times = [stop * index / 3000 for index in range(3001)]
    reference = [0.64 + 100 * time for time in reference_times]
    times = [start + (stop - start) * index / 4000 for index in range(4001)]
    held = [0.64 + 100 * time - drop * math.exp(-(time - start) / tau) for time in times]
    return (times, held), (reference_times, reference)


class LogFit(unittest.TestCase):
    currents = [1e-11 * 10 ** (index / 2) for index in range(7)]

    def test_known_slope(self):
        slope, deviation = measure.log_fit(self.currents, log_line(60, self.currents))
        self.assertAlmostEqual(slope, 60, places=6)
        self.assertLess(deviation, 1e-6)

    def test_rising_output_is_negative(self):
        volts = log_line(-60, self.currents)
        slope, _ = measure.log_fit(self.currents, volts)
        self.assertAlmostEqual(slope, -60, places=6)

    def test_deviation_of_one_bent_point(self):
        volts = log_line(60, self.currents)
        volts[3] += 0.007
        _, deviation = measure.log_fit(self.currents, volts)
        # the fit takes 1/7 of the bump
        self.assertAlmostEqual(deviation, 6.0, places=6)

    def test_order_does_not_matter(self):
        volts = log_line(60, self.currents)
        volts[0] -= 0.004
        forward = measure.log_fit(self.currents, volts)
        backward = measure.log_fit(self.currents[::-1], volts[::-1])
        self.assertAlmostEqual(forward[0], backward[0], places=9)
        self.assertAlmostEqual(forward[1], backward[1], places=9)

    def test_bad_inputs(self):
        with self.assertRaises(measure.MeasureError):
            measure.log_fit(self.currents[:2], log_line(60, self.currents[:2]))
        with self.assertRaises(measure.MeasureError):
            measure.log_fit([0] + self.currents[1:], log_line(60, self.currents))
        with self.assertRaises(measure.MeasureError):
            measure.log_fit(self.currents, [math.nan] * 7)
        with self.assertRaises(measure.MeasureError):
            measure.log_fit([1e-11] * 3, [0.9, 0.8, 0.7])


class Steps(unittest.TestCase):
    def test_smallest_step_either_order(self):
        currents = [1e-11, 1e-10, 1e-9, 1e-8]
        volts = [0.90, 0.84, 0.79, 0.72]
        self.assertAlmostEqual(measure.smallest_step(currents, volts), 50, places=6)
        self.assertAlmostEqual(measure.smallest_step(currents[::-1], volts[::-1]), 50, places=6)
        volts = [0.90, 0.85, 0.79, 0.72]
        self.assertAlmostEqual(measure.smallest_step(currents, volts), 50, places=6)

    def test_half_decade_spacing(self):
        self.assertAlmostEqual(measure.smallest_step([1e-11, 10 ** -10.5], [0.9, 0.87]), 60, places=6)

    def test_rising_output_is_negative(self):
        self.assertLess(measure.smallest_step([1e-11, 1e-10], [0.8, 0.86]), 0)

    def test_repeated_current_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.smallest_step([1e-11, 1e-11], [0.9, 0.8])


class Settling(unittest.TestCase):
    def test_exponential(self):
        times, volts = step_wave(0.1e-6, 0.5)
        expected = 0.1e-6 * math.log(0.5 / 0.002)
        self.assertAlmostEqual(measure.settling_time(times, volts, 1e-6, 2e-3), expected, delta=2e-9)

    def test_start_is_subtracted(self):
        times, volts = step_wave(0.1e-6, 0.5, start=2e-6)
        self.assertAlmostEqual(measure.settling_time(times, volts, 2e-6, 2e-3), 0.1e-6 * math.log(250), delta=2e-9)

    def test_band_scales(self):
        times, volts = step_wave(0.1e-6, 0.5)
        self.assertAlmostEqual(measure.settling_time(times, volts, 1e-6, 4e-3), 0.1e-6 * math.log(125), delta=2e-9)

    def test_last_exit_not_first_entry(self):
        times = [index * 1e-8 for index in range(501)]
        volts = [0.5 + 0.01 * math.exp(-time / 1e-6) * math.cos(2 * math.pi * time / 0.2e-6) for time in times]
        # envelope reaches 2 mV at ln(5) us; the last peak outside the band comes just before
        settled = measure.settling_time(times, volts, 0.0, 2e-3)
        self.assertGreater(settled, 1.4e-6)
        self.assertLess(settled, 1.62e-6)

    def test_rising_step(self):
        times, volts = step_wave(0.1e-6, -0.5)
        self.assertAlmostEqual(measure.settling_time(times, volts, 1e-6, 2e-3), 0.1e-6 * math.log(250), delta=2e-9)

    def test_quiet_wave_settles_at_once(self):
        self.assertEqual(measure.settling_time([0, 1e-6, 2e-6], [0.5, 0.5005, 0.5], 0, 2e-3), 0)

    def test_bad_inputs(self):
        with self.assertRaises(measure.MeasureError):
            measure.settling_time([0, 1e-6], [0.5, 0.4], 2e-6, 2e-3)
        with self.assertRaises(measure.MeasureError):
            measure.settling_time([0, 0, 1e-6], [0.5, 0.4, 0.4], 0, 2e-3)


class SampledError(unittest.TestCase):
    def test_difference_on_other_instants(self):
        errors = measure.wave_difference([1e-6, 2.5e-6], [0.70, 0.61], [0, 2e-6, 3e-6], [0.60, 0.62, 0.66])
        self.assertAlmostEqual(errors[0] * 1e3, 90.0, places=6)
        self.assertAlmostEqual(errors[1] * 1e3, -30.0, places=6)

    def test_reference_must_span_the_wave(self):
        with self.assertRaises(measure.MeasureError):
            measure.wave_difference([0, 4e-6], [0.6, 0.6], [0, 3e-6], [0.6, 0.6])
        with self.assertRaises(measure.MeasureError):
            measure.wave_difference([1e-6], [0.6], [0, 0, 3e-6], [0.6, 0.6, 0.6])

    def test_recovery_against_zero(self):
        (times, held), reference = sampled_waves(0.5e-6, 0.4)
        errors = measure.wave_difference(times, held, *reference)
        self.assertAlmostEqual(measure.settling_time(times, errors, 1e-6, 1e-3, final=0.0), 0.5e-6 * math.log(400), delta=5e-9)

    def test_overshoot_settles_the_same(self):
        (times, held), reference = sampled_waves(0.5e-6, -0.4)
        errors = measure.wave_difference(times, held, *reference)
        self.assertAlmostEqual(measure.settling_time(times, errors, 1e-6, 1e-3, final=0.0), 0.5e-6 * math.log(400), delta=5e-9)

    def test_offset_that_stays_fails(self):
        (times, held), reference = sampled_waves(0.5e-6, 0.4)
        errors = [error - 0.2 for error in measure.wave_difference(times, held, *reference)]
        with self.assertRaises(measure.MeasureError):
            measure.settling_time(times, errors, 1e-6, 1e-3, final=0.0)


class Reading(unittest.TestCase):
    def test_points_in_index_order(self):
        text = "read_2_current = 1e-10\nread_1_current = 1e-11\nread_2_out = 0.84\nread_1_out = 0.9\n"
        self.assertEqual(measure.read_points(text, "read"), ([1e-11, 1e-10], [0.9, 0.84]))

    def test_missing_half_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_points("read_1_current = 1e-11\nread_1_out = 0.9\nread_2_current = 1e-10\n", "read")

    def test_nothing_printed_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_points("slope = 3\n", "read")

    def test_garbled_number_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_points("read_1_current = 1e-11\nread_1_out = nan\n", "read")

    def test_wave_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wave(Path(folder, "wave.dat"), *step_wave(0.1e-6, 0.5))
            times, volts = measure.read_wave(Path(folder, "wave.dat"))
        self.assertEqual(len(times), 4001)
        self.assertAlmostEqual(volts[-1], 0.4, places=6)

    def test_garbled_wave_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wave(CASES / "settle_wave_garbled.dat")


class Figures(unittest.TestCase):
    def test_once(self):
        self.assertEqual(measure.read_figure("a = 1\nphi3_fast_s = 2.5e-06\n", "phi3_fast_s"), 2.5e-6)

    def test_twice_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figure("t = 1\nt = 2\n", "t")
        with self.assertRaises(measure.MeasureError):
            measure.read_figure("t = failed\n", "t")


class Memory(unittest.TestCase):
    currents = [1e-11, 1e-10, 1e-9]
    reference = (currents, [0.65, 0.59, 0.53])

    def test_each_read_against_the_same_current(self):
        descending = (self.currents[::-1], [0.5312, 0.59, 0.6485])
        self.assertEqual([round(value, 6) for value in measure.order_memory(self.reference, [descending])], [1.2, 0.0, -1.5])

    def test_sign_follows_the_other_order(self):
        higher = (self.currents, [0.652, 0.59, 0.53])
        lower = (self.currents, [0.648, 0.59, 0.53])
        self.assertAlmostEqual(measure.order_memory(self.reference, [higher, lower])[0], 2.0, places=6)
        self.assertAlmostEqual(measure.order_memory(self.reference, [lower, higher])[0], -2.0, places=6)

    def test_orders_must_read_the_same_currents(self):
        with self.assertRaises(measure.MeasureError):
            measure.order_memory(self.reference, [([1e-11, 1e-10, 1e-8], [0.65, 0.59, 0.47])])
        with self.assertRaises(measure.MeasureError):
            measure.order_memory(self.reference, [(self.currents[:2], [0.65, 0.59])])
        with self.assertRaises(measure.MeasureError):
            measure.order_memory(([1e-11, 1e-11], [0.65, 0.65]), [([1e-11, 1e-11], [0.65, 0.65])])


class CommandLine(unittest.TestCase):
    def run_script(self, folder, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], env=environment, capture_output=True, text=True)

    def test_logfit_from_log(self):
        with tempfile.TemporaryDirectory() as folder:
            currents = [1e-11, 1e-10, 1e-9, 1e-8]
            lines = [f"read_{index}_current = {current:g}\nread_{index}_out = {volt:.6f}\n"
                     for index, (current, volt) in enumerate(zip(currents, log_line(62, currents)))]
            Path(folder, "run.log").write_text("".join(lines))
            done = self.run_script(folder, "logfit")
            self.assertEqual(done.returncode, 0, done.stderr)
            figures = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
            self.assertAlmostEqual(float(figures["slope_mv_dec"]), 62, places=2)

    def test_memory_from_log(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = ["order_0_1_current = 1e-11", "order_0_1_out = 0.65", "order_0_2_current = 3.16228e-10", "order_0_2_out = 0.56",
                     "order_1_1_current = 3.16228e-10", "order_1_1_out = 0.5612", "order_1_2_current = 1e-11", "order_1_2_out = 0.6491"]
            Path(folder, "run.log").write_text("\n".join(lines) + "\n")
            done = self.run_script(folder, "memory", "--reference", "order_0", "--orders", "order_1")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertEqual(done.stdout.split(), ["memory_mv", "=", "1.2000", "memory_mv", "=", "-0.9000"])
            Path(folder, "run.log").write_text("\n".join(lines[:-1] + ["order_1_2_out = nan"]) + "\n")
            done = self.run_script(folder, "memory", "--reference", "order_0", "--orders", "order_1")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("memory_mv", done.stdout)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(folder, "logfit")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("slope_mv_dec", done.stdout)

    def test_settle_from_wave(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wave(Path(folder, "wave.dat"), *step_wave(0.1e-6, 0.5))
            done = self.run_script(folder, "settle", "wave.dat", "--start", "1e-6", "--name", "fast_us")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(float(done.stdout.split(" = ")[1]), 0.1 * math.log(250), delta=0.01)

    def test_settle_start_from_log(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wave(Path(folder, "wave.dat"), *step_wave(0.1e-6, 0.5, start=2e-6))
            Path(folder, "run.log").write_text("phi3_fast_s = 2e-06\n")
            done = self.run_script(folder, "settle", "wave.dat", "--start", "phi3_fast_s", "--name", "fast_us")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(float(done.stdout.split(" = ")[1]), 0.1 * math.log(250), delta=0.01)

    def test_settle_start_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wave(Path(folder, "wave.dat"), *step_wave(0.1e-6, 0.5))
            Path(folder, "run.log").write_text("phi3_slow_s = 1e-06\n")
            done = self.run_script(folder, "settle", "wave.dat", "--start", "phi3_fast_s", "--name", "fast_us")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("fast_us", done.stdout)

    def test_sampled_from_waves(self):
        (times, held), (reference_times, reference) = sampled_waves(0.5e-6, 0.4)
        with tempfile.TemporaryDirectory() as folder:
            write_wave(Path(folder, "closed.dat"), times, held)
            write_wave(Path(folder, "reference.dat"), reference_times, reference)
            Path(folder, "run.log").write_text("sample_on_s = 1e-06\n")
            done = self.run_script(folder, "sampled", "closed.dat", "--reference", "reference.dat", "--start", "sample_on_s", "--name", "sample_us")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.split()[:2], ["sample_us", "="])
        self.assertAlmostEqual(float(done.stdout.split()[2]), 0.5 * math.log(400), delta=0.01)

    def test_sampled_fails_without_a_good_reference(self):
        (times, held), (reference_times, reference) = sampled_waves(0.5e-6, 0.4)
        with tempfile.TemporaryDirectory() as folder:
            write_wave(Path(folder, "closed.dat"), times, held)
            done = self.run_script(folder, "sampled", "closed.dat", "--reference", "reference.dat", "--start", "1e-6", "--name", "sample_us")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("sample_us", done.stdout)
            shutil.copy(CASES / "settle_wave_garbled.dat", Path(folder, "reference.dat"))
            done = self.run_script(folder, "sampled", "closed.dat", "--reference", "reference.dat", "--start", "1e-6", "--name", "sample_us")
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn("sample_us", done.stdout)

    def test_sampled_fails_when_the_error_stays(self):
        (times, held), (reference_times, reference) = sampled_waves(0.5e-6, 0.4)
        with tempfile.TemporaryDirectory() as folder:
            write_wave(Path(folder, "closed.dat"), times, [volt - 0.2 for volt in held])
            write_wave(Path(folder, "reference.dat"), reference_times, reference)
            done = self.run_script(folder, "sampled", "closed.dat", "--reference", "reference.dat", "--start", "1e-6", "--name", "sample_us")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("sample_us", done.stdout)

    def test_no_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, str(SCRIPT), "logfit"], env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
