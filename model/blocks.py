"""Block runs that give the model its parameters"""

import re
from collections import defaultdict
from pathlib import Path

import numpy as np

from model import spice

REFERENCE_OHMS = 10e3
SUPPLY_OHMS = 0.5
LOAD_CAPACITANCE = "100p"
# Operating point from a power-up, as the benches take it. A settled level
# needs some 300 us, because leakage-fed nodes of the release detector and
# its sink still move vout by about 0.2 mV at 60 us. Small-signal runs and
# the mismatch draw, which read no level finer than that, take 60 us. Steps
# of 200 ns stopped the power-up at 10 mA at fast_hot, and steps of 100 ns
# the one at VIN 3.0 V at tt, with "timestep too small" at vin.
SETTLED = "optran 0 0 0 50n 300u 10u"
QUICK = "optran 0 0 0 50n 60u 10u"

# Blocks of ldo_core, by the prefix that the extraction keeps on their inner nets
PREFIXES = {"xstage1_": "stage1", "xffota_": "ffota", "xstage2_": "stage2", "xdischarge_": "discharge"}
OWN_NETS = {"cc": "stage1", "ccp": "stage1"}
INSTANCES = {"xstage1": "stage1", "xffota": "ffota", "xstage2": "stage2", "xdischarge": "discharge", "xsub": "sub pass"}
TOP = {"xbias": "bias", "xmain": "main pass", "rload": "load", "rsupply": "supply"}


class Corner:
    """What signoff gives a command bench: the corner's header, netlist and folder."""

    def __init__(self, environment):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vref = float(environment["SIGNOFF_VREF"])
        except KeyError as error:
            raise spice.SimulationError(f"the command bench needs {error.args[0]}, which signoff sets") from error
        for path in (self.header, self.netlist):
            if not path.exists():
                raise spice.SimulationError(f"{path} is missing")
        cells = set(re.findall(r"(?im)^\.subckt\s+(\S+)", self.netlist.read_text()))
        missing = {"ldo_bias", "ldo_core", "ldo_pass_main", "ldo_divider"} - cells
        if missing:
            raise spice.SimulationError(f"{self.netlist} holds no {', '.join(sorted(missing))}")

    def run(self, name, title, body, solver=True, seed=None):
        header = spice.header(self.header, solver=solver, seed=seed)
        return spice.run(self.folder / "runs", name, title, header, self.netlist, body)


def sweep(low, high, per_decade=10):
    return f"dec {per_decade} {low} {high}"


DIVIDER_OPERATING_POINT = """op
let current = -i(vtop)
let ratio = v(fb) / v(vout)
let top = (v(vout) - v(fb)) / current
let bottom = v(fb) / current
echo "ratio = $&ratio"
echo "top_ohm = $&top"
echo "bottom_ohm = $&bottom"
"""


def divider(corner, vout, frequencies):
    """ldo_divider alone, vout driven: ratio, halves, transfer and noise on fb."""
    body = f"""
vtop vout 0 dc {vout} ac 1
xdivider vout fb 0 ldo_divider

.control
{DIVIDER_OPERATING_POINT}ac {frequencies}
let transfer = v(fb) / v(vout)
write divider_ac.raw transfer
noise v(fb) vtop {frequencies}
setplot noise1
write divider_noise.raw onoise_spectrum
.endc
"""
    _, values = corner.run("divider", "ldo_divider ratio and noise", body, solver=False)
    ratio, top, bottom = spice.figures(values, ["ratio", "top_ohm", "bottom_ohm"], "divider")
    ac = spice.read_raw(corner.folder / "runs" / "divider_ac.raw")
    noise = spice.read_raw(corner.folder / "runs" / "divider_noise.raw")
    return {"ratio": ratio, "top": top, "bottom": bottom, "frequency": ac["frequency"].real,
            "transfer": ac["transfer"], "noise": noise["onoise_spectrum"].real}


def divider_halves(corner, vout, seed=None):
    """ratio, top and bottom of the divider from an operating point, one mismatch sample with a seed."""
    body = f"""
vtop vout 0 dc {vout}
xdivider vout fb 0 ldo_divider

.control
{DIVIDER_OPERATING_POINT}.endc
"""
    name = "divider_op" if seed is None else f"divider_seed{seed}"
    _, values = corner.run(name, "ldo_divider ratio", body, seed=seed)
    return spice.figures(values, ["ratio", "top_ohm", "bottom_ohm"], name)


def divider_samples(corner, vout, seeds):
    """Mismatch draw of the divider's ratio and halves."""
    return np.array([divider_halves(corner, vout, seed) for seed in seeds])


def fixture_body(corner, vin, load_ohm, half_ohm, analysis, start=QUICK):
    """Bias, core and main pass, with the loop closed by a noiseless ideal divider of the real one's resistance."""
    return f"""
vsupply supply 0 dc {vin}
rsupply supply vin {SUPPLY_OHMS}
vreference vref 0 dc {corner.vref} ac 1
xbias vin 0 nbias pbias ncascode pcascode ldo_bias
xcore vin 0 vref fb vout vo2 nbias pbias ncascode pcascode ldo_core
xmain vin vo2 vout ldo_pass_main
rtop vout fb {half_ohm} noisy=0
rbottom fb 0 {half_ohm} noisy=0
rload vout 0 {load_ohm}
cload vout 0 {LOAD_CAPACITANCE}

.control
{start}
{analysis}
.endc
"""


OPERATING_ECHO = """op
let offset = v(fb) - v(vref)
let level = v(vout)
echo "offset_v = $&offset"
echo "vout_v = $&level"
"""


def forward_offset(corner, name, vin, load_ohm, half_ohm, seed=None, frequencies=None, start=QUICK):
    """fb - vref that the forward path needs to carry a load; the fixture's vout checks the run.

    With frequencies, the fixture's closed-loop gain from vref is written to NAME.raw, and the
    fixture runs on for 20 us from its operating point, which is refused if vout rings."""
    analysis = OPERATING_ECHO
    if frequencies:
        analysis += f"""ac {frequencies}
let gain = v(vout)
write {name}.raw gain
tran 20n 20u
meas tran ripple pp v(vout) from=5u to=20u
echo "ripple_v = $&ripple"
"""
    body = fixture_body(corner, vin, load_ohm, half_ohm, analysis, start)
    _, values = corner.run(name, "LDO forward path in a noiseless fixture", body, seed=seed)
    offset, level = spice.figures(values, ["offset_v", "vout_v"], name)
    expected = 2 * (corner.vref + offset)
    if abs(level - expected) > 1e-3 or abs(level - 1.2) > 0.024:
        raise spice.SimulationError(f"{name}: vout {level:.4f} V is not in regulation, so its offset means nothing")
    if frequencies:
        ripple, = spice.figures(values, ["ripple_v"], name)
        if ripple > 5e-3:
            raise spice.SimulationError(f"{name}: vout rings by {ripple * 1e3:.2f} mV, so its gain and noise mean nothing")
    return offset


def forward_noise(corner, vin, load_ohm, half_ohm, frequencies):
    """Input-referred noise of the forward path, by block, and the fixture's closed-loop gain."""
    analysis = f"""noise v(vout) vreference {frequencies} 1
setplot noise1
write fixture_noise.raw
"""
    body = fixture_body(corner, vin, load_ohm, half_ohm, analysis)
    corner.run("fixture_noise", "LDO forward path noise in a noiseless fixture", body, solver=False)
    vectors = spice.read_raw(corner.folder / "runs" / "fixture_noise.raw")
    frequency = vectors["frequency"].real
    output = vectors["onoise_spectrum"].real
    referred = vectors["inoise_spectrum"].real
    if np.any(referred <= 0) or np.any(output <= 0):
        raise spice.SimulationError("fixture_noise: a noise density is zero or negative")
    blocks = core_blocks(corner.netlist)
    power = defaultdict(lambda: np.zeros_like(frequency))
    for name, values in vectors.items():
        source = device_of(name)
        if source:
            power[group_of(source, blocks)] += values.real ** 2
    if not power:
        raise spice.SimulationError("fixture_noise: no device's share was written")
    scale = output ** 2 / sum(power.values())
    gain = output / referred
    parts = {name: np.sqrt(share * scale) / gain for name, share in power.items() if share.any()}
    return {"frequency": frequency, "gain": gain, "referred": referred, "parts": parts}


def regulator_noise(corner, vin, load_ohm, frequencies, expected):
    """Transistor .noise of the whole regulator, vref through its source impedance."""
    body = f"""
vsupply supply 0 dc {vin}
rsupply supply vin {SUPPLY_OHMS}
vreference reference 0 dc {corner.vref} ac 1
rreference reference vref {REFERENCE_OHMS}
xbias vin 0 nbias pbias ncascode pcascode ldo_bias
xcore vin 0 vref fb vout vo2 nbias pbias ncascode pcascode ldo_core
xmain vin vo2 vout ldo_pass_main
xdivider vout fb 0 ldo_divider
rload vout 0 {load_ohm}
cload vout 0 {LOAD_CAPACITANCE}

.control
{QUICK}
op
let level = v(vout)
echo "vout_v = $&level"
noise v(vout) vreference {frequencies}
setplot noise1
write regulator_noise.raw onoise_spectrum
.endc
"""
    _, values = corner.run("regulator_noise", "LDO output noise", body, solver=False)
    level, = spice.figures(values, ["vout_v"], "regulator_noise")
    if abs(level - expected) > 0.02 * expected:
        raise spice.SimulationError(f"regulator_noise: vout {level:.4f} V is not in regulation near {expected:.4f} V")
    vectors = spice.read_raw(corner.folder / "runs" / "regulator_noise.raw")
    return {"frequency": vectors["frequency"].real, "output": vectors["onoise_spectrum"].real}


def device_of(vector):
    """The device path of a per-device noise vector, or None for totals and parts of a device."""
    match = re.fullmatch(r"onoise_(?!spectrum$|total)(.+)", vector)
    if not match:
        return None
    path = match[1]
    if re.search(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|body|end|thermal)$", path):
        return None
    return path


def core_blocks(netlist):
    """Block of each device of ldo_core, from the nets it touches in the netlist."""
    text = Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+ldo_core\b(.*?)^\.ends", text)
    if not match:
        raise spice.SimulationError(f"{netlist} has no ldo_core")
    blocks = {}
    for line in match[1].splitlines():
        words = line.split()
        if not words or not words[0][0].lower() in "xrm":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        counts = defaultdict(int)
        for net in nets:
            for prefix, block in PREFIXES.items():
                if net.lower().startswith(prefix):
                    counts[block] += 1
            if net.lower() in OWN_NETS:
                counts[OWN_NETS[net.lower()]] += 1
        if counts:
            blocks[words[0].lower()] = max(counts, key=counts.get)
        elif {"vout", "vo1", "vin"} <= {net.lower() for net in nets}:
            blocks[words[0].lower()] = "sub pass"
    return blocks


def group_of(path, blocks):
    """Block that a noise source belongs to, from its hierarchical path."""
    parts = path.lower().split(".")
    if parts[0] in ("n", "r", "m", "c") and len(parts) > 1:
        parts = parts[1:]
    if parts[0] in TOP:
        return TOP[parts[0]]
    if parts[0] == "xcore" and len(parts) > 1:
        return INSTANCES.get(parts[1]) or blocks.get(parts[1], "core, other")
    return "other"
