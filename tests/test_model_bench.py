import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402

DECK = """bench: a deck for the tests
.include ../spice/photodiode.spice
.include row_timing.spice
.include /abs/cells.spice
.param vdd=1.8 vcm=0.9 iref=100n fast=1
.param pd_step=0.08
"""


class Localize(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.benches = Path(self.folder.name) / "benches"
        self.benches.mkdir()
        (self.benches / "deck.sp").write_text(DECK)

    def tearDown(self):
        self.folder.cleanup()

    def test_copy(self):
        text = model_bench.localize("deck.sp", ["/run/header.spice", "/run/cells.spice"], {"fast": 0, "vdd": 1.62},
                                    benches=self.benches)
        lines = text.splitlines()
        self.assertEqual(lines[0], "bench: a deck for the tests")
        self.assertEqual(lines[1:3], [".include /run/header.spice", ".include /run/cells.spice"])
        self.assertIn(f".include {(self.benches.parent / 'spice' / 'photodiode.spice').resolve()}", lines)
        self.assertIn(f".include {(self.benches / 'row_timing.spice').resolve()}", lines)
        self.assertIn(".include /abs/cells.spice", lines)
        self.assertIn(".param vdd=1.62 vcm=0.9 iref=100n fast=0", lines)
        self.assertIn(".param pd_step=0.08", lines)

    def test_parameter_not_in_the_deck(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.localize("deck.sp", [], {"temp": 27}, benches=self.benches)

    def test_empty_or_missing_deck(self):
        (self.benches / "empty.sp").write_text("")
        with self.assertRaises(model_bench.BenchError):
            model_bench.localize("empty.sp", [], {}, benches=self.benches)
        with self.assertRaises(OSError):
            model_bench.localize("missing.sp", [], {}, benches=self.benches)


class Parsing(unittest.TestCase):
    def test_printed_nodes_in_order(self):
        text = "v(pdr1) = 9.32e-05\nv(pd1) = 1.68e-01\nv(pd2) = 2.05e-01\n"
        self.assertEqual(model_bench.printed_nodes(text, ["pdr1", "pd1", "pd2"]), [9.32e-05, 0.168, 0.205])

    def test_printed_nodes_missing_swapped_or_garbled(self):
        text = "v(pd2) = 2.05e-01\nv(pd1) = 1.68e-01\n"
        with self.assertRaises(model_bench.BenchError):
            model_bench.printed_nodes(text, ["pd1", "pd2"])
        with self.assertRaises(model_bench.BenchError):
            model_bench.printed_nodes("v(pd1) = 1.68e-01\n", ["pd1", "pd2"])
        with self.assertRaises(model_bench.BenchError):
            model_bench.printed_nodes("v(pd1) = nan\n", ["pd1"])

    def test_transfer_currents(self):
        model_bench.check_currents(list(model_bench.TRANSFER_CURRENTS), "test")
        with self.assertRaises(model_bench.BenchError):
            model_bench.check_currents(model_bench.TRANSFER_CURRENTS[:6], "test")
        with self.assertRaises(model_bench.BenchError):
            model_bench.check_currents(model_bench.TRANSFER_CURRENTS[::-1], "test")

    def test_waveform(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "wave.dat"
            path.write_text("".join(f" {index * 1e-8:.6e}  {0.9 - index * 1e-3:.6e}\n" for index in range(20)))
            times, volts = model_bench.wave_columns(path)
            self.assertAlmostEqual(volts[-1], 0.881, places=9)
            path.write_text(" 0 0.9\n 1e-8 nan\n" * 10)
            with self.assertRaises(model_bench.BenchError):
                model_bench.wave_columns(path)
            with self.assertRaises(model_bench.BenchError):
                model_bench.wave_columns(Path(folder) / "missing.dat")


class CheckoutPath(unittest.TestCase):
    def test_inside_and_outside_the_project(self):
        self.assertEqual(model_bench.checkout_path(model_bench.ROOT / "build" / "signoff" / "model" / "tt"),
                         "build/signoff/model/tt")
        self.assertEqual(model_bench.checkout_path("/nonexistent/run"), "/nonexistent/run")


class Environment(unittest.TestCase):
    def test_outside_signoff(self):
        with mock.patch.dict(os.environ, {}, clear=True):
            with self.assertRaises(model_bench.BenchError):
                model_bench.environment()

    def test_garbled_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* header\n")
            values = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
                      "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VCM": "0.9",
                      "SIGNOFF_IREF": "1e-07"}
            with mock.patch.dict(os.environ, values, clear=True):
                self.assertEqual(model_bench.environment()["vdd"], 1.8)
            with mock.patch.dict(os.environ, dict(values, SIGNOFF_TEMP="warm"), clear=True):
                with self.assertRaises(model_bench.BenchError):
                    model_bench.environment()
            with mock.patch.dict(os.environ, dict(values, SIGNOFF_NETLIST=str(Path(folder) / "none.spice")), clear=True):
                with self.assertRaises(model_bench.BenchError):
                    model_bench.environment()


if __name__ == "__main__":
    unittest.main()
