"""The model's parameters at one corner, from block simulations through the sign-off's header and netlist."""
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

import blocks
import converter
import array_netlist

UNIT_SEEDS = (11, 12, 13)
OFFSET_SEEDS = (21, 22, 23, 24, 25)
TOP_LEVEL = os.path.join(blocks.ROOT, "spice", "gist_sar.spice")
COMPARATOR_NETS = ("tm", "ts", "ref", "refs")

# the array's own threshold path (model/decks/array_steps.sp): decision, cycle, node, and the q it takes;
# the residue is read on tm against ref, and on ts against refs at the D3 re-check
STEP_PATH = ((1, 3, 0.5, 0), (2, 4, 0.25, 1), (3, 5, 0.5, 0), (4, 6, 0.375, 1),
             (6, 8, 0.4375, 1), (8, 10, 0.46875, 1), (10, 12, 0.484375, 1), (12, 14, 0.4921875, 1))
STEP_INPUTS = (0.595, 0.52)
# D2 is read 2 LSB either side of its node, where the chain sits near vcm: 47 LSB below it, at ss and -40 C its
# junction switch cannot finish sharing until later decisions bring the chain back up
STEP_PAIRS = {2: (0.309375, 0.290625)}
# the path that re-checks at every chance (model/decks/array_rechecks.sp): the re-checks D5 to D11, read on ts
# against refs, at the inputs 172.25 and 164.25 LSB
RECHECK_PATH = ((5, 7, 0.75, 0), (7, 9, 0.625, 1), (9, 11, 0.6875, 0), (11, 13, 0.65625, 1))
RECHECK_FORCED = {1: 1, 2: 0, 3: 1, 4: 1, 5: 0, 6: 0, 7: 1, 8: 1, 9: 0, 10: 0, 11: 1, 12: 1}
RECHECK_INPUTS = (172.25 / 256, 164.25 / 256)    # fractions of vref
# D13 is on neither path and takes the error of D12
BORROWED = {13: 12}


class ParameterError(Exception):
    pass


# what a failed block run or a garbled input raises
FAILURES = (blocks.BlockError, ParameterError, OSError, ValueError)


@dataclass
class Parameters:
    array: object
    unit_cap: float
    unit_sigma: float
    offsets: np.ndarray               # trip points, one row a seed: main path, secondary path
    noise: float
    cin: dict
    wire: dict
    shift_lsb: dict
    step_table: list = field(default_factory=list)
    vref: float = 1.2
    temp_c: float = 27.0
    level: float = 0.0                # the level the tops and references sample, V

    def settings(self, offsets=None, noise=True, kt_c=True, shift=True):
        main, secondary = self.offsets.mean(axis=0) if offsets is None else offsets
        return converter.Settings(vref=self.vref, temp_c=self.temp_c, offset_main=main, offset_secondary=secondary,
                                  noise=self.noise if noise else 0.0, kt_c=kt_c,
                                  shift_lsb=dict(self.shift_lsb) if shift else {})

    def drawn_offsets(self, rng):
        """One sample's trip points: the main path's from the seeds' spread, the secondary's as the main's
        plus a draw of the seeds' difference between the paths."""
        if len(self.offsets) < 2:
            raise ParameterError("trip points of fewer than two seeds have no spread to draw from")
        main = rng.normal(self.offsets[:, 0].mean(), self.offsets[:, 0].std(ddof=1))
        difference = self.offsets[:, 1] - self.offsets[:, 0]
        return main, main + rng.normal(difference.mean(), difference.std(ddof=1))

    def report(self):
        lines = [f"unit capacitor {self.unit_cap * 1e15:.3f} fF, mismatch sigma {self.unit_sigma * 100:.4f} % "
                 f"({len(UNIT_SEEDS)} seeds of {blocks.UNIT_DECK_COUNT} units)",
                 f"tops and references sample vcm = {self.level:.3f} V"]
        if len(self.offsets) > 1:
            columns = (("main path", self.offsets[:, 0]), ("secondary path", self.offsets[:, 1]),
                       ("secondary less main", self.offsets[:, 1] - self.offsets[:, 0]))
            lines.append(f"comparator trip points over {len(self.offsets)} seeds (mV):")
            for name, values in columns:
                lines.append(f"  {name:19s} " + " ".join(f"{v * 1e3:+6.2f}" for v in values)
                             + f", mean {values.mean() * 1e3:+.2f}, sigma {values.std(ddof=1) * 1e3:.2f}")
        else:
            lines.append(f"comparator trip points {self.offsets[0, 0] * 1e3:+.3f} mV main, "
                         f"{self.offsets[0, 1] * 1e3:+.3f} mV secondary (no mismatch)")
        lines.append(f"comparator noise {self.noise * 1e6:.0f} uV rms a preamp, {self.noise / np.sqrt(2) * 1e6:.0f} "
                     f"uV at D13 with both (an estimate from .noise)")
        lines.append("comparator input capacitance: " + ", ".join(f"{net} {self.cin[net] * 1e15:.2f} fF"
                                                                 for net in COMPARATOR_NETS))
        lines.append("wire loads from the analog top: " + ", ".join(f"{net} {self.wire[net] * 1e15:.1f} fF"
                                                                    for net in COMPARATOR_NETS))
        index = self.array.index
        fixed = {net: self.array.total[index[net]] - self.array.to_plate[index[net]].sum() for net in ("tm", "ts")}
        lines.append("comparator nodes with their input devices and wires:")
        for net in ("tm", "ts"):
            lines.append(f"  {net:4s} {self.array.total[index[net]] * 1e15:.2f} fF, {fixed[net] * 1e15:.2f} fF of it "
                         f"not to its plates ({fixed[net] / self.unit_cap:.3f} Cu)")
        total = {net: self.array.total[index[net]] * 1e15 for net in ("ref", "refs", "top")}
        lines.append(f"  ref  {total['ref']:.2f} fF, refs {total['refs']:.2f} fF; join node top {total['top']:.2f} fF, "
                     f"held on the reset bus but at D13")
        for net in self.array.tops:
            i = index[net]
            lines.append(f"  {net:4s} total {self.array.total[i] * 1e15:9.2f} fF, to its plates "
                         f"{self.array.to_plate[i].sum() * 1e15:9.2f} fF ({int(self.array.units[i].sum())} units), "
                         f"to other tops {self.array.coupling[i].sum() * 1e15:6.3f} fF")
        lines.append("systematic threshold error of each decision (LSB), the array with its switches and "
                     "comparator less the charge model on the same path:")
        for decision, simulated, modelled in self.step_table:
            lines.append(f"  D{decision:<2d} simulated {simulated:+.3f}, charge model {modelled:+.3f}, "
                         f"taken {simulated - modelled:+.3f}")
        borrowed = ", ".join(f"D{k} from D{v}" for k, v in BORROWED.items())
        lines.append(f"  on neither path: {borrowed}")
        return lines


def wire_loads(path=TOP_LEVEL, nets=COMPARATOR_NETS):
    """Estimated wire capacitance from each comparator input to ground in the analog top, F; every net must
    have one."""
    loads = {}
    with open(path) as handle:
        for line in handle:
            words = line.split("$", 1)[0].split()
            if len(words) >= 4 and words[0].lower().startswith("c") and words[1] in nets:
                match = re.match(r"^([0-9.eE+-]+)f$", words[3])
                if not match:
                    raise ParameterError(f"{path}: capacitance not in fF: {line.strip()}")
                loads[words[1]] = loads.get(words[1], 0.0) + float(match.group(1)) * 1e-15
    missing = [net for net in nets if net not in loads]
    if missing:
        raise ParameterError(f"{path}: no wire load on {' '.join(missing)}")
    return loads


def array_from(parsed, total, coupling, to_plate, unit_cap):
    plates = parsed.plates
    if len(plates) != converter.GROUPS:
        raise ParameterError(f"{len(plates)} plates in the netlist, the search drives {converter.GROUPS}")
    units = np.zeros((len(parsed.tops), len(plates)))
    for (top, plate), count in parsed.units.items():
        if top in parsed.tops and plate in plates:
            units[parsed.tops.index(top), plates.index(plate)] = count
    gates = [*converter.MAIN_GATES.values(), *converter.SECONDARY_GATES.values(), "stm_b", "sts_b", "nrst_b"]
    switches = {gate: parsed.joined_by(gate) for gate in gates}
    return converter.Array(parsed.tops, total, coupling, to_plate, units, switches, unit_cap)


def step_errors(residues, inputs, vref, pairs=STEP_PAIRS, path=STEP_PATH):
    """Threshold error (LSB) of each decision of a path from its residues at two inputs, its own pair of
    inputs where it has one."""
    lsb = vref / 256
    errors = {}
    for decision, cycle, node, _ in path:
        own = pairs.get(decision, inputs)
        first, second = residues[cycle]
        gain = (first - second) / (own[1] - own[0])
        if gain <= 0:
            raise ParameterError(f"D{decision}: residue does not fall as the input rises")
        errors[decision] = (first / gain - (node * vref - own[0])) / lsb
    return errors


def modelled_steps(array, vref, temp_c, path=STEP_PATH, inputs=STEP_INPUTS, pairs=STEP_PAIRS, forced=None):
    """Residues of the charge model on a path, as {cycle: (r1, r2)}; the inputs are in volts."""
    if forced is None:
        forced = {decision: q for decision, _, _, q in path}
    settings = converter.Settings(vref=vref, temp_c=temp_c)
    residues = {}
    for decision, cycle, _, _ in path:
        for vin in pairs.get(decision, inputs):
            engine = converter.Engine(array, np.array([vin]), settings)
            converter.redundant(engine, forced={k: forced.get(k, 1) for k in range(1, 14)})
            residues.setdefault(cycle, []).append(float(engine.residues[decision][0]))
    return {cycle: tuple(values) for cycle, values in residues.items()}


def measure(corner, mismatch=True):
    """Every parameter at one corner; mismatch=False takes the comparator's nominal trip points."""
    parsed = array_netlist.read(corner.netlist)
    units = blocks.unit_capacitors(corner, UNIT_SEEDS, parsed.unit_size)
    unit_cap, unit_sigma = units.mean(), units.std(ddof=1) / units.mean()
    steps, level = blocks.array_steps(corner)
    rechecks = blocks.array_rechecks(corner)
    total, coupling, to_plate = blocks.array_capacitances(corner, parsed, level)
    array = array_from(parsed, total, coupling, to_plate, unit_cap)

    noise, cin = blocks.comparator_noise(corner)
    wire = wire_loads()
    for net in COMPARATOR_NETS:
        array = array.loaded(net, cin[net] + wire[net])

    if mismatch:
        offsets = blocks.comparator_offsets(corner, OFFSET_SEEDS)
    else:
        offsets = blocks.comparator_offsets(corner, OFFSET_SEEDS[:1], mismatch=False)

    simulated = step_errors(steps, STEP_INPUTS, corner.vref)
    modelled = step_errors(modelled_steps(array, corner.vref, corner.temp_c), STEP_INPUTS, corner.vref)
    recheck_inputs = tuple(fraction * corner.vref for fraction in RECHECK_INPUTS)
    simulated.update(step_errors(rechecks, recheck_inputs, corner.vref, pairs={}, path=RECHECK_PATH))
    modelled.update(step_errors(modelled_steps(array, corner.vref, corner.temp_c, RECHECK_PATH, recheck_inputs, {},
                                               RECHECK_FORCED),
                                recheck_inputs, corner.vref, pairs={}, path=RECHECK_PATH))
    shift = {decision: simulated[decision] - modelled[decision] for decision in simulated}
    shift.update({decision: shift[source] for decision, source in BORROWED.items()})
    table = [(decision, simulated[decision], modelled[decision]) for decision in sorted(simulated)]
    return Parameters(array, unit_cap, unit_sigma, offsets, noise, cin, wire, shift, table,
                      corner.vref, corner.temp_c, level)


def at_this_corner(tool, mismatch=True):
    """Name of the sign-off's corner and the parameters measured there, printed; None after a failure."""
    try:
        corner = blocks.Corner.from_environment()
        parameters = measure(corner, mismatch)
    except FAILURES as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return None, None
    name = os.environ.get("SIGNOFF_CORNER", "corner")
    print(f"{tool} at {name}: parameters from block runs at this corner" + ("" if mismatch else ", no mismatch"))
    for line in parameters.report():
        print(line)
    return name, parameters
