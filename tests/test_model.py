"""Model equations and block-run readers against known answers."""

import math
import struct
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import blocks, ldo_model, spice

ROOT = Path(__file__).resolve().parent.parent


def raw_file(folder, names, rows, flags="real", cut=0):
    """Write a small ngspice binary raw file."""
    lines = ["Title: test", "Plotname: test", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path = Path(folder) / "test.raw"
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


class Equations(unittest.TestCase):

    def test_thermal_density(self):
        print("  thermal noise of 1 kohm at 27 C")
        self.assertAlmostEqual(ldo_model.thermal_density(1e3, 27), 4.0712e-9, delta=0.0005e-9)
        with self.assertRaises(ValueError):
            ldo_model.thermal_density(-1, 27)

    def test_noise_sources_add_in_power(self):
        print("  3 and 4 nV/rtHz through a gain of 2")
        total = ldo_model.output_noise(2.0, {"a": np.array([3e-9]), "b": np.array([4e-9])})
        self.assertAlmostEqual(float(total[0]), 10e-9, delta=1e-15)
        parts = ldo_model.output_parts(-2.0, {"a": np.array([3e-9])})
        self.assertAlmostEqual(float(parts["a"][0]), 6e-9, delta=1e-15)

    def test_divider_ratio_order(self):
        print("  divider ratio with unequal halves, both orders")
        self.assertAlmostEqual(ldo_model.divider_ratio(2.0, 1.0), 1 / 3)
        self.assertAlmostEqual(ldo_model.divider_ratio(1.0, 2.0), 2 / 3)

    def test_ratio_sigma(self):
        print("  ratio spread of a 2:1 divider with 1 % halves")
        self.assertAlmostEqual(ldo_model.ratio_sigma(0.5, 0.01, 0.01), 0.25 * math.sqrt(2) * 0.01)
        self.assertAlmostEqual(ldo_model.ratio_sigma(0.5, 0.01, 0.02), ldo_model.ratio_sigma(0.5, 0.02, 0.01))
        self.assertAlmostEqual(ldo_model.ratio_sigma(1 / 3, 0.03, 0.0), 2 / 9 * 0.03)

    def test_output_error(self):
        print("  output error from offset and ratio, both signs")
        mean, sigma, worst = ldo_model.output_error(0.6, 6e-3, 0, 0.5, 0)
        self.assertAlmostEqual(mean, 1.0)
        self.assertAlmostEqual(worst, 1.0)
        mean, sigma, worst = ldo_model.output_error(0.6, -6e-3, 0, 0.5, 0)
        self.assertAlmostEqual(mean, -1.0)
        self.assertAlmostEqual(worst, 1.0)
        mean, sigma, worst = ldo_model.output_error(0.6, 0, 3e-3, 0.5, 0)
        self.assertAlmostEqual(sigma, 0.5)
        self.assertAlmostEqual(worst, 1.5)
        mean, sigma, worst = ldo_model.output_error(0.6, 0, 0, 0.5, 0.005)
        self.assertAlmostEqual(sigma, 1.0)
        mean, sigma, worst = ldo_model.output_error(0.6, 0, 0, 7 / 16, 0)
        self.assertAlmostEqual(mean, 100 * (0.6 * 16 / 7 / 1.2 - 1))

    def test_regulation_sign(self):
        print("  regulation from two offsets, both orders")
        self.assertAlmostEqual(ldo_model.regulation(1e-3, 2e-3, 0.5), 2e-3)
        self.assertAlmostEqual(ldo_model.regulation(2e-3, 1e-3, 0.5), -2e-3)

    def test_loop_gains(self):
        print("  forward gain from a fixture's closed-loop gain")
        forward = 1000 * np.exp(-0.5j)
        closed = ldo_model.closed_loop_gain(forward, 0.5)
        self.assertAlmostEqual(abs(closed), abs(forward / (1 + 0.5 * forward)))
        self.assertAlmostEqual(complex(ldo_model.forward_gain(closed, 0.5)), complex(forward))
        self.assertAlmostEqual(abs(ldo_model.closed_loop_gain(1e9, 0.5)), 2.0, places=6)

    def test_delta_db(self):
        print("  model error in dB, both orders")
        self.assertAlmostEqual(ldo_model.delta_db(2.0, 1.0), 6.0206, places=3)
        self.assertAlmostEqual(ldo_model.delta_db(1.0, 2.0), 6.0206, places=3)
        with self.assertRaises(ValueError):
            ldo_model.delta_db(0.0, 1.0)

    def test_at_frequency(self):
        print("  reading a sweep at 10 kHz")
        self.assertAlmostEqual(ldo_model.at_frequency([1e3, 1e5], [1.0, 3.0], 1e4), 2.0)
        with self.assertRaises(ValueError):
            ldo_model.at_frequency([1e3, 1e5], [1.0, 3.0], 1e6)

    def test_statistics(self):
        print("  mean and spread")
        self.assertEqual(ldo_model.statistics([1, 2, 3]), (2.0, 1.0))
        with self.assertRaises(ValueError):
            ldo_model.statistics([1.0])


class Readers(unittest.TestCase):

    def test_raw_file(self):
        print("  a small raw file read back")
        with tempfile.TemporaryDirectory() as folder:
            path = raw_file(folder, ["frequency", "v(out)"], [(1.0, 2.0), (10.0, 4.0)])
            vectors = spice.read_raw(path)
            self.assertEqual(list(vectors["out"]), [2.0, 4.0])

    def test_garbled_raw_file(self):
        print("  a raw file cut short, one without counts, and none at all")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spice.SimulationError):
                spice.read_raw(raw_file(folder, ["frequency", "v(out)"], [(1.0, 2.0), (10.0, 4.0)], cut=8))
            path = Path(folder) / "bare.raw"
            path.write_bytes(b"Title: test\nVariables:\nBinary:\n")
            with self.assertRaises(spice.SimulationError):
                spice.read_raw(path)
            with self.assertRaises(spice.SimulationError):
                spice.read_raw(Path(folder) / "none.raw")

    def test_missing_figure(self):
        print("  a run that printed too little")
        with self.assertRaises(spice.SimulationError):
            spice.figures({"ratio": 0.5}, ["ratio", "top_ohm"], "divider")

    def test_header(self):
        print("  noise and mismatch headers")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(".lib /kit/cornerMOShv.lib mos_tt\n.lib /kit/cornerDIO.lib dio_tt\n"
                            ".option seed=1 method=gear klu\n.temp 27\n")
            text = spice.header(path, solver=False, seed=7)
            self.assertIn("mos_tt_mismatch", text)
            self.assertNotIn("dio_tt_mismatch", text)
            self.assertIn("seed=7", text)
            self.assertNotIn("klu", text)
            self.assertIn("klu", spice.header(path))
            path.write_text(".temp 27\n")
            with self.assertRaises(spice.SimulationError):
                spice.header(path)

    def test_missing_block_run_input(self):
        print("  a corner without its netlist")
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text(".lib x mos_tt\n")
            environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": f"{folder}/none",
                           "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.6"}
            with self.assertRaises(spice.SimulationError):
                blocks.Corner(environment)
            del environment["SIGNOFF_VREF"]
            with self.assertRaises(spice.SimulationError):
                blocks.Corner(environment)

    def test_noise_groups(self):
        print("  noise sources sorted into blocks")
        found = blocks.core_blocks(ROOT / "tests" / "cases" / "core_nets.spice")
        self.assertEqual(found, {"x1": "stage1", "x2": "stage1", "x3": "ffota", "x4": "sub pass"})
        self.assertEqual(blocks.group_of("n.xcore.x1.nsg13_hv_nmos", found), "stage1")
        self.assertEqual(blocks.group_of("n.xcore.x3.nsg13_hv_pmos", found), "ffota")
        self.assertEqual(blocks.group_of("n.xcore.xstage1.xin1.nsg13_hv_pmos", {}), "stage1")
        self.assertEqual(blocks.group_of("n.xbias.xm1.nsg13_hv_nmos", found), "bias")
        self.assertEqual(blocks.group_of("r.xcore.x9.r1", found), "core, other")
        self.assertEqual(blocks.device_of("onoise_n.xcore.x1.nsg13_hv_nmos"), "n.xcore.x1.nsg13_hv_nmos")
        self.assertIsNone(blocks.device_of("onoise_n.xcore.x1.nsg13_hv_nmos_flicker"))
        self.assertIsNone(blocks.device_of("onoise_spectrum"))


if __name__ == "__main__":
    unittest.main()
