# LDO control core layout
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "ldo_core.gds"
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402

sys.modules["pya"] = db  # the PCell code imports pya
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

SPICE = ["ldo_core", "ldo_stage1", "ldo_stage2", "ldo_ffota", "ldo_pass_sub", "ldo_discharge"]
TOP = "ldo_core"
PORTS = ["vin", "vss", "vref", "fb", "vout", "vo2", "nbias", "pbias", "ncascode", "pcascode"]
PROBED = ["vo1", "cc", "release"]

# Placement and routing tables
# A row lists its elements from left to right and the nets of its two
# channels, nearest lane first. An element is a device name of the row's
# block, "block/device" for another block's, "dummy:DEVICE" for a copy of
# DEVICE with every terminal on its bulk, "tap:NET" for a well or substrate
# tie, and "DEVICE:flip" to swap its outer source and drain. Each pin drops
# to the lane of its net in the channel below or above its row, and facing
# strips of neighbours on one net are joined in Metal1, so a chain needs no
# lane for its inner nets. Every row is named once in the floorplan below,
# which stacks rows into columns and sets columns side by side. A net with
# lanes in several channels of a column gets a Metal3 riser there, and the
# risers of one net in different columns are joined by a Metal4 bridge.
# Sizes and nets come from the netlists. A capacitor brings both plates down
# to the channel below its row. A resistor is drawn as equal straight rhigh
# segments of at most RES_SEGMENT, joined end to end, and LVS merges them
# back into the netlist's one device. Its ends drop to the channel below, or
# the last one to the channel above when the count of segments is odd.
# A row's taps are as tall as its tallest device when that is over TAP_REACH,
# or when the row sets tall_taps, and short otherwise. Every part of N+Activ
# lies within TIE_REACH of a substrate tie, or the script stops.

# Rows of the feedforward OTA
FFOTA = [
    dict(name="ffota_n_ref",
         elements=["tap:vss", "xlimitsink", "xcasclower", "xcascupper", "tap:vss",
                   "xdownbias", "xcopyref", "xsinkref1", "xsinkref2", "xcascref", "tap:vss",
                   "xupbiaslow", "xupbias", "xcopyfb:flip", "xcopyfblow:flip", "xsinkfb1low", "xsinkfb1",
                   "xsinkfb2:flip", "xsinkfb2low:flip", "xcascfb", "tap:vss"],
         below=["vss", "downbias", "foldref", "upbias", "foldfb"],
         above=["plimit", "nbias", "cascmid", "cascbias", "download", "gateref", "upload", "gatefb"]),
    dict(name="ffota_n_out",
         elements=["tap:vss", "xdownsink", "xdowndiode", "xdownclose", "xdownoff", "xdownout", "tap:vss",
                   "xrisesink", "xrisediode", "xrisemirror", "tap:vss", "xupsense", "xupmirror", "tap:vss",
                   "xupreturn", "xupsink", "tap:vss"],
         below=["vss", "down", "rise", "upsense", "upreturn", "boostoff"],
         above=["downbias", "upbias", "vo2", "lift", "up", "down", "rise"]),
    dict(name="ffota_p_bias",
         elements=["tap:vin", "xlimitdiode", "xcascsource", "xsublimit", "tap:vin", "xsubrep1", "xsubrep2", "tap:vin",
                   "xdownidle", "tap:vin", "xmainlimit", "xmainrep1", "tap:vin", "xupidle", "tap:vin"],
         below=["vin", "subtop", "maintop", "downbias", "upbias"],
         above=["plimit", "cascbias", "vo1", "vo2"]),
    dict(name="ffota_p_follow",
         elements=["tap:vin", "xlimitref", "xshuntref", "tap:vin", "xdownload", "xloadref", "tap:vin",
                   "xlimitfb", "tap:vin", "xshuntfb", "xuploadlow", "xupload", "xloadfb:flip", "xloadfblow:flip",
                   "tap:vin",
                   "tap:followref", "xfollowref", "xcrossdown",
                   "tap:followfb", "xfollowfb", "xcrossup", "xcrossrise"],
         below=["vin", "limitref", "limitfb", "followref", "followfb", "foldref", "foldfb"],
         above=["gateref", "gatefb", "download", "upload", "vref", "fb", "down", "upsense", "rise"]),
    dict(name="ffota_p_out",
         elements=["tap:vin", "xupdiode", "tap:vin", "xupfeed", "tap:vin", "xupout", "tap:vin", "xuptwin", "tap:vin",
                   "xliftdiode", "xliftout", "tap:vin"],
         below=["vin", "feed", "up", "vo2", "upreturn", "lift"],
         above=["upfilter"]),
    dict(name="ffota_passive",
         elements=["xupfilter", "xupcap", "xbypassref", "xboot"],
         below=["vss", "up", "upfilter", "vin", "followref", "fb", "followfb"],
         above=["upfilter"]),
]

# Rows of the second stage, with the local reference and its resistors
STAGE2 = [
    dict(name="stage2_res",
         elements=["xres", "xdegen"],
         below=["vss", "gate", "degen"],
         above=[]),
    dict(name="stage2_cap",
         elements=["xcref"],
         below=["vin", "ref_err"],
         above=[]),
    dict(name="stage2_units_a",
         elements=["tap:vin", "xdrivea", "xdriveb:flip", "tap:vin", "xrefa", "xunit:flip", "tap:vin"],
         below=["vin", "gate", "bref", "ref_err"],
         above=["ref_err"]),
    dict(name="stage2_units_b",
         elements=["tap:vin", "xfold:flip", "xturn", "xdrivec:flip", "tap:vin", "xrefb", "xdrived:flip", "tap:vin"],
         below=["vin", "fold", "ref_err", "gate", "bref"],
         above=["ref_err", "fold"]),
    dict(name="stage2_up_a",
         elements=["tap:vin", "xupa", "xupb:flip", "tap:vin", "xupc", "xupd:flip", "tap:vin"],
         below=["vin", "feed"],
         above=["vo2", "ref_err"]),
    dict(name="stage2_up_b",
         elements=["tap:vin", "xupe", "xupf:flip", "tap:vin", "xupg", "xuph:flip", "tap:vin"],
         below=["vo2", "vin", "feed"],
         above=["ref_err"]),
    dict(name="stage2_chains_a",
         elements=["tap:vin", "xm15g", "xm15f", "xm15e", "xm15d", "xm15c", "xm15b", "xm15a", "tap:vin",
                   "xmuc", "xmub", "xmua", "xmrise:flip", "xkick", "tap:vin"],
         below=["vin", "down", "rise", "kick"],
         above=["vo1", "pbias"]),
    dict(name="stage2_chains_b",
         elements=["tap:vin", "xmpu", "tap:vin"],
         below=["vin", "rise", "feed"],
         above=["vo2"]),
    dict(name="stage2_feed",
         elements=["tap:vin", "xfeeda", "xfeedb", "xfeedc", "tap:vin", "xbypass", "xrampup", "tap:vin"],
         below=["vin", "feed", "ramp"],
         above=["vo2", "pbias"]),
    dict(name="stage2_standby",
         elements=["tap:vin", "xstandby", "xshift", "tap:vin", "xreturna", "xreturnb", "xreturnc", "xreturnd", "tap:vin"],
         below=["vin", "standby", "shifted"],
         above=["vo2", "retlim", "standby"]),
    dict(name="stage2_standby_n",
         elements=["tap:vss", "xstandbysink", "tap:vss", "xrampleak", "tap:vss", "xretlim", "tap:vss"],
         below=["vss", "nbias"],
         above=["shifted", "ramp", "retlim"]),
    dict(name="stage2_ramp",
         elements=["xrampcap"],
         below=["ramp", "vss"],
         above=[]),
    # a tap in the middle keeps every part of the mirror within TIE_REACH of a tie
    dict(name="stage2_mirror",
         elements=["tap:vss", "xm13a:flip", "xm13b", "tap:vss", "xm14:flip", "xm13c", "tap:vss"],
         below=["vss", "down", "vo2"],
         above=["down"]),
    dict(name="stage2_n",
         elements=["tap:vss", "xmd:flip", "xmusa", "xmusb:flip", "xkickoff", "tap:vss", "xsense", "tap:vss",
                   "xerr:flip", "xstart", "tap:vss"],
         below=["vss", "bref", "rise", "kick", "degen", "fold", "ref_err"],
         above=["bref", "gate", "nbias", "kick"]),
]

# Rows of the first stage, with the input pair in common centroid
STAGE1 = [
    dict(name="stage1_misc_n",
         elements=["tap:vss", "xrepd", "tap:vss", "xrept", "xbsink", "xbdiode", "tap:vss", "xholdleak", "tap:vss",
                   "xrfbdiode", "xrfbmirror", "xrdiode", "xrpull", "tap:vss"],
         below=["vss", "repd", "nbias", "rfb"],
         above=["reptail", "bsense", "hold", "release", "rpull"]),
    # taps on both sides of the middle sink of each row keep the 16 um long sinks within TIE_REACH
    dict(name="stage1_sinks_a",
         elements=["tap:vss", "xboost", "xsinkf1", "tap:vss", "xsinkr1", "tap:vss", "xsinkf2", "xrboost", "tap:vss", "xcasnf", "tap:vss"],
         below=["vss", "nbias", "bsense", "release"],
         above=["cc", "foldf", "ncascode", "mirror"]),
    dict(name="stage1_sinks_b",
         elements=["tap:vss", "xcasnr", "tap:vss", "xsinkr2", "tap:vss", "xsinkf3", "tap:vss", "xsinkr3", "tap:vss", "xrepf1", "xrepr1", "xrepr2", "xrepf2", "tap:vss"],
         below=["vss", "nbias", "repd"],
         above=["cc", "foldf", "ncascode", "vo1"]),
    dict(name="stage1_pair_a",
         elements=["tap:tail", "dummy:xinf1", "xinf1", "xinr1", "xinr2", "xinf2", "dummy:xinf1"],
         below=["vref", "tail", "foldf", "cc"],
         above=["fb"]),
    dict(name="stage1_pair_b",
         elements=["tap:tail", "dummy:xinf1", "xinr3", "xinf3", "xinf4", "xinr4", "dummy:xinf1"],
         below=["fb"],
         above=["vref", "tail", "foldf", "cc"]),
    dict(name="stage1_detect",
         elements=["tap:btail", "xbfb", "xbref", "tap:rtail", "xrref", "xrfb", "tap:neartail", "xnearfb", "xnearref",
                   "tap:vin", "xbtail", "xrtail", "xneartail", "tap:vin"],
         below=["fb", "vin", "pbias", "vref"],
         above=["btail", "rtail", "neartail", "bsense", "release", "rfb", "nearfb", "near", "vss"]),
    dict(name="stage1_loads",
         elements=["tap:vin", "xcaspr", "xcaspf", "tap:vin", "xloadf1", "xloadr1", "xloadf2", "tap:vin",
                   "xloadr2", "xloadf3", "xloadr3", "tap:vin"],
         below=["vin", "mirror"],
         above=["topf", "topr", "pcascode", "mirror", "vo1"]),
    dict(name="stage1_latch_n",
         elements=["tap:vss", "xneardiode", "xnearmirror", "xsatsink", "xsetnear", "xsetsat:flip", "xinvn",
                   "xkeepn", "tap:vss"],
         below=["vss", "nbias", "nearfb", "qset"],
         above=["near", "sat", "q", "mainhold"]),
    dict(name="stage1_start_n",
         elements=["tap:vss", "xstartset", "xstartinvn", "xstartkeepn", "tap:vss", "xstartsink", "xstartpull", "tap:vss",
                   "xboostoffsink", "tap:vss"],
         below=["vss", "nbias", "vo2", "startclear"],
         above=["near", "start", "startb", "boostoff"]),
    dict(name="stage1_latch_p",
         elements=["tap:vin", "xsatd", "xsatc", "xsatb", "xsata", "xreset", "xinvp", "xkeepp", "tap:vin"],
         below=["vin", "vo1", "hold", "sat"],
         above=["q", "mainhold"]),
    dict(name="stage1_start_p",
         elements=["tap:vin", "xstartreset", "xstartinvp", "xstartkeepp", "tap:vin", "xboostoffup", "tap:vin"],
         below=["vin", "hold"],
         above=["start", "startb", "boostoff"]),
    dict(name="stage1_switches",
         elements=["tap:vss", "xsetgate", "xstartgate", "xarmleak", "tap:vss"],
         below=["vss", "qset", "startclear"],
         above=["arm"]),
    dict(name="stage1_arm",
         elements=["tap:vin", "xarmup", "tap:vin"],
         below=["vin", "pbias"],
         above=["arm"]),
    dict(name="stage1_caps_q",
         elements=["xqcap", "xmainholdcap", "xarmcap"],
         below=["vin", "q", "mainhold", "vss", "arm"],
         above=[]),
    dict(name="stage1_caps_start",
         elements=["xstartcap", "xstartbcap", "xboostoffcap"],
         below=["vin", "start", "startb", "vss", "boostoff"],
         above=[]),
    dict(name="stage1_misc_p",
         elements=["tap:vin", "xholdvo1", "xholdvo2", "xholdup", "xtail", "xreptm", "xreptd", "xrep", "tap:vin",
                   "xrpulldiode", "xrpullup", "tap:vin"],
         below=["vin", "pbias", "reptail", "vo2", "hold"],
         above=["tail", "repd", "vo1", "mainhold", "rpull"]),
]

# Sub pass device
PASS = [
    dict(name="pass_sub",
         elements=["tap:vin", "xpass", "tap:vin"],
         below=["vout", "vo1"],
         above=["vin"]),
]

# Rows of the release discharge
DISCHARGE = [
    # tall taps reach xstage2/xstandbysink, 46 um long, in the row above (LU.b)
    dict(name="discharge_n",
         elements=["tap:vss", "xsenseref", "xbleedoff", "xbleeddiode", "xbleedsink", "xvo1clamp", "tap:vss",
                   "xrelease1", "xstrongdiode", "xstrongsink", "tap:vss", "xkickdiode", "xclamp", "tap:vss"],
         below=["vss", "nbias", "release", "strong", "kref"],
         above=["sense", "bleed", "vout", "vo1", "fast", "kick"],
         tall_taps=True),
    dict(name="discharge_p",
         elements=["tap:vin", "xsense", "xdeficit", "xgain", "xfastdiode", "xfastgain", "xkickref", "tap:vin"],
         below=["vin", "vo1", "sense", "fast", "pbias"],
         above=["bleed", "strong", "kref"]),
    dict(name="discharge_clamp",
         elements=["xkickcap", "xkickres"],
         below=["kick", "vout", "kref", "vss"],
         above=[]),
]

# Capacitors, Cc with the hold capacitor of the first stage, and Cm
CAPS = [
    dict(name="caps_cc",
         elements=["xcc", "xccp", "xstage1/xholdcap"],
         below=["cc", "ccp", "vout", "vss", "xstage1/hold"],
         above=[]),
    dict(name="caps_cm",
         elements=["xcm"],
         below=["vo2", "vout"],
         above=[]),
]

# Blocks: (instance in ldo_core, its rows)
BLOCKS = [("xffota", FFOTA), ("xstage2", STAGE2), ("xstage1", STAGE1), ("xdischarge", DISCHARGE),
          ("xsub", PASS), ("", CAPS)]


# Floorplan
class Stack:
    """Rows and parts stacked from the bottom up, left aligned unless align is "right"."""
    def __init__(self, *parts, align="left"):
        self.parts, self.align = parts, align


class Beside:
    """Parts set side by side from left to right, bottom aligned."""
    def __init__(self, *parts):
        self.parts = parts


# Stage2 and the feedforward OTA's devices on the left, with ref_err's cap over the reference
# units, and the first stage on the right under Cc, over the reference resistors, its latch
# capacitors and set switches, and the tall stage2 devices, with the OTA's resistors and
# capacitors (ffota_passive) at the top. The switches stay out of the rows of stage1, because
# lanes added there moved the wire loads of the load step.
FLOORPLAN = Beside(
    Stack("stage2_n", "stage2_units_a", "stage2_units_b", "stage2_up_a", "stage2_up_b",
          "stage2_mirror", Beside(Stack("stage2_chains_a", "stage2_chains_b", "stage1_misc_p", align="right"), "stage2_cap"),
          "ffota_n_ref", "ffota_n_out", "ffota_p_bias", "ffota_p_follow", "ffota_p_out",
          Beside("discharge_n", "discharge_p", "pass_sub"),
          Beside(Stack("stage2_standby_n", "stage2_feed", "stage2_standby", "stage2_ramp"), "discharge_clamp"),
          align="right"),
    Stack(Beside("stage2_res", Stack("stage1_caps_q", "stage1_caps_start", "stage1_switches", "stage1_arm")),
          Beside("stage1_latch_n", "stage1_latch_p", Stack("stage1_start_n", "stage1_start_p")), "stage1_loads",
          "stage1_misc_n", "stage1_sinks_a", "stage1_sinks_b",
          Beside(Stack("stage1_pair_a", "stage1_pair_b"), "stage1_detect"), Beside("caps_cc", "caps_cm"),
          "ffota_passive"),
)

# Lane and riser widths other than the default, for the supply and output currents
WIDE = {"vin": 0.8, "vss": 0.8, "vout": 0.8}

# Space kept round the lanes, risers and bridges of the nets whose capacitance matters most
QUIET = {"fb": 1.0, "vref": 1.0, "cc": 1.0, "vo1": 1.0}

# Layers
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "nSD.block": (7, 21), "PWell.block": (46, 21),
}

# Rules and pitches (um)
GAP = 0.5            # between devices of one well
TAP_GAP = 1.0        # round a tap, for nBuLay and pSD spacing
WELL_GAP = 3.1       # NWell of another net, 1.8 um of PWell between
TAP_REACH = 16.0     # taps span rows of taller devices, for LU.a
TIE_REACH = 20.0     # LU.b: every part of N+Activ in the substrate this near a substrate tie
CAP_GAP = 2.0
LANE = 0.3
LANE_SPACE = 0.3
FIRST_LANE = 0.9     # from the active edge, past the gate contacts
ROW_SPACE = 1.5      # between the outer lanes of two rows
COLUMN_GAP = 3.5     # between columns, at least WELL_GAP
RISER = 0.3
RISER_SPACE = 0.3
BRIDGE = 0.3
BRIDGE_SPACE = 0.3
STUB = 0.16
CUT = 0.19
POLY_PITCH = 0.38    # added to l for each finger
STRIP = 0.15         # strip centre from the finger's diffusion edge
RES_SEGMENT = 40.0   # longest straight rhigh segment
RES_PITCH = 0.8      # between segments, so that their implant heads overlap
RES_HEAD = 0.61      # implant past each end of the body

GRID = 0.005


def nm(value):
    """Round um to the 5 nm grid, in database units."""
    return int(round(value / GRID)) * 5


def value(text):
    """A SPICE number with its suffix, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


# Netlists
def read_circuits(names):
    """{subcircuit: (ports, [(instance, nodes, model, params)])} from spice/NAME.spice."""
    circuits = {}
    for name in names:
        lines = []
        for raw in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
            line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = circuits.setdefault(words[1], ([w for w in words[2:] if "=" not in w], []))
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0].lower() == "x":
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                current[1].append((words[0], nodes[:-1], nodes[-1], params))
    return circuits


class Device:
    def __init__(self, block, name, model, nets, params):
        self.block, self.name, self.model, self.nets, self.params = block, name, model, nets, params


def flatten(circuits):
    """Devices of the top cell keyed by (block, name) with global net names, and each block's port map."""
    devices, mappings = {}, {}
    ports, instances = circuits[TOP]
    for name, nodes, model, params in instances:
        if model in circuits:
            child_ports, child = circuits[model]
            mapping = mappings[name] = dict(zip(child_ports, nodes))
            for device, child_nodes, child_model, child_params in child:
                if child_model in circuits:
                    raise SystemExit(f"{model}/{device}: only one level of subcircuits is drawn")
                nets = [mapping.get(node, f"{name}/{node}") for node in child_nodes]
                devices[(name, device)] = Device(name, device, child_model, nets, child_params)
        else:
            devices[("", name)] = Device("", name, model, nodes, params)
    return {key: device for key, device in devices.items() if device.model != "cparasitic"}, mappings


# Kit cells
class Kit:
    def __init__(self, layout):
        self.layout, self.cells = layout, {}

    def cell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]


# Elements of a row
class Pin:
    def __init__(self, x, low, high, net, gate=False, fixed=None, poly=None):
        self.x, self.low, self.high, self.net, self.gate = x, low, high, net, gate
        self.fixed = fixed    # "below" for pins that can only drop down
        self.poly = poly      # gate finger edges, for the contact


class Element:
    """A device, tap or capacitor, with its origin at the lower left of its active area."""
    kind = ""
    well = None
    width = height = 0.0

    def pins(self):
        return []

    def outer(self):
        """Nets of the outer strips, left and right, for joining neighbours."""
        return None, None


class Mos(Element):
    def __init__(self, device, nets):
        self.device = device
        self.kind = {"sg13_hv_pmos": "pmos", "sg13_hv_nmos": "nmos"}[device.model]
        self.w, self.l = value(device.params["w"]) * 1e6, value(device.params["l"]) * 1e6
        self.ng = int(device.params.get("ng", "1"))
        self.drain, self.gate_net, self.source, self.bulk = nets
        self.flip = False
        self.width = self.ng * (self.l + POLY_PITCH) + 0.30
        self.height = self.w / self.ng
        self.well = self.bulk if self.kind == "pmos" else None

    def strip_nets(self):
        nets = [self.source if index % 2 == 0 else self.drain for index in range(self.ng + 1)]
        return nets[::-1] if self.flip else nets

    def outer(self):
        nets = self.strip_nets()
        return nets[0], nets[-1]

    def pins(self):
        pitch = self.l + POLY_PITCH
        found = [Pin(index * pitch + STRIP, 0.0, self.height, net) for index, net in enumerate(self.strip_nets())]
        for finger in range(self.ng):
            left = finger * pitch + 0.34
            found.append(Pin(left + self.l / 2, 0.0, self.height, self.gate_net, gate=True, poly=(left, left + self.l)))
        return found

    def draw(self, kit, cell, x, y):
        name = "pmosHV" if self.kind == "pmos" else "nmosHV"
        pcell = kit.cell(name, w=f"{self.w:g}u", l=f"{self.l:g}u", ng=str(self.ng))
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))


class Tap(Element):
    def __init__(self, kind, net):
        self.net = net
        self.set_kind(kind)

    def set_kind(self, kind, height=0.78):
        self.kind = kind
        self.well = self.net if kind == "ntap" else None
        self.width, self.height = (1.0 if kind == "ntap" else 0.78), height

    def pins(self):
        return [Pin(self.width / 2, 0.09, 0.69, self.net)]

    def draw(self, kit, cell, x, y):
        # An ntap1 1 um wide keeps its nBuLay at the rule's width.
        length = f"{self.height:g}u"
        pcell = kit.cell("ntap1", w="1u", l=length) if self.kind == "ntap" else kit.cell("ptap1", w="0.78u", l=length)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(db.Point(nm(x), nm(y)))))


class Cap(Element):
    """A cap_cmim with both plates brought down to Metal1 under its lower edge."""
    kind = "cap"
    PLATE = 3.6          # Metal5 plate's lower edge above the origin
    STACK = 0.8          # via stacks' centre above the origin
    MINUS_X, PLUS_X = 1.2, 3.0

    def __init__(self, device, nets):
        self.device = device
        self.plus, self.minus = nets
        self.side = value(device.params["w"]) * 1e6
        if abs(self.side - value(device.params["l"]) * 1e6) > 1e-6 or self.side < 4.0:
            raise SystemExit(f"{device.name}: only square capacitors of 4 um or more are drawn")
        self.width = self.side + 1.2
        self.height = self.PLATE + self.side + 1.2

    def pins(self):
        return [Pin(self.MINUS_X, self.STACK, self.STACK, self.minus, fixed="below"),
                Pin(self.PLUS_X, self.STACK, self.STACK, self.plus, fixed="below")]

    def draw(self, kit, cell, x, y):
        side = f"{self.side:g}u"
        mim = kit.cell("cmim", w=side, l=side)
        cell.insert(db.CellInstArray(mim.cell_index(), db.Trans(db.Point(nm(x + 0.6), nm(y + self.PLATE + 0.6)))))
        lower = kit.cell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
        upper = kit.cell("via_stack", b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=1, vt1_rows=1)
        for stack, at in ((lower, self.MINUS_X), (upper, self.PLUS_X)):
            cell.insert(db.CellInstArray(stack.cell_index(), db.Trans(db.Point(nm(x + at), nm(y + self.STACK)))))
        # bottom plate tab in Metal5
        box(cell, "Metal5", x + self.MINUS_X - 0.35, y + self.STACK - 0.3, x + self.MINUS_X + 0.35, y + self.PLATE + 0.1)
        # top plate tab in TopMetal1, out past the plate's Metal5 to its own TopVia1
        box(cell, "TopMetal1", x + self.PLUS_X - 0.82, y + self.STACK, x + self.PLUS_X + 0.82, y + self.PLATE + 1.65)


class Res(Element):
    """An rhigh drawn as straight PCell segments joined end to end in Metal1, both ends brought out as pins."""
    kind = "res"
    WIDTH = 0.5          # body of one segment, centred in its slot

    def __init__(self, device, nets):
        self.device = device
        self.plus, self.minus, self.bulk = nets
        self.w, self.l = value(device.params["w"]) * 1e6, value(device.params["l"]) * 1e6
        if abs(self.w - self.WIDTH) > 1e-6:
            raise SystemExit(f"{device.name}: only rhigh of w=0.5u is drawn")
        # Take equal segments on the grid, so that every link between two heads is straight.
        count = max(1, -int(-self.l // RES_SEGMENT))
        while abs(self.l / count / GRID - round(self.l / count / GRID)) > 1e-6:
            count += 1
        self.count, self.segment = count, self.l / count
        self.width = count * RES_PITCH
        self.height = self.segment + 2 * RES_HEAD

    def body_x(self, index):
        return index * RES_PITCH + (RES_PITCH - self.WIDTH) / 2

    def head_y(self, top):
        """Centre of the Metal1 head of the lower or upper end."""
        return RES_HEAD + self.segment + 0.28 if top else RES_HEAD - 0.28

    def pins(self):
        last_top = self.count % 2 == 1
        return [Pin(self.body_x(0) + self.WIDTH / 2, self.head_y(False), self.head_y(False), self.plus, fixed="below"),
                Pin(self.body_x(self.count - 1) + self.WIDTH / 2, self.head_y(last_top), self.head_y(last_top),
                    self.minus, fixed="above" if last_top else "below")]

    def draw(self, kit, cell, x, y):
        segment = kit.cell("rhigh", w=f"{self.w:g}u", l=f"{self.segment:g}u", b="0")
        for index in range(self.count):
            at = db.Point(nm(x + self.body_x(index)), nm(y + RES_HEAD))
            cell.insert(db.CellInstArray(segment.cell_index(), db.Trans(at)))

        # join the segments in series, at the top and the bottom in turn
        for index in range(self.count - 1):
            centre = y + self.head_y(index % 2 == 0)
            box(cell, "Metal1", x + self.body_x(index) + 0.02, centre - 0.13,
                x + self.body_x(index + 1) + self.WIDTH - 0.02, centre + 0.13)


def box(cell, layer, x0, y0, x1, y1):
    layout = cell.layout()
    cell.shapes(layout.layer(*L[layer])).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def cuts(cell, layer, x0, y0, x1, y1, enclosure=0.05, space=0.22):
    """An array of via cuts filling a box, each cut enclosed by the given margin."""
    width = x1 - x0 - 2 * enclosure
    height = y1 - y0 - 2 * enclosure
    columns = max(1, int((width + space) // (CUT + space)))
    rows = max(1, int((height + space) // (CUT + space)))
    xs = (x0 + x1) / 2 - (columns * CUT + (columns - 1) * space) / 2
    ys = (y0 + y1) / 2 - (rows * CUT + (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            left, bottom = xs + column * (CUT + space), ys + row * (CUT + space)
            box(cell, layer, left, bottom, left + CUT, bottom + CUT)


# Rows
class Row:
    def __init__(self, name, block, elements, below, above):
        self.name, self.block, self.elements = name, block, elements
        self.below, self.above = below, above
        kinds = {e.kind for e in elements}
        self.kind = "passive" if kinds & {"cap", "res"} else "p" if kinds & {"pmos", "ntap"} else "n"
        if self.kind == "p" and kinds & {"nmos", "ptap"} or self.kind == "passive" and kinds - {"cap", "res"}:
            raise SystemExit(f"{name}: a row holds PMOS with n-taps, NMOS with p-taps, or capacitors and resistors")
        self.height = max(e.height for e in elements)
        self.below_offsets, below_depth = lane_offsets(below)
        self.above_offsets, above_depth = lane_offsets(above)
        self.below_depth = below_depth if below else 0.0
        self.above_depth = above_depth if above else 1.0
        self.width = self.place(0.0)

    def size(self):
        return self.width, self.below_depth + self.height + self.above_depth

    def place(self, x, y=0.0, region=None):
        """Set the elements' x from the left edge and the lanes' y from the bottom of the band."""
        self.xs, self.region, start = [], region, x
        previous = None
        for element in self.elements:
            if previous is not None:
                x += gap(previous, element)
            self.xs.append(x)
            x += element.width
            previous = element
        self.base = y + self.below_depth
        self.lane_y = {("below", net): self.base - offset for net, offset in self.below_offsets.items()}
        self.lane_y.update({("above", net): self.base + self.height + offset
                            for net, offset in self.above_offsets.items()})
        return x - start


def size(part, rows):
    """Width and height of a row, Stack or Beside."""
    if isinstance(part, str):
        return rows[part].size()
    sizes = [size(child, rows) for child in part.parts]
    if isinstance(part, Stack):
        return max(w for w, _ in sizes), sum(h for _, h in sizes) + ROW_SPACE * (len(sizes) - 1)
    return sum(w for w, _ in sizes) + COLUMN_GAP * (len(sizes) - 1), max(h for _, h in sizes)


def place(part, rows, x, y, region):
    """Place a part at its lower left corner. Its lanes and risers stay within region (x0, x1)."""
    if isinstance(part, str):
        rows[part].place(x, y, region)
        return [rows[part]]
    placed = []
    total, _ = size(part, rows)
    for child in part.parts:
        width, height = size(child, rows)
        if isinstance(part, Stack):
            shift = total - width if part.align == "right" else 0.0
            placed += place(child, rows, x + shift, y, region)
            y += height + ROW_SPACE
        else:
            placed += place(child, rows, x, y, (x, x + width))
            x += width + COLUMN_GAP
    return placed


def gap(left, right):
    if left.kind in ("cap", "res") or right.kind in ("cap", "res"):
        return CAP_GAP
    if left.well != right.well:
        return WELL_GAP
    if "tap" in left.kind or "tap" in right.kind:
        return TAP_GAP
    return GAP


def lane_offsets(nets):
    """Centre of each lane from the channel's edge next to its row, in order."""
    offsets, at, previous = {}, FIRST_LANE, None
    for net in nets:
        if previous is not None:
            at += max(LANE_SPACE, QUIET.get(previous, 0.0), QUIET.get(net, 0.0))
        width = WIDE.get(net, LANE)
        offsets[net] = at + width / 2 - LANE / 2
        at += width
        previous = net
    return offsets, at


def global_net(block, net, mappings):
    """A block's net by its name in the top cell: a port's outer net, else block/net."""
    if "/" in net:
        block, net = net.split("/", 1)
    if not block:
        return net
    return mappings[block].get(net, f"{block}/{net}")


def element(block, entry, devices, mappings):
    """The element of one table entry, and the device that it places (None for taps and dummies)."""
    name, _, option = entry.partition(":")
    if name in ("tap", "dummy"):
        name, option = option, name
    if option not in ("", "flip", "tap", "dummy"):
        raise SystemExit(f"{entry}: unknown option {option}")
    if option == "tap":
        return Tap("", global_net(block, name, mappings)), None
    if "/" in name:
        block, name = name.split("/", 1)
    key = (block, name)
    if key not in devices:
        raise SystemExit(f"{block or TOP}/{name} is in the tables but not in the netlists")
    device = devices[key]
    if option == "dummy":
        return Mos(device, [device.nets[3]] * 4), None
    if device.model == "cap_cmim":
        return Cap(device, device.nets), key
    if device.model == "rhigh":
        return Res(device, device.nets), key
    mos = Mos(device, device.nets)
    mos.flip = option == "flip"
    return mos, key


def build_rows(devices, mappings):
    rows, placed = {}, set()
    for block, table in BLOCKS:
        for spec in table:
            elements = []
            for entry in spec["elements"]:
                part, key = element(block, entry, devices, mappings)
                if key in placed:
                    raise SystemExit(f"{key[0] or TOP}/{key[1]} is placed twice")
                if key:
                    placed.add(key)
                elements.append(part)
            tap = "ptap" if any(part.kind == "nmos" for part in elements) else "ntap"
            tallest = max(part.height for part in elements)
            for part in elements:
                if isinstance(part, Tap):
                    tall = tallest > TAP_REACH or spec.get("tall_taps", False)
                    part.set_kind(tap, tallest if tall else 0.78)
            below = [global_net(block, net, mappings) for net in spec["below"]]
            above = [global_net(block, net, mappings) for net in spec["above"]]
            if spec["name"] in rows:
                raise SystemExit(f"row {spec['name']} is named twice")
            rows[spec["name"]] = Row(spec["name"], block, elements, below, above)
    missing = sorted(f"{b or TOP}/{n}" for b, n in set(devices) - placed)
    if missing:
        raise SystemExit("not placed: " + " ".join(missing))

    # Check that resistor bodies sit on the substrate net
    substrate = {e.net for row in rows.values() for e in row.elements if e.kind == "ptap"}
    for row in rows.values():
        for part in row.elements:
            if part.kind == "res" and part.bulk not in substrate:
                raise SystemExit(f"{part.device.name}: body on {part.bulk}, but the substrate is tied to "
                                 + " ".join(sorted(substrate)))
    return rows


def floorplan_rows(part):
    if isinstance(part, str):
        return [part]
    return [name for child in part.parts for name in floorplan_rows(child)]


class Joins:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


def draw(devices, mappings):
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell(TOP)
    rows = build_rows(devices, mappings)
    joins = Joins()
    lanes = defaultdict(list)      # net: [(y, x0, x1, width)]
    pin_nodes = defaultdict(list)  # net: [node]

    # Place the floorplan
    names = floorplan_rows(FLOORPLAN)
    for name in sorted(set(names)):
        if name not in rows:
            raise SystemExit(f"row {name} is in the floorplan but in no table")
        if names.count(name) > 1:
            raise SystemExit(f"row {name} is in the floorplan twice")
    left_out = sorted(set(rows) - set(names))
    if left_out:
        raise SystemExit("rows not in the floorplan: " + " ".join(left_out))
    width, _ = size(FLOORPLAN, rows)
    placed = place(FLOORPLAN, rows, 0.0, 0.0, (0.0, width))

    # Draw the elements, their pins and the joins between neighbours
    for row in placed:
        spans = defaultdict(list)
        for index, (element, x) in enumerate(zip(row.elements, row.xs)):
            element.draw(kit, top, x, row.base)
            for number, pin in enumerate(element.pins()):
                node = (row.name, index, number)
                pin_nodes[pin.net].append(node)
                side = pick_side(row, pin)
                if side is None:
                    continue
                lane = row.lane_y[(side, pin.net)]
                joins.join(node, ("lane", row.name, side, pin.net))
                stub(top, x + pin.x, row.base, pin, side, lane)
                spans[(side, pin.net)].append(x + pin.x)
            # join facing strips on one net
            left = row.elements[index - 1] if index else None
            if isinstance(left, Mos) and isinstance(element, Mos) and left.outer()[1] == element.outer()[0]:
                lx = row.xs[index - 1] + left.width - STRIP
                height = min(0.3, left.height, element.height)
                box(top, "Metal1", lx - STUB / 2, row.base, x + STRIP + STUB / 2, row.base + height)
                joins.join((row.name, index - 1, left.ng), (row.name, index, 0))
        row.spans = spans
        wells_and_implants(top, row)

    # Lanes, risers and bridges, clear of the capacitors' via stacks
    metal3, metal4 = obstacles(top, "Metal3"), obstacles(top, "Metal4")
    for net in sorted({net for row in placed for (_, net) in row.lane_y}):
        entries = [(row, side) for row in placed for (side, n) in row.lane_y if n == net]
        risers = {}
        if len(entries) > 1:
            risers = connect(top, net, entries, metal3, metal4)
            for row, side in entries:
                joins.join(("lane", row.name, side, net), ("riser", net))
        for row, side in entries:
            lane_y = row.lane_y[(side, net)]
            width = WIDE.get(net, LANE)
            riser_x = risers.get((row.name, side))
            here = row.spans.get((side, net), []) + ([riser_x] if riser_x is not None else [])
            if not here:
                print(f"note: lane {net} below/above {row.name} reaches no pin")
                continue
            reach = max(0.3, width / 2 + 0.1)
            x0, x1 = min(here) - reach, max(here) + reach
            box(top, "Metal2", x0, lane_y - width / 2, x1, lane_y + width / 2)
            if riser_x is not None:
                half = width / 2
                cuts(top, "Via2", riser_x - half, lane_y - half, riser_x + half, lane_y + half)
            lanes[net].append((lane_y, x0, x1, width))

    check(pin_nodes, joins)

    # Thick gate oxide over every device
    active = db.Region(top.begin_shapes_rec(layout.layer(*L["Activ"])))
    frame = active.bbox().enlarged(nm(1.0), nm(1.0))
    top.shapes(layout.layer(*L["ThickGateOx"])).insert(frame)

    # Labels on the ports and probed nets
    for net in PORTS + PROBED:
        if net not in lanes:
            raise SystemExit(f"{net} has no lane to carry its label")
        lane_y, x0, x1, width = lanes[net][0]
        text = db.Text(net, db.Trans(db.Point(nm((x0 + x1) / 2), nm(lane_y))))
        top.shapes(layout.layer(*L["Metal2.text"])).insert(text)

    return layout, placed


def obstacles(cell, layer):
    """Boxes (x0, x1, y0, y1, space) in um of what is already drawn on a layer."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*L[layer]))).merged()
    return [(b.left * layout.dbu, b.right * layout.dbu, b.bottom * layout.dbu, b.top * layout.dbu, 0.0)
            for b in (polygon.bbox() for polygon in region.each())]


def free(boxes, x0, x1, y0, y1, space):
    """True when a box keeps its space, and the space of each box drawn, from every box drawn."""
    for b0, b1, c0, c1, keep in boxes:
        clearance = max(space, keep)
        if not (x1 + clearance <= b0 or x0 - clearance >= b1 or y1 + clearance <= c0 or y0 - clearance >= c1):
            return False
    return True


def groups_by_region(entries, margin):
    """Lanes that one riser can reach, with the x range that they share."""
    groups = []
    for row, side in sorted(entries, key=lambda entry: entry[0].region):
        low, high = row.region[0] + margin, row.region[1] - margin
        if groups and min(high, groups[-1][1][1]) - max(low, groups[-1][1][0]) >= 0:
            members, (x0, x1) = groups[-1]
            groups[-1] = (members + [(row, side)], (max(low, x0), min(high, x1)))
        else:
            groups.append(([(row, side)], (low, high)))
    return groups


def connect(cell, net, entries, metal3, metal4):
    """Draw a riser for each group of a net's lanes, and a bridge between the risers of several groups.
    Return the riser's x for each lane, keyed by (row, side)."""
    width, bridge = WIDE.get(net, RISER), WIDE.get(net, BRIDGE)
    keep = QUIET.get(net, 0.0)
    groups = []
    for members, (x0, x1) in groups_by_region(entries, width / 2 + 0.4):
        ys = [row.lane_y[(side, net)] for row, side in members]
        xs = [x for row, side in members for x in row.spans.get((side, net), [])]
        preferred = sum(xs) / len(xs) if xs else (x0 + x1) / 2
        groups.append((members, min(ys), max(ys), preferred, (x0, x1)))

    levels = [None] if len(groups) == 1 else bridge_levels(groups)
    for level in levels:
        risers = []
        for members, low, high, preferred, span in groups:
            if level is not None:
                low, high = min(low, level), max(high, level)
            extent = (low - width / 2 - 0.1, high + width / 2 + 0.1)
            x = choose_column(metal3, preferred, span, extent, width, max(RISER_SPACE, keep))
            if x is None:
                break
            risers.append((x, extent))
        else:
            if level is not None:
                xs = [x for x, _ in risers]
                reach = (min(xs) - width / 2, max(xs) + width / 2, level - bridge / 2, level + bridge / 2)
                if not free(metal4, *reach, max(BRIDGE_SPACE, keep)):
                    continue
                metal4.append(reach + (keep,))
                box(cell, "Metal4", reach[0], reach[2], reach[1], reach[3])
                for x in xs:
                    cuts(cell, "Via3", x - width / 2, level - bridge / 2, x + width / 2, level + bridge / 2)
            for x, (y0, y1) in risers:
                metal3.append((x - width / 2, x + width / 2, y0, y1, keep))
                box(cell, "Metal3", x - width / 2, y0, x + width / 2, y1)
            return {(row.name, side): x for (members, *_), (x, _) in zip(groups, risers) for row, side in members}
    raise SystemExit(f"no room for the risers of {net}")


def bridge_levels(groups):
    """Heights for a bridge, those that add the least riser first."""
    spans = [(low, high) for _, low, high, _, _ in groups]

    def added(y):
        return sum(max(0.0, low - y, y - high) for low, high in spans)
    bottom, top = min(low for low, _ in spans), max(high for _, high in spans)
    levels = [round((bottom - 10.0 + 0.3 * step) / GRID) * GRID for step in range(int((top - bottom + 20.0) / 0.3))]
    least = min(added(y) for y in levels)
    best = [y for y in levels if added(y) <= least + 1e-6]
    centre = sum(best) / len(best)
    return sorted(levels, key=lambda y: (round(added(y), 1), abs(y - centre)))[:600]


def pick_side(row, pin):
    """The channel that a pin drops to: the one holding its net, below first for strips."""
    sides = [side for side in ("below", "above") if (side, pin.net) in row.lane_y]
    if pin.fixed:
        sides = [side for side in sides if side == pin.fixed]
    if not sides:
        return None
    if len(sides) == 2 and pin.gate:
        return "above"
    return sides[0]


def stub(cell, x, base, pin, side, lane):
    """Metal1 from a pin to its lane, with a gate contact where needed, and a Via1 on the lane."""
    half = STUB / 2
    if side == "above":
        start = base + pin.high - (0.0 if pin.gate or pin.low == pin.high else 0.1)
        if pin.gate:
            box(cell, "GatPoly", x - (pin.x - pin.poly[0]), start, x + (pin.poly[1] - pin.x), start + 0.40)
            box(cell, "Cont", x - 0.08, start + 0.16, x + 0.08, start + 0.32)
            start += 0.11
        box(cell, "Metal1", x - half, start, x + half, lane + 0.145)
    else:
        start = base + pin.low + (0.0 if pin.gate or pin.low == pin.high else 0.1)
        if pin.gate:
            box(cell, "GatPoly", x - (pin.x - pin.poly[0]), start - 0.40, x + (pin.poly[1] - pin.x), start)
            box(cell, "Cont", x - 0.08, start - 0.32, x + 0.08, start - 0.16)
            start -= 0.11
        box(cell, "Metal1", x - half, lane - 0.145, x + half, start)
    box(cell, "Metal1", x - 0.105, lane - 0.145, x + 0.105, lane + 0.145)
    box(cell, "Via1", x - CUT / 2, lane - CUT / 2, x + CUT / 2, lane + CUT / 2)


def wells_and_implants(cell, row):
    """One NWell over each run of one well net, and pSD over each run of PMOS between taps."""
    if row.kind != "p":
        return
    for layer, same, margin, end in (("NWell", lambda e: e.well, 0.62, 0.62), ("pSD", lambda e: (e.kind, e.well), 0.18, 0.4)):
        runs = []
        for element, x in zip(row.elements, row.xs):
            if runs and same(runs[-1][-1][0]) == same(element):
                runs[-1].append((element, x))
            else:
                runs.append([(element, x)])
        for members in runs:
            if layer == "pSD" and members[0][0].kind != "pmos":
                continue
            x0, x1 = members[0][1], members[-1][1] + members[-1][0].width
            height = max(e.height for e, _ in members)
            box(cell, layer, x0 - margin, row.base - end, x1 + margin, row.base + height + end)


def choose_column(metal3, preferred, span, extent, width, space):
    """The free riser position nearest the preferred x within span, on a 0.05 um grid, or None."""
    low, high = span
    start = min(max(preferred, low), high)
    for step in range(int((high - low) / 0.3) + 2):
        for sign in (1, -1):
            x = round((start + sign * step * 0.3) / 0.05) * 0.05
            if low <= x <= high and free(metal3, x - width / 2, x + width / 2, extent[0], extent[1], space):
                return x
    return None


def far_from_ties(cell, reach=TIE_REACH):
    """Boxes (x0, y0, x1, y1) in um of the parts of N+Activ outside NWell that lie farther than
    reach from every substrate tie (pSD Activ outside NWell). The kit's latch-up rule LU.b holds
    any portion of N+Activ to this reach, so a long device whose ends are near ties but whose
    middle is not breaks it; the kit's deck flags only a shape with no part in reach. The reach
    is a 128-sided polygon inside the circle, so it reaches no farther than the rule, to the nanometre."""
    layout = cell.layout()

    def layer(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*L[name])))

    activ, psd = layer("Activ"), layer("pSD")
    substrate = db.Region(cell.bbox()) - layer("NWell") - layer("PWell.block")
    ties = (activ & psd) & substrate
    nactiv = (activ - psd - layer("nSD.block")) & substrate
    radius = reach / layout.dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 128)),
                                round(radius * math.sin(2 * math.pi * k / 128))) for k in range(128)])
    far = (nactiv - ties.minkowski_sum(disc)).merged()
    return [(b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu)
            for b in (polygon.bbox() for polygon in far.each())]


def check(pin_nodes, joins):
    """Stop when a net's pins are not joined by lanes, risers and strips."""
    broken = []
    for net, nodes in sorted(pin_nodes.items()):
        groups = {joins.find(node) for node in nodes}
        if len(groups) > 1:
            broken.append(net)
    if broken:
        raise SystemExit("nets left in pieces (give them lanes): " + " ".join(broken))


def main():
    devices, mappings = flatten(read_circuits(SPICE))
    layout, rows = draw(devices, mappings)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    far = far_from_ties(layout.top_cell())
    if far:
        raise SystemExit(f"wrote {OUTPUT.relative_to(ROOT)}, but {len(far)} parts of N+Activ lie farther than "
                         f"{TIE_REACH:g} um from a substrate tie (LU.b), at "
                         + ", ".join(f"({(x0 + x1) / 2:.2f}, {(y0 + y1) / 2:.2f})" for x0, y0, x1, y1 in far))
    box_um = layout.top_cell().dbbox()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {len(devices)} devices in {len(rows)} rows, "
          f"{box_um.width():.1f} um by {box_um.height():.1f} um")


if __name__ == "__main__":
    main()
