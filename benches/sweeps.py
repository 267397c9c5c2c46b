"""Long sweeps of the LDO regulator."""

import argparse
import itertools
import json
import math
import re
import statistics
import subprocess
import sys
import time
from datetime import datetime
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import datasheet  # noqa: E402
from model.datasheet import (CORNERS, COLOURS, condition, density_at, engineering, load_config, load_rows,  # noqa: E402
                             new_plot, number, read_columns, table)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLES = 200
LOADS = [("1ua", 1e-6), ("10ua", 1e-5), ("100ua", 1e-4), ("1ma", 1e-3), ("2ma", 2e-3), ("5ma", 5e-3), ("10ma", 1e-2)]
SUPPLIES = [("1v50", 1.5), ("1v75", 1.75), ("2v00", 2.0), ("2v25", 2.25), ("2v50", 2.5), ("2v75", 2.75), ("3v00", 3.0)]
SPOTS = [("10hz", 10), ("1khz", 1e3), ("10khz", 1e4), ("100khz", 1e5), ("1mhz", 1e6), ("10mhz", 1e7)]
SWEEPS = {
    "psr": ["benches/sweeps.toml", "psr_sweep", "--corner", ",".join(CORNERS),
            "--at", "vdd=1.8,3.0", "--at", "cload=0,1e-10"],
    "load": ["benches/sweeps.toml", "load_curve", "--corner", ",".join(CORNERS)],
    "line": ["benches/sweeps.toml", "line_curve", "--corner", ",".join(CORNERS), "--at", "iload=1e-4,1e-2"],
    "accuracy": ["signoff/ldo.toml", "accuracy", "--corner", "tt", "--samples", str(SAMPLES)],
    "noise": ["signoff/ldo.toml", "model", "--corner", ",".join(CORNERS), "--at", "span=1"],
}


# Runs

def sweep(folder, name, record_only):
    """Run one sweep into FOLDER/NAME, or read its earlier run, and return its command, day and minutes."""
    log = folder / f"{name}.log"
    command = ["signoff", "sim", *SWEEPS[name], "-j", "3", "--out", str((folder / name).relative_to(ROOT))]
    if not record_only:
        print(f"sweep {name}: {' '.join(command)}", flush=True)
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        minutes = (time.monotonic() - start) / 60
        log.write_text(f"$ {' '.join(command)}\n{done.stdout}{done.stderr}exit {done.returncode} after {minutes:.1f} minutes\n")
        print(f"sweep {name}: exit {done.returncode} after {minutes:.1f} minutes", flush=True)
    if not log.exists():
        raise SystemExit(f"sweeps: {log} is missing: run without --record-only")
    lines = log.read_text(errors="replace").splitlines()
    closing = re.match(r"exit (-?\d+) after ([\d.]+) minutes", lines[-1]) if lines else None
    if not lines or not lines[0].startswith("$ signoff sim") or not closing:
        raise SystemExit(f"sweeps: {log} is not a log of this script")
    day = datetime.fromtimestamp(log.stat().st_mtime).date().isoformat()
    return {"command": lines[0][2:], "day": day, "minutes": float(closing[2]), "exit": int(closing[1]),
            "output": lines[1:-1]}


def refusal(output):
    """Return why signoff sim ran nothing, or None."""
    for line in output:
        if line.startswith("SIGNOFF ERROR") or line.startswith("Traceback") or line.startswith("usage:"):
            return line.strip()
    return None


def figures(run):
    """Return the figures a run printed, and why it gave none."""
    log = run / "run.log"
    if not log.exists():
        return {}, f"{run.name}: no run.log"
    values = {}
    text = log.read_text(errors="replace").splitlines()
    for line in text:
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    reasons = [line.strip() for line in text if "no figure" in line or "rror" in line]
    return values, f"{run.name}: {reasons[-1] if reasons else (text[-1].strip() if text else 'empty run.log')}"


def runs(folder, bench, conditions):
    """Return the run folder of each corner and combination of conditions, None where there is none."""
    found = {}
    base = folder / "spec" / bench
    for run in sorted(base.iterdir()) if base.exists() else []:
        corner = max((corner for corner in CORNERS if run.name == corner or run.name.startswith(corner + "_")),
                     key=len, default=None)
        if corner is None:
            continue
        words = run.name[len(corner):].strip("_").split("_")
        pairs = dict(zip(words[::2], words[1::2])) if words != [""] else {}
        try:
            key = (corner, tuple(sorted((name, float(value)) for name, value in pairs.items())))
        except ValueError:
            continue
        found[key] = run
    wanted = {}
    names = sorted(conditions)
    for corner in CORNERS:
        for combination in itertools.product(*(conditions[name] for name in names)):
            key = (corner, tuple(zip(names, combination)))
            wanted[key] = found.get(key)
    return wanted


def where(key):
    """Return a corner and its conditions in words."""
    corner, pairs = key
    return ", ".join([corner] + [condition(name, value) for name, value in pairs])


# Plots

def save(shape, path, origin):
    datasheet.save(shape, path, origin, generator="benches/sweeps.py")


def style(axes, xlabel, ylabel, place="best"):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc=place)


# Records

def heading(title, done, text):
    """Return a section's heading and the sentence that names its run."""
    return ["", f"## {title}", "", text, "",
            f"From `{done['command']}` of {done['day']}, {done['minutes']:.1f} minutes.", ""]


def record_psr(folder, done, doc, failures, title):
    lines = heading(title, done,
                    "The rejection of a VIN ripple at 10 mA, as 20 log10 of VIN over VOUT, in dB.")
    found = runs(folder / "psr", "psr_sweep", {"vdd": [1.8, 3.0], "cload": [0.0, 1e-10]})
    shape, axes = new_plot()
    rows = []
    for key, run in found.items():
        values, reason = figures(run) if run else ({}, f"{where(key)}: no run folder")
        names = [f"psr_{spot}_db" for spot, _ in SPOTS] + ["psr_min_db"]
        if any(name not in values for name in names):
            failures.append(f"psr_sweep {where(key)}: {reason}")
            rows.append([where(key)] + ["no figure"] * len(names))
            continue
        rows.append([where(key)] + [number(values[name]) for name in names])
        data = run / "psr_sweep.dat"
        if not data.exists():
            failures.append(f"psr_sweep {where(key)}: psr_sweep.dat is missing")
            continue
        columns = read_columns(data)
        points = [(frequency, value) for frequency, value in zip(columns["frequency"], columns["rejection"])
                  if frequency <= 1e7 * 1.001]
        corner, pairs = key
        supply, load = dict(pairs)["vdd"], dict(pairs)["cload"]
        axes.semilogx([point[0] for point in points], [point[1] for point in points],
                      "-" if load else ":", color=COLOURS[corner], linewidth=0.8 if supply == 1.8 else 1.6,
                      label=f"{corner}, {supply:.1f} V, {engineering(load, 'F')}")
    style(axes, "frequency (Hz)", "PSR (dB)", "lower left")
    save(shape, doc / "sweeps_psr.png", "build/sweeps/psr")
    lines += table(["Run", "10 Hz", "1 kHz", "10 kHz", "100 kHz", "1 MHz", "10 MHz", "Lowest"], rows)
    lines += ["", "![Supply rejection](sweeps_psr.png)", "",
              "Thin lines are VIN 1.8 V, thick lines 3.0 V, and dotted lines have no load capacitor."]
    return lines


def record_load(folder, done, doc, failures, title):
    return record_curve(folder, done, doc, failures, title, "load", "load_curve", LOADS, {}, "load (A)",
                        "The settled output against the load at the corner's VIN, with 100 pF, in mV. Each point is an "
                        "operating point from a 300 us power-up, which cannot show ringing; the rows of the loop, load "
                        "step and quiescent benches hold that.")


def record_line(folder, done, doc, failures, title):
    return record_curve(folder, done, doc, failures, title, "line", "line_curve", SUPPLIES, {"iload": [1e-4, 1e-2]},
                        "VIN (V)", "The settled output against VIN at 100 uA (solid) and 10 mA (dashed), with 100 pF, in mV. "
                        "Each point is an operating point from a 300 us power-up, which cannot show ringing.")


def record_curve(folder, done, doc, failures, title, name, bench, points, conditions, xlabel, text):
    lines = heading(title, done, text)
    found = runs(folder / name, bench, conditions)
    shape, axes = new_plot()
    rows = []
    for key, run in found.items():
        values, reason = figures(run) if run else ({}, f"{where(key)}: no run folder")
        names = [f"vout_{point}_mv" for point, _ in points]
        if any(name not in values for name in names):
            failures.append(f"{bench} {where(key)}: {reason}")
            rows.append([where(key)] + ["no figure"] * (len(names) + 1))
            continue
        outputs = [values[name] for name in names]
        rows.append([where(key)] + [f"{value:.2f}" for value in outputs] + [f"{max(outputs) - min(outputs):.2f}"])
        corner, pairs = key
        heavy = dict(pairs).get("iload", 0) > 1e-3
        axes.plot([value for _, value in points], outputs, "--" if heavy else "-", marker=".",
                  color=COLOURS[corner], linewidth=0.8, label=where(key))
    if bench == "load_curve":
        axes.set_xscale("log")
        header = [engineering(value, "A") for _, value in points]
    else:
        header = [f"{value:.2f} V" for _, value in points]
    style(axes, xlabel, "vout (mV)")
    save(shape, doc / f"sweeps_{name}.png", f"build/sweeps/{name}")
    lines += table(["Run", *header, "Spread"], rows)
    lines += ["", f"![{title}](sweeps_{name}.png)"]
    return lines


def record_accuracy(folder, done, doc, failures, title):
    lines = heading(title, done,
                    "The untrimmed output error from 1.2 V at 100 uA and VIN 1.8 V at tt, in %, over fixed-seed"
                    " mismatch samples, against the limit of the output_error row.")
    row = next(row for row in load_rows("ldo", load_config(ROOT / "signoff" / "ldo.toml")) if row.name == "output_error")
    errors = []
    for sample in range(1, SAMPLES + 1):
        run = folder / "accuracy" / "spec" / "accuracy" / f"tt_sample_{sample}"
        values, reason = figures(run) if run.exists() else ({}, f"tt_sample_{sample}: no run folder")
        if "error_pct" in values:
            errors.append(values["error_pct"])
        else:
            failures.append(f"accuracy sample {sample}: {reason}")
    if len(errors) < 2:
        lines += [f"{len(errors)} of {SAMPLES} samples gave a figure, too few for a spread."]
        return lines
    mean = statistics.mean(errors)
    sigma = statistics.stdev(errors)
    bound = abs(mean) + 3 * sigma
    verdict = "met" if mean - 3 * sigma >= row.minimum and mean + 3 * sigma <= row.maximum else "missed"
    if len(errors) < SAMPLES:
        verdict = f"not judged, {SAMPLES - len(errors)} samples gave no figure"
    lines += table(["Samples", "Mean (%)", "Sigma (%)", "Least (%)", "Greatest (%)", "abs(mean) + 3 sigma (%)", "Limit (%)", "Status"],
                   [[f"{len(errors)} of {SAMPLES}", f"{mean:.3f}", f"{sigma:.3f}", f"{min(errors):.3f}", f"{max(errors):.3f}",
                     f"{bound:.3f}", f"{row.minimum:g} to {row.maximum:g}", verdict]])
    shape, axes = new_plot()
    axes.hist(errors, bins=25, color="tab:blue")
    for edge in (row.minimum, row.maximum):
        axes.axvline(edge, color="tab:red", linewidth=0.8)
    axes.set_xlabel("output error (%)", fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.tick_params(labelsize=7)
    save(shape, doc / "sweeps_accuracy.png", "build/sweeps/accuracy")
    lines += ["", "![Output error over mismatch](sweeps_accuracy.png)", "", "The red lines are the limits."]
    return lines


def spectral_rms(frequencies, densities, low, high):
    """Return the noise voltage between two frequencies, by the trapezoid rule on the squared density."""
    total = 0.0
    for (start, below), (stop, above) in zip(zip(frequencies, densities), zip(frequencies[1:], densities[1:])):
        start, stop = max(start, low), min(stop, high)
        if stop > start:
            total += (below ** 2 + above ** 2) / 2 * (stop - start)
    return math.sqrt(total)


def record_noise(folder, done, doc, failures, title):
    lines = heading(title, done,
                    "The output noise density of the model and of transistor .noise, from the model bench, in nV/rtHz,"
                    " and the noise voltage over 10 Hz to 10 MHz in uV.")
    rows = []
    shape, axes = new_plot()
    for corner in CORNERS:
        path = folder / "noise" / "spec" / "model" / f"{corner}_span_1.0" / "model.json"
        try:
            noise = json.loads(path.read_text())["noise"]
            frequencies = noise["frequency_hz"]
            curves = {"model": noise["model_v_rthz"], "transistors": noise["transistor_v_rthz"]}
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            failures.append(f"model {corner}: {path.relative_to(ROOT)} cannot be read ({error.__class__.__name__}: {error})")
            rows.append([corner, "no figure"] + ["no figure"] * (len(SPOTS) + 1))
            continue
        if min(frequencies) > 10 * 1.001 or max(frequencies) < 1e7 * 0.999:
            failures.append(f"model {corner}: the noise spans {min(frequencies):g} to {max(frequencies):g} Hz, not 10 Hz to 10 MHz")
            rows.append([corner, "no figure"] + ["no figure"] * (len(SPOTS) + 1))
            continue
        for text, curve in curves.items():
            spots = [number(density_at(noise, curve, spot) * 1e9) for _, spot in SPOTS]
            rows.append([corner, text] + spots + [number(spectral_rms(frequencies, curve, 10, 1e7) * 1e6)])
            axes.loglog(frequencies, curve, "--" if text == "model" else "-", color=COLOURS[corner],
                        linewidth=0.8, label=f"{corner}, {text}")
    lines += table(["Corner", "From", "10 Hz", "1 kHz", "10 kHz", "100 kHz", "1 MHz", "10 MHz", "10 Hz to 10 MHz (uV)"], rows)
    if not axes.lines:
        import matplotlib.pyplot as pyplot
        pyplot.close(shape)
        return lines
    style(axes, "frequency (Hz)", "output noise (V/rtHz)")
    save(shape, doc / "sweeps_noise.png", "build/sweeps/noise")
    return lines + ["", "![Output noise](sweeps_noise.png)"]


RECORDS = [
    ("psr", "Supply rejection from 10 Hz to 10 MHz", record_psr),
    ("load", "Load regulation", record_load),
    ("line", "Line regulation", record_line),
    ("accuracy", f"Output error over {SAMPLES} mismatch samples", record_accuracy),
    ("noise", "Output noise from 10 Hz to 10 MHz", record_noise),
]


def main():
    parser = argparse.ArgumentParser(description="Run the long sweeps and write doc/sweeps.md.")
    parser.add_argument("--record-only", action="store_true", help="record the runs already in build/sweeps")
    parser.add_argument("--only", help="sweeps to run, with commas between them; the others are read from build/sweeps")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "sweeps"
    doc = ROOT / "doc"
    folder.mkdir(parents=True, exist_ok=True)
    chosen = set(arguments.only.split(",")) if arguments.only else set(SWEEPS)
    unknown = chosen - set(SWEEPS)
    if unknown:
        raise SystemExit(f"sweeps: no sweep named {', '.join(sorted(unknown))}; the sweeps are {', '.join(SWEEPS)}")

    # run every sweep before recording, so that a failed record loses no run
    done = {name: sweep(folder, name, arguments.record_only or name not in chosen) for name in SWEEPS}

    failures = []
    sections = []
    for name, title, record in RECORDS:
        print(f"recording {name}", flush=True)
        stopped = refusal(done[name]["output"])
        if stopped:
            failures.append(f"{name}: `{done[name]['command']}` ran nothing: {stopped}")
            sections += heading(title, done[name], "The sweep ran nothing, see the end of this record.")
            continue
        sections += record(folder, done[name], doc, failures, title)

    total = sum(item["minutes"] for item in done.values())
    lines = [
        "<!-- generated by benches/sweeps.py from the runs of make sweeps in build/sweeps; do not edit -->",
        "",
        "# Sweeps",
        "",
        "These sweeps are longer than CI can hold. `make sweeps` runs them with `signoff sim` on the",
        "regulator with the extracted core, three ngspice runs at a time, and writes this record.",
        f"The last runs took {total:.0f} minutes in all. Each section names the command that made it,",
        "and every run that gave no figure is listed at the end.",
    ]
    lines += sections
    lines += ["", "## Runs that gave no figure", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["Every run gave its figures."]
    (doc / "sweeps.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/sweeps.md, {len(failures)} runs without a figure", flush=True)


if __name__ == "__main__":
    main()
