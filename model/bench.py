"""LDO model bench"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, ldo_model, spice  # noqa: E402

VOUT = 1.2
NOISE_LOAD_A = 100e-6
REGULATION_LOADS_A = (1e-6, 100e-6, 1e-3, 2e-3, 10e-3)
VIN_RANGE = (1.5, 3.0)
NOISE_FREQUENCY = 10e3
FORWARD_SEEDS = range(1, 21)
DIVIDER_SEEDS = range(1, 31)


def say(text):
    print(f"model: {text}", flush=True)


def frequencies(environment):
    """1 to 100 kHz in CI, 10 Hz to 10 MHz when the bench runs with span=1."""
    if float(environment.get("SIGNOFF_SPAN", "0")) > 0:
        return blocks.sweep(10, "10meg")
    return blocks.sweep("1k", "100k")


def divider_checked(corner, span):
    """The divider's block run, refused when its resistors make no thermal noise."""
    divider = blocks.divider(corner, VOUT, span)
    parallel = divider["top"] * divider["bottom"] / (divider["top"] + divider["bottom"])
    thermal = ldo_model.thermal_density(parallel, corner.temp)
    measured = ldo_model.at_frequency(divider["frequency"], divider["noise"], NOISE_FREQUENCY)
    if not 0.7 < measured / thermal < 1.4:
        raise spice.SimulationError(f"the divider gives {measured:.3g} V/rtHz on fb at 10 kHz against {thermal:.3g} "
                                    "of thermal noise, so its resistors' noise cannot be trusted")
    divider["thermal_ratio"] = measured / thermal
    divider["half"] = (divider["top"] + divider["bottom"]) / 2
    return divider


def regulation_and_noise(corner, environment):
    """Noise density against transistor .noise, and load and line regulation."""
    span = frequencies(environment)
    load_ohm = VOUT / NOISE_LOAD_A

    # divider alone
    say("divider: ratio, halves, transfer and noise on fb")
    divider = divider_checked(corner, span)
    half, ratio = divider["half"], divider["ratio"]

    # forward path offsets over load and VIN
    offsets = {}
    for load in REGULATION_LOADS_A:
        say(f"forward path: offset at {load * 1e6:g} uA")
        offsets[load] = blocks.forward_offset(corner, f"fixture_{load * 1e6:g}u", corner.vdd, VOUT / load, half,
                                              start=blocks.SETTLED)
    line = []
    for vin in VIN_RANGE:
        if vin == corner.vdd:
            line.append(offsets[NOISE_LOAD_A])
            continue
        say(f"forward path: offset at VIN {vin} V")
        line.append(blocks.forward_offset(corner, f"fixture_vin{vin}", vin, load_ohm, half, start=blocks.SETTLED))

    # forward path gain and noise
    say("forward path: gain and input-referred noise by block")
    quick = blocks.forward_offset(corner, "fixture_ac", corner.vdd, load_ohm, half, frequencies=span)
    fixture = spice.read_raw(corner.folder / "runs" / "fixture_ac.raw")
    forward = blocks.forward_noise(corner, corner.vdd, load_ohm, half, span)

    # transistors
    say("regulator: transistor noise")
    expected = ldo_model.output_voltage(corner.vref, quick, ratio)
    regulator = blocks.regulator_noise(corner, corner.vdd, load_ohm, span, expected)

    # loop shaping
    frequency = forward["frequency"]
    sweeps = (divider["frequency"], regulator["frequency"], fixture["frequency"].real)
    if not all(len(other) == len(frequency) and np.allclose(frequency, other) for other in sweeps):
        raise spice.SimulationError("the noise and ac sweeps do not share their frequencies")
    if not np.allclose(np.abs(fixture["gain"]), forward["gain"], rtol=1e-3):
        raise spice.SimulationError("the fixture's gain from its ac and noise runs differ, so its operating points differ")
    beta = divider["transfer"]
    forward_gain = ldo_model.forward_gain(fixture["gain"], 0.5)
    gain = ldo_model.closed_loop_gain(forward_gain, beta)

    # noise sources, referred to the loop's input
    reference = np.full_like(frequency, ldo_model.thermal_density(blocks.REFERENCE_OHMS, corner.temp))
    sources = {**forward["parts"], "divider": divider["noise"], "reference": reference}
    model_noise = ldo_model.output_noise(gain, sources)
    parts = ldo_model.output_parts(gain, sources)
    noise_model = ldo_model.at_frequency(frequency, model_noise, NOISE_FREQUENCY)
    noise_transistor = ldo_model.at_frequency(frequency, regulator["output"], NOISE_FREQUENCY)

    def part(name):
        return ldo_model.at_frequency(frequency, parts.get(name, 0 * frequency), NOISE_FREQUENCY) * 1e9

    # regulation
    levels = [ldo_model.regulation(offsets[REGULATION_LOADS_A[0]], offsets[load], ratio) for load in REGULATION_LOADS_A]
    figures = {
        "noise_delta_db": ldo_model.delta_db(noise_model, noise_transistor),
        "noise_model_nv": noise_model * 1e9,
        "noise_transistor_nv": noise_transistor * 1e9,
        "noise_stage1_nv": part("stage1"),
        "noise_ffota_nv": part("ffota"),
        "noise_bias_nv": part("bias"),
        "noise_divider_nv": part("divider"),
        "noise_reference_nv": part("reference"),
        "loop_gain_db": 20 * np.log10(ldo_model.at_frequency(frequency, np.abs(beta * forward_gain), NOISE_FREQUENCY)),
        "divider_ratio": ratio,
        "divider_thermal_ratio": divider["thermal_ratio"],
        "offset_mv": offsets[NOISE_LOAD_A] * 1e3,
        "loadreg_mv": (max(levels) - min(levels)) * 1e3,
        "linereg_mv": abs(ldo_model.regulation(line[0], line[1], ratio)) * 1e3,
    }
    record = {
        "corner": corner.name,
        "figures": figures,
        "regulation": {"load_a": list(REGULATION_LOADS_A), "vout_change_v": levels},
        "noise": {
            "frequency_hz": frequency.tolist(),
            "model_v_rthz": model_noise.tolist(),
            "transistor_v_rthz": regulator["output"].tolist(),
            "parts": {name: values.tolist() for name, values in parts.items()},
        },
    }
    return figures, record, (ratio, half, offsets[NOISE_LOAD_A])


def mismatch(corner, ratio, half, offset):
    """Untrimmed output error from a mismatch draw of the divider and the forward path."""
    say(f"divider: {len(DIVIDER_SEEDS)} mismatch samples")
    draws = blocks.divider_samples(corner, VOUT, DIVIDER_SEEDS)
    top_mean, top_sigma = ldo_model.statistics(draws[:, 1])
    bottom_mean, bottom_sigma = ldo_model.statistics(draws[:, 2])
    beta_sigma = ldo_model.ratio_sigma(ratio, top_sigma / top_mean, bottom_sigma / bottom_mean)

    say(f"forward path: {len(FORWARD_SEEDS)} mismatch samples")
    offsets = [blocks.forward_offset(corner, f"fixture_seed{seed}", corner.vdd, VOUT / NOISE_LOAD_A, half, seed=seed)
               for seed in FORWARD_SEEDS]
    _, offset_sigma = ldo_model.statistics(offsets)

    mean, sigma, worst = ldo_model.output_error(corner.vref, offset, offset_sigma, ratio, beta_sigma)
    figures = {
        "error_pct": worst,
        "error_mean_pct": mean,
        "error_sigma_pct": sigma,
        "offset_sigma_mv": offset_sigma * 1e3,
        "ratio_sigma_pct": 100 * beta_sigma / ratio,
        "ratio_sigma_drawn_pct": 100 * ldo_model.statistics(draws[:, 0])[1] / ratio,
    }
    return figures, {"offset_v": offsets, "ratio": draws[:, 0].tolist()}


def level(corner, _environment):
    """The output level at 100 uA from the divider's ratio and the forward path's offset."""
    say("divider: nominal ratio and halves")
    ratio, top, bottom = blocks.divider_halves(corner, VOUT)
    say("forward path: offset at 100 uA")
    offset = blocks.forward_offset(corner, "fixture_level", corner.vdd, VOUT / NOISE_LOAD_A, (top + bottom) / 2)
    output = ldo_model.output_voltage(corner.vref, offset, ratio)
    figures = {"error_pct": abs(100 * (output / VOUT - 1)), "vout_v": output, "offset_mv": offset * 1e3,
               "divider_ratio": ratio}
    return figures, {"corner": corner.name, "figures": figures}


def main(arguments, environment):
    started = time.time()
    corner = blocks.Corner(environment)
    if arguments == ["level"]:
        say(f"output level at corner {corner.name}, VIN {corner.vdd} V, {corner.temp} C")
        figures, record = level(corner, environment)
        name = "level.json"
    elif not arguments or len(arguments) == 2 and arguments[0] == "--mismatch-at":
        say(f"regulation and noise at corner {corner.name}, VIN {corner.vdd} V, {corner.temp} C")
        figures, record, nominal = regulation_and_noise(corner, environment)
        if arguments and corner.name == arguments[1]:
            drawn, record["mismatch"] = mismatch(corner, *nominal)
            figures.update(drawn)
        name = "model.json"
    else:
        raise ValueError("usage: bench.py [level | --mismatch-at CORNER]")
    (corner.folder / name).write_text(json.dumps(record, indent=1) + "\n")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    say(f"done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main(sys.argv[1:], os.environ)
    except (spice.SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
