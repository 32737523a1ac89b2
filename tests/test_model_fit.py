import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_fit  # noqa: E402


def diode_points(n, is0, xti, eg, temps):
    currents = [1e-11 * 10 ** (index / 2) for index in range(7)]
    points = [(current, temp, model_fit.open_circuit(current, n, is0, xti, eg, temp)) for temp in temps for current in currents]
    return [list(column) for column in zip(*points)]


def settle_wave(start, step, slew, tau, stop=2e-6, points=4001, level=0.9):
    """Slew at a fixed rate, then first order, toward level + step."""
    times = np.linspace(0, stop, points)
    knee = slew * tau
    slewing = (abs(step) - knee) / slew
    sign = math.copysign(1, step)
    volts = []
    for time in times:
        elapsed = time - start
        if elapsed <= 0:
            volts.append(level)
        elif elapsed < slewing:
            volts.append(level + sign * slew * elapsed)
        else:
            volts.append(level + step - sign * knee * math.exp(-(elapsed - slewing) / tau))
    return times, np.array(volts)


class Diode(unittest.TestCase):
    def test_known_diode_over_temperature(self):
        currents, temps, volts = diode_points(1.0, 1e-15, 3.0, 1.11, [0, 27, 50, 70])
        n, is0, xti, eg = model_fit.fit_diode(currents, temps, volts)
        self.assertAlmostEqual(n, 1.0, places=6)
        self.assertAlmostEqual(is0 / 1e-15, 1.0, places=4)
        self.assertAlmostEqual(xti, 3.0, places=3)
        self.assertAlmostEqual(eg, 1.11, places=4)

    def test_ideality_factor(self):
        currents, temps, volts = diode_points(1.3, 2e-14, 3.0, 1.11, [0, 27, 50, 70])
        n, is0, _, _ = model_fit.fit_diode(currents, temps, volts)
        self.assertAlmostEqual(n, 1.3, places=6)
        self.assertAlmostEqual(is0 / 2e-14, 1.0, places=4)

    def test_one_temperature(self):
        currents, temps, volts = diode_points(1.0, 1e-15, 3.0, 1.11, [70])
        n, is0, xti, eg = model_fit.fit_diode(currents, temps, volts)
        self.assertAlmostEqual(n, 1.0, places=6)
        self.assertAlmostEqual(model_fit.saturation_current(1e-15, 3.0, 1.11, 70) / is0, 1.0, places=4)
        self.assertIsNone(xti)
        self.assertIsNone(eg)

    def test_open_circuit_at_27_c(self):
        # 25.865 mV times ln(1 + 1e4)
        self.assertAlmostEqual(model_fit.open_circuit(1e-11, 1.0, 1e-15, 3.0, 1.11, 27), 0.23823, places=5)
        self.assertAlmostEqual(model_fit.open_circuit(1e-11, 2.0, 1e-15, 3.0, 1.11, 27), 0.47645, places=5)

    def test_bad_points(self):
        currents, temps, volts = diode_points(1.0, 1e-15, 3.0, 1.11, [27])
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_diode(currents[:2], temps[:2], volts[:2])
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_diode(currents, temps, volts[:-1])
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_diode(currents, temps, volts[:-1] + [float("nan")])
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_diode([-current for current in currents], temps, volts)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_diode(currents, temps, volts[::-1])


class Polynomials(unittest.TestCase):
    def test_follower(self):
        pd = np.linspace(0, 0.7, 141)
        col = 0.64 + 0.96 * pd - 0.01 * pd ** 2
        offset, gain, curve, residual = model_fit.fit_follower(pd, col, 0.6)
        self.assertAlmostEqual(offset, 0.64, places=9)
        self.assertAlmostEqual(gain, 0.96, places=9)
        self.assertAlmostEqual(curve, -0.01, places=8)
        self.assertLess(residual, 1e-9)

    def test_clamped_follower_keeps_its_figures(self):
        # a clamped col is a circuit fault for the figures to show, not a failed fit
        pd = np.linspace(0, 0.7, 141)
        _, gain, _, _ = model_fit.fit_follower(pd, np.minimum(0.55 + 0.96 * pd, 0.65), 0.6)
        self.assertLess(gain, 0.5)

    def test_follower_outside_its_range(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_follower(np.linspace(0.7, 1.0, 20), np.linspace(1.3, 1.6, 20), 0.6)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_follower(np.linspace(0, 0.6, 20), np.linspace(0.6, 1.2, 19), 0.6)

    def test_readout(self):
        signals = np.linspace(0, 0.58, 8)
        outs = 0.9012 - 1.119 * signals - 0.004 * signals ** 2
        level, gain, curve, residual = model_fit.fit_readout(signals, outs)
        self.assertAlmostEqual(level, 0.9012, places=9)
        self.assertAlmostEqual(gain, 1.119, places=9)
        self.assertAlmostEqual(curve, 0.004, places=8)
        self.assertLess(residual, 1e-9)

    def test_rising_readout_has_a_negative_gain(self):
        signals = np.linspace(0, 0.58, 8)
        _, gain, _, _ = model_fit.fit_readout(signals, 0.3 + 1.119 * signals)
        self.assertAlmostEqual(gain, -1.119, places=9)

    def test_too_few_points(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_polynomial([0, 1, 2], [0, 1, 4], 2)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_polynomial([1, 1, 1, 1], [0, 1, 4, 9], 2)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_polynomial([0, 1, 2, "x"], [0, 1, 4, 9], 2)


class PixelFigures(unittest.TestCase):
    def test_reset_resistance(self):
        self.assertAlmostEqual(model_fit.reset_resistance(1e-8, 9.3e-4), 93e3, places=6)
        for volt in (0.0, -1e-3, float("nan")):
            with self.assertRaises(model_fit.FitError):
                model_fit.reset_resistance(1e-8, volt)

    def test_capacitance(self):
        self.assertAlmostEqual(model_fit.pd_capacitance(1e-8, 0.05, 4e-7) * 1e15, 80.0, places=9)
        with self.assertRaises(model_fit.FitError):
            model_fit.pd_capacitance(1e-8, -0.05, 4e-7)
        with self.assertRaises(model_fit.FitError):
            model_fit.pd_capacitance(1e-8, 0.05, 0)

    def test_kick_decays_through_the_diode(self):
        # 10 pA on 80 fF at n kT/q: a time constant near 207 us, so 15 us leaves 93% of a small kick
        vt = model_fit.thermal_voltage(27)
        tau = vt * 80e-15 / 1e-11
        self.assertAlmostEqual(tau * 1e6, 206.9, places=0)
        amplitude = model_fit.kick_amplitude(2e-5, 1e-11, 15e-6, 1.0, 27, 0.0, 80e-15)
        self.assertAlmostEqual(amplitude / (2e-5 * math.exp(15e-6 / tau)), 1.0, places=3)
        brighter = model_fit.kick_amplitude(2e-5, 1e-9, 1.5e-6, 1.0, 27, 0.0, 80e-15)
        self.assertAlmostEqual(brighter / (2e-5 * math.exp(1.5e-6 / (tau / 100))), 1.0, places=3)

    def test_large_kick_drains_faster_than_its_linear_decay(self):
        vt = model_fit.thermal_voltage(27)
        amplitude = model_fit.kick_amplitude(5e-3, 1e-9, 1.5e-6, 1.0, 27, 0.0, 80e-15)
        linear = 5e-3 * math.exp(1.5e-6 / (vt * 80e-15 / 1e-9))
        self.assertGreater(amplitude, linear)
        self.assertLess(amplitude, 1.5 * linear)

    def test_kick_beyond_the_diode_law(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.kick_amplitude(0.05, 1e-8, 1.5e-6, 1.0, 27, 0.0, 80e-15)


class Settling(unittest.TestCase):
    def test_falling_step(self):
        times, volts = settle_wave(0.5e-6, -0.64, 1.7e6, 100e-9)
        slew, tau = model_fit.fit_settling(times, volts, 0.5e-6, 1.6e-6)
        self.assertAlmostEqual(slew / 1.7e6, 1.0, delta=0.01)
        self.assertAlmostEqual(tau / 100e-9, 1.0, delta=0.02)

    def test_rising_step(self):
        times, volts = settle_wave(0.5e-6, 0.6, 0.28e6, 0.7e-6, stop=12e-6)
        slew, tau = model_fit.fit_settling(times, volts, 0.5e-6, 11e-6)
        self.assertAlmostEqual(slew / 0.28e6, 1.0, delta=0.01)
        self.assertAlmostEqual(tau / 0.7e-6, 1.0, delta=0.02)

    def test_flat_or_garbled_wave(self):
        times = np.linspace(0, 2e-6, 401)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_settling(times, np.full(401, 0.9), 0.5e-6, 1.6e-6)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_settling(times[::-1], np.linspace(0.9, 0.3, 401), 0.5e-6, 1.6e-6)
        volts = np.linspace(0.9, 0.3, 401)
        volts[200] = float("nan")
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_settling(times, volts, 0.5e-6, 1.6e-6)


class Comparison(unittest.TestCase):
    def test_largest_error_both_orders(self):
        model = {("fast", 0): 0.640, ("fast", 1): 0.610, ("slow", 0): 0.645}
        transistor = {("fast", 0): 0.642, ("fast", 1): 0.6135, ("slow", 0): 0.644}
        error, worst = model_fit.largest_error(model, transistor)
        self.assertAlmostEqual(error, 0.0035, places=12)
        self.assertEqual(worst, ("fast", 1))
        error, worst = model_fit.largest_error(transistor, model)
        self.assertAlmostEqual(error, 0.0035, places=12)
        self.assertEqual(worst, ("fast", 1))
        transistor[("slow", 0)] = 0.650
        self.assertEqual(model_fit.largest_error(model, transistor)[1], ("slow", 0))

    def test_mismatched_or_missing_points(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.largest_error({("fast", 0): 0.64}, {("slow", 0): 0.64})
        with self.assertRaises(model_fit.FitError):
            model_fit.largest_error({}, {})
        with self.assertRaises(model_fit.FitError):
            model_fit.largest_error({("fast", 0): float("nan")}, {("fast", 0): 0.64})


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_fit.write_params(path, {"vcm": 0.9, "pd_cap": 8.15e-14}, "generated for a test")
            self.assertTrue(path.read_text().startswith("# generated for a test\n"))
            self.assertEqual(model_fit.read_params(path), {"vcm": 0.9, "pd_cap": 8.15e-14})

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            for text in ("vcm\n", "vcm 0.9 1\n", "vcm zero\n", "vcm 0.9\nvcm 0.8\n"):
                path.write_text(text)
                with self.assertRaises(model_fit.FitError):
                    model_fit.read_params(path)
            with self.assertRaises(model_fit.FitError):
                model_fit.write_params(path, {"vcm": float("inf")}, "not finite")
            with self.assertRaises(OSError):
                model_fit.read_params(Path(folder) / "missing.txt")


if __name__ == "__main__":
    unittest.main()
