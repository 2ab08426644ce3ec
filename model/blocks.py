"""Block simulations that give the model its parameters, run through the sign-off's header and netlist."""
import math
import os
import re
import subprocess

import numpy as np

import array_netlist

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECKS = os.path.join(HERE, "decks")
SPINIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "ngspice", "spinit")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AC_HZ = 1e6
UNIT_DECK_COUNT = 16
TRIP_POINT_GRID = 0.3125e-3           # comp_offset.sp reads a trip point on this grid


class BlockError(Exception):
    pass


class Corner:
    """Where the block runs take their models and cells: the sign-off's header and netlist, and a work folder."""

    def __init__(self, header, netlist, folder, temp_c, vref=1.2, vdd=1.8):
        for path in (header, netlist):
            if not path or not os.path.exists(path):
                raise BlockError(f"missing: {path}")
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.folder = os.path.abspath(folder)
        self.temp_c = float(temp_c)
        self.vref = float(vref)
        self.vdd = float(vdd)
        os.makedirs(self.folder, exist_ok=True)

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError(f"not set: {' '.join(missing)}")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                   os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VREF"], os.environ["SIGNOFF_VDD"])


def render(template, **values):
    with open(os.path.join(DECKS, template)) as handle:
        text = handle.read()
    values.setdefault("ROOT", ROOT)
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BlockError(f"{template}: {' '.join(sorted(set(left)))} not filled in")
    return text


def simulate(corner, name, deck):
    """Run one deck in its own folder with one thread; return what ngspice printed."""
    folder = os.path.join(corner.folder, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    if not os.path.exists(SPINIT):
        raise BlockError(f"missing: {SPINIT}")
    with open(SPINIT) as source, open(os.path.join(folder, ".spiceinit"), "w") as target:
        target.write(source.read())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}; see {folder}/run.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "gmin" not in line.lower():
            raise BlockError(f"{name}: {line.strip()}; see {folder}/run.log")
    return result.stdout


def printed(text, name):
    """The value of a line 'name = number'; exactly one such line must be there."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BlockError(f"{name}: {len(found)} values printed, expected one")
    value = float(found[0])
    if not math.isfinite(value):
        raise BlockError(f"{name}: {found[0]}")
    return value


# unit capacitor

def unit_capacitors(corner, seeds, size):
    """Capacitance of UNIT_DECK_COUNT units for each seed, in F, one row a seed."""
    rows = []
    for seed in seeds:
        deck = render("unit_cap.sp", SEED=seed, HEADER=corner.header, W=f"{size[0]:g}", L=f"{size[1]:g}")
        text = simulate(corner, f"unit_cap_seed{seed}", deck)
        rows.append([printed(text, f"c{k}_ff") * 1e-15 for k in range(1, UNIT_DECK_COUNT + 1)])
    values = np.array(rows)
    if len(seeds) > 1 and any(np.array_equal(values[0], row) for row in values[1:]):
        raise BlockError("unit_cap: two seeds gave the same draws")
    if np.ptp(values) == 0:
        raise BlockError("unit_cap: every unit came out the same, so no mismatch was drawn")
    return values


# comparator

def comparator_offsets(corner, seeds, mismatch=True):
    """Trip point (V) of the main and the secondary path for each seed, one row a seed."""
    rows = []
    for seed in seeds:
        deck = render("comp_offset.sp", SEED=seed, HEADER=corner.header, MISMATCH=int(mismatch))
        text = simulate(corner, f"comp_offset_seed{seed}" if mismatch else "comp_offset_nominal", deck)
        rows.append([printed(text, "offset_m_mv") * 1e-3, printed(text, "offset_s_mv") * 1e-3])
    values = np.array(rows)
    if mismatch and len(rows) > 1 and any(np.ptp(values[:, path]) < TRIP_POINT_GRID / 2 for path in (0, 1)):
        raise BlockError("comp_offset: every seed gave the same trip point on one path, so its spread is below "
                         "the deck's grid")
    return values


def comparator_noise(corner):
    """Input-referred noise of one preamp (V rms, an estimate from .noise) and the input capacitance on
    tm, ts, ref and refs (F)."""
    text = simulate(corner, "comp_noise", render("comp_noise.sp", HEADER=corner.header))
    noise = printed(text, "noise_uv") * 1e-6
    cin = {net: printed(text, f"cin_{name}_ff") * 1e-15
           for net, name in (("tm", "m"), ("ts", "s"), ("ref", "rm"), ("refs", "rs"))}
    if noise <= 0 or min(cin.values()) <= 0:
        raise BlockError(f"comp_noise: noise {noise} V, capacitances {cin} F")
    return noise, cin


# array

def array_deck(corner, parsed, level):
    """AC deck of the flat array: every top net and plate on its own source, every switch off, the tops and
    their reset bus at the level they sample (V)."""
    tops, plates = parsed.tops, parsed.plates
    lines = ["* array_caps: capacitance of every top net to every other net, switches off",
             f".include {corner.header}", "", "* the array's body, flat, so that its top nets are reachable"]
    lines += parsed.body
    lines += ["", "* static nets", f"vvrst vrst 0 {level:.4f}", "vvdda vdda 0 {vdd}", "vvssa vssa 0 0"]
    lines += [f"v{gate} {gate} 0 {{vdd}}" for gate in array_netlist.GATES if gate in parsed.ports]
    lines += ["", "* tops at the reset level and plates low, each driven in turn"]
    lines += [f"vn_{net} {net} 0 dc {level:.4f} ac 0" for net in tops]
    lines += [f"vp_{net} {net} 0 dc 0 ac 0" for net in plates]
    lines += ["", ".control", "set num_threads=1", "op"]
    sources = [f"vn_{net}" for net in tops] + [f"vp_{net}" for net in plates]
    for net in tops:
        lines.append(f"alter @vn_{net}[acmag]=1")
        lines.append(f"ac lin 1 {AC_HZ:g} {AC_HZ:g}")
        for source in sources:
            sign = "-" if source == f"vn_{net}" else ""
            lines.append(f"let c_{net}__{source[3:]} = imag({sign}i({source}))/(2*pi*{AC_HZ:g})")
            lines.append(f"print c_{net}__{source[3:]}")
        lines.append(f"alter @vn_{net}[acmag]=0")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_capacitances(corner, parsed, level):
    """Capacitance from each top net to itself (its total) and to every other top net and plate, in F, with
    the tops at level (V)."""
    text = simulate(corner, "array_caps", array_deck(corner, parsed, level))
    tops, plates = parsed.tops, parsed.plates
    total = np.zeros(len(tops))
    coupling = np.zeros((len(tops), len(tops)))
    to_plate = np.zeros((len(tops), len(plates)))
    for i, net in enumerate(tops):
        total[i] = printed(text, f"c_{net}__{net}")
        for j, other in enumerate(tops):
            if other != net:
                coupling[i, j] = printed(text, f"c_{net}__{other}")
        for k, plate in enumerate(plates):
            to_plate[i, k] = printed(text, f"c_{net}__{plate}")
    if np.any(total <= 0):
        raise BlockError("array_caps: a top net with no capacitance")
    coupling = (coupling + coupling.T) / 2
    return total, coupling, to_plate


def residue_run(corner, template, prefix, count):
    """Run a residue deck; return {cycle: (r1, r2)} from its `PREFIXcycle C: residue1 .. residue2 ..` lines and the
    level that the tops and references sampled (V). A missing line or an implausible level fails."""
    name = template.removesuffix(".sp")
    text = simulate(corner, name, render(template, HEADER=corner.header, NETLIST=corner.netlist))
    found = re.findall(rf"^{prefix}cycle ({NUMBER}): residue1 ({NUMBER}) residue2 ({NUMBER}) strobe ({NUMBER}) ns",
                       text, re.MULTILINE)
    if len(found) != count:
        raise BlockError(f"{name}: {len(found)} cycles read, expected {count}")
    level = printed(text, "vcm_level")
    if not 0.5 < level < corner.vref:
        raise BlockError(f"{name}: the tops sampled {level} V")
    return {int(float(cycle)): (float(r1), float(r2)) for cycle, r1, r2, _ in found}, level


def array_steps(corner):
    """Residue on the compared top at each strobe of the array's own path, for the two inputs that read each
    decision, {cycle: (r1, r2)}, and the level that the tops and references sampled (V)."""
    return residue_run(corner, "array_steps.sp", "", 8)


def array_rechecks(corner):
    """Residue on ts at the strobes of the re-checks D5 to D11 on the path that re-checks at every chance
    (model/decks/array_rechecks.sp), for its two inputs, {cycle: (r1, r2)}."""
    return residue_run(corner, "array_rechecks.sp", "alternating ", 4)[0]
