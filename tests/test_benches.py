"""Benches against test circuits with known figures."""

import cmath
import math
import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = {
    "quiescent": ["iq_ua", "ignd_ua", "ripple_mv"],
    "loop": ["pm_deg", "crossover_khz", "crossings"],
    "loadstep": ["undershoot_mv", "step_overshoot_mv", "settle_pct", "release_mv", "release_settle_pct",
                 "release_settle_us", "vo2_slew_vus"],
    "dcreg": ["loadreg_mv", "error_pct", "ion_ua"],
    "psr": ["psr_db"],
    "accuracy": ["error_pct"],
    "startup": ["settle_pct", "overshoot_pct"],
    "restart": ["settle_pct", "overshoot_pct"],
    "ion": ["ion_ua", "settle_pct"],
}
BENCHES = list(FIGURES)
FIGURE = re.compile(r"^(\w+) *= *(\S+)$")


def simulate(case, benches, accepted=False):
    """Run the benches on a test circuit at tt, and return {bench: {figure: value}}.

    A bench that stopped before its deck ran has no log and no figure. With
    accepted, every bench must also have passed signoff's own reading of its run."""
    if not shutil.which("signoff"):
        raise RuntimeError("signoff is not on PATH")
    config = f"tests/cases/{case}.toml"
    print(f"  simulating {case}: {' '.join(benches)}", flush=True)
    done = subprocess.run(["signoff", "sim", config, *benches, "--corner", "tt"], cwd=ROOT,
                          capture_output=True, text=True, timeout=1800)
    if done.returncode not in (0, 1):
        raise RuntimeError(f"signoff sim {config} ended with {done.returncode}: {done.stderr[-2000:]}")
    folder = ROOT / "build" / "signoff" / f"{case}.sim.{'+'.join(benches)}" / "spec"
    figures = {}
    for bench in benches:
        logs = list((folder / bench).glob("*/run.log"))
        if len(logs) > 1:
            raise RuntimeError(f"{case}: expected one run of {bench}, found {len(logs)} in {folder}")
        if not logs and f"{bench} tt:" not in done.stdout:
            raise RuntimeError(f"{case}: signoff reported nothing for {bench}: {done.stdout[-2000:]}")
        if accepted:
            summary = re.search(rf"^{bench} tt: (.*)$", done.stdout, re.M)
            if not summary or re.search(r"ngspice|measure|no line|exactly", summary[1]):
                raise RuntimeError(f"{case}: signoff did not accept the run of {bench}: {summary and summary[1]}")
        figures[bench] = {}
        for line in logs[0].read_text(errors="replace").splitlines() if logs else []:
            match = FIGURE.match(line.strip())
            if match and match[1] in FIGURES[bench]:
                figures[bench][match[1]] = float(match[2])
    return figures


def two_pole_margin():
    """Phase margin of the loop in tests/cases/twopole.spice, from its transfer function."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        first = 1 / (1 / 100e3 + s * 100e-12)
        bottom = 1 / (1 / 10e3 + s * 1e-12)
        second = 1 / (1 / 10e3 + s * 10e-12 + 1 / (10e3 + bottom))
        return 1e-3 * first * 1e-3 * second * bottom / (10e3 + bottom)

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low)))


def turned_loop_margin():
    """Smallest margin over the 0 dB crossings of the loop in tests/cases/turn.spice, and its last crossing.

    The loop gain is evaluated on a fine grid; each crossing's phase is the
    principal value, and its margin its distance from -180 degrees."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        first = 1e-3 * 200e3 / (1 + s * 200e3 * 795.8e-12)
        lead = (1 + s * 100e3 * 28.94e-12) / (1 + s * 100e3 * 2827.4 / 102827.4 * 28.94e-12)
        inductance, capacitance, resistance = 281.45e-6, 1e-9, 757.9
        band = s * resistance * capacitance / (1 + s * resistance * capacitance + s * s * inductance * capacitance)
        notch = 1 - 1.25 * band
        poles = 1 / (1 + s * 1e3 * 79.58e-12) ** 2
        divider = 0.5 / (1 + s * 5e3 * 1e-12)
        return first * lead * notch * poles * divider

    margins, crossover = [], None
    steps = 200000
    previous = abs(gain(10.0)) > 1
    for step in range(1, steps + 1):
        frequency = 10.0 * 1e7 ** (step / steps)
        value = gain(frequency)
        if (abs(value) > 1) != previous:
            previous = abs(value) > 1
            margins.append(180 - abs(math.degrees(cmath.phase(value))))
            crossover = frequency
    return min(margins), crossover, len(margins)


class KnownFigures(unittest.TestCase):
    """Each bench prints the figure that a circuit with a known answer must give."""

    def test_ideal_regulator(self):
        figures = simulate("ideal", ["quiescent", "loadstep", "dcreg", "psr", "accuracy", "startup"], accepted=True)
        # 1 uA of bias plus 1.21 V over the 3 Mohm divider
        self.assertAlmostEqual(figures["quiescent"]["iq_ua"], 1.0 + 1.21 / 3.0, delta=0.02)
        self.assertAlmostEqual(figures["quiescent"]["ignd_ua"], 1.0 + 1.19 / 3.0, delta=0.02)
        # 0.1 mV of sine is 0.2 mV from peak to peak
        self.assertAlmostEqual(figures["quiescent"]["ripple_mv"], 0.2, delta=0.02)
        # 2 ohm at 10 mA, plus the 0.1 mV ripple, down on the step and back up
        # above the 10 mA level before it
        self.assertAlmostEqual(figures["loadstep"]["undershoot_mv"], 20.1, delta=0.3)
        self.assertAlmostEqual(figures["loadstep"]["step_overshoot_mv"], 20.1, delta=0.3)
        self.assertLess(figures["loadstep"]["settle_pct"], 0.05)
        self.assertLess(abs(figures["loadstep"]["release_mv"]), 0.5)
        self.assertLess(figures["loadstep"]["release_settle_pct"], 0.05)
        self.assertAlmostEqual(figures["dcreg"]["loadreg_mv"], 20.05, delta=0.1)
        # the worst error is at light load here, +10.2 mV
        self.assertAlmostEqual(figures["dcreg"]["error_pct"], 0.85, delta=0.01)
        # the main pass stand-in carries a fixed 100 uA of the 2 mA plateau
        self.assertAlmostEqual(figures["dcreg"]["ion_ua"], 1900, delta=5)
        # 0.01 of vin, divided by 2 ohm into the 120 ohm load
        self.assertAlmostEqual(figures["psr"]["psr_db"], 40 + 20 * math.log10(122 / 120), delta=0.02)
        # signed: the output sits above 1.2 V
        self.assertAlmostEqual(figures["accuracy"]["error_pct"], 0.833, delta=0.01)
        self.assertLess(figures["startup"]["settle_pct"], 0.05)
        self.assertLess(figures["startup"]["overshoot_pct"], 0.05)

    def test_low_regulator(self):
        figures = simulate("low", ["dcreg", "accuracy"], accepted=True)
        # the worst error is at full load here, -11 mV
        self.assertAlmostEqual(figures["dcreg"]["error_pct"], 0.917, delta=0.01)
        self.assertAlmostEqual(figures["dcreg"]["loadreg_mv"], 10.05, delta=0.1)
        self.assertAlmostEqual(figures["accuracy"]["error_pct"], -0.092, delta=0.01)

    def test_overshoot_and_dip(self):
        bump = simulate("bump", ["startup"], accepted=True)["startup"]
        dip = simulate("dip", ["startup"], accepted=True)["startup"]
        share = 0.09 / 1.21 * 100
        self.assertAlmostEqual(bump["overshoot_pct"], share, delta=0.05)
        self.assertAlmostEqual(bump["settle_pct"], share, delta=0.05)
        self.assertLess(dip["overshoot_pct"], 0.05)
        self.assertAlmostEqual(dip["settle_pct"], share, delta=0.05)

    def test_second_power_up(self):
        first = simulate("bump", ["restart"], accepted=True)["restart"]
        second = simulate("rebump", ["restart"], accepted=True)["restart"]
        # the bump of the first power-up is not judged
        self.assertLess(first["overshoot_pct"], 0.05)
        self.assertLess(first["settle_pct"], 0.05)
        # 90 mV before the settling window opens, 30 mV inside it
        self.assertAlmostEqual(second["overshoot_pct"], 0.09 / 1.21 * 100, delta=0.05)
        self.assertAlmostEqual(second["settle_pct"], 0.03 / 1.21 * 100, delta=0.05)

    def test_threshold_split(self):
        figures = simulate("split", ["ion"], accepted=True)["ion"]
        # The main pass stand-in carries 1.5 mA of the 600 ohm load, so only the
        # rest crosses the 2 ohm: vout = (1.21 + 2 * 1.5 mA) / (1 + 2 / 600)
        vout = (1.21 + 2 * 1.5e-3) / (1 + 2 / 600)
        self.assertAlmostEqual(figures["ion_ua"], vout / 600 * 1e6 - 1500, delta=1.0)

    def test_threshold_tail(self):
        figures = simulate("share_tail", ["ion"], accepted=True)["ion"]
        # The main pass stand-in settles to 1.5 mA with 20 us, so at 60 to 90 us
        # the share is still about 20 uA high; the Aitken limit of the three
        # windows of an exponential is its final value, as in test_threshold_split.
        vout = (1.21 + 2 * 1.5e-3) / (1 + 2 / 600)
        self.assertAlmostEqual(figures["ion_ua"], vout / 600 * 1e6 - 1500, delta=1.0)
        self.assertLess(figures["settle_pct"], 0.05)

    def test_threshold_swing(self):
        figures = simulate("share_swing", ["ion"])["ion"]
        # A share that rises and falls is no settling tail: no ion_ua, but the
        # plateau is in regulation, so its settling is still printed.
        self.assertNotIn("ion_ua", figures)
        self.assertLess(figures["settle_pct"], 0.1)
        log = next((ROOT / "build" / "signoff" / "share_swing.sim.ion" / "spec" / "ion").glob("*/run.log"))
        self.assertIn("not a settling tail", log.read_text(errors="replace"))

    def test_release_tail(self):
        figures = simulate("tail", ["loadstep"], accepted=True)["loadstep"]
        # 50 mV decaying with 5 us from the end of the release edge at 121 us:
        # 8.3 mV and the 0.1 mV ripple are left at 130 us, and the output is
        # back within 12 mV 8.1 us after the edge began
        self.assertAlmostEqual(figures["release_mv"], 50.1, delta=0.3)
        self.assertAlmostEqual(figures["release_settle_pct"], (50 * math.exp(-1.8) + 0.1) / 1.21 / 10, delta=0.01)
        self.assertAlmostEqual(figures["release_settle_us"], 1 + 5 * math.log(50 / 12), delta=0.15)

    def test_two_pole_loop(self):
        figures = simulate("twopole", ["loop"], accepted=True)["loop"]
        self.assertAlmostEqual(figures["pm_deg"], two_pole_margin(), delta=0.3)

    def test_turned_loop(self):
        figures = simulate("turn", ["loop"], accepted=True)["loop"]
        margin, crossover, crossings = turned_loop_margin()
        self.assertEqual(crossings, 3)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=1.0)
        self.assertAlmostEqual(figures["crossover_khz"], crossover / 1e3, delta=crossover / 1e3 * 0.01)


class BrokenRegulators(unittest.TestCase):
    """A dead, railed, ringing or incomplete regulator gives no figure."""

    def assert_silent(self, case, benches):
        figures = simulate(case, benches)
        for bench in benches:
            with self.subTest(case=case, bench=bench):
                self.assertEqual(figures[bench], {})

    def test_dead(self):
        self.assert_silent("dead", BENCHES)

    def test_railed(self):
        self.assert_silent("railed", BENCHES)

    def test_ringing(self):
        self.assert_silent("ringing", BENCHES)

    def test_missing_divider(self):
        self.assert_silent("missing", ["loadstep", "dcreg"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
