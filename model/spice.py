"""ngspice runs for the model"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                     r"no such vector|is not a valid .* line, ignored|failed!$", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    """A run that stopped, reported an error, or left out a figure."""


def header(path, solver=True, seed=None):
    """The corner's header, without KLU for noise decks, and with mismatch sections for a seed."""
    lines = Path(path).read_text().splitlines()
    if not any(line.startswith(".lib") for line in lines):
        raise SimulationError(f"{path} loads no model library")
    out = []
    for line in lines:
        if line.startswith(".option"):
            words = [word for word in line.split() if solver or word.lower() != "klu"]
            if seed is not None:
                words = [f"seed={seed}" if word.startswith("seed=") else word for word in words]
            line = " ".join(words)
        elif line.startswith(".lib") and seed is not None:
            section = line.split()[-1]
            if re.match(r"(mos|res|cap|hbt)_", section) and not section.endswith("_mismatch"):
                line = f"{line}_mismatch"
        out.append(line)
    return "\n".join(out) + "\n"


def run(folder, name, title, header_text, netlist, body, minutes=20):
    """Write and run one deck in folder; return its log and the 'name = value' figures it echoed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{header_text}.include {netlist}\n{body.strip()}\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        raise SimulationError(f"{deck} failed (exit {done.returncode}): {'; '.join(failures[:3]) or text[-400:]}")
    return text, {key: float(value) for key, value in VALUE.findall(text) if _number(value)}


def figures(values, names, deck):
    """The named figures of a run, or an error naming the first that is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def read_raw(path):
    """Vectors of an ngspice binary raw file, by name, real or complex."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path} is not a binary raw file")
    head = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(head):
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            for entry in head[index + 1:]:
                words = entry.split()
                if len(words) >= 3 and words[0].isdigit():
                    names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", words[1]))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path} has no vector or point count") from error
    if len(names) != count:
        raise SimulationError(f"{path} lists {len(names)} of {count} vectors")
    complex_ = "complex" in fields.get("Flags", "")
    kind = np.complex128 if complex_ else np.float64
    body = data[marker + len(b"Binary:\n"):]
    size = count * points * np.dtype(kind).itemsize
    if len(body) < size:
        raise SimulationError(f"{path} is cut short")
    table = np.frombuffer(body[:size], dtype=kind).reshape(points, count)
    return {name: table[:, column] for column, name in enumerate(names)}


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
