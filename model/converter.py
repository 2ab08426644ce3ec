"""Charge model of the dual junction-splitting array and its two searches, for many conversions at once.

Every top net i carries the charge Q_i = sum_j C_ij (V_i - V_j) over every net it sees. Between switch events
the charge of each group of joined nets is conserved, so after an event the voltages solve

    (S' K S) Vc = S' Q + S' G P - S' K E Vf

with K the top nets' capacitance matrix, G their capacitance to the plates P, S the membership of each net
in a joined group, and E the nets held at a forced voltage Vf (a reset). Each array's top carries its own
preamp, each against its own reference sample: main decisions compare tm with ref, re-checks ts with refs, and
D13 the two tops, joined through the join node top, with the mean of ref and refs. The join node is held at
the reset level in every other cycle. The tops are reset to vref here and to vcm in the converter: the charge
is linear in every voltage, so the level moves every top and reference alike and no residue.
"""
from dataclasses import dataclass, field, replace

import numpy as np

from search import GROUPS, MAIN_BASE, MAIN_UNITS, PARKED, SECONDARY_BASE, SECONDARY_UNITS

BOLTZMANN = 1.380649e-23
MAIN_GATES = {k: f"jm{k}_b" for k in range(2, 8)}
SECONDARY_GATES = {k: f"js{k}_b" for k in range(2, 7)}
ON_MAIN, ON_SECONDARY, ON_BOTH = 0, 1, 2
JOIN_GATES = ("stm_b", "sts_b")
PATHS = {ON_MAIN: ("tm", ("ref",)), ON_SECONDARY: ("ts", ("refs",)), ON_BOTH: ("tm", ("ref", "refs"))}


@dataclass
class Array:
    """Top nets and their capacitances in F: total to everything, couplings between them, to each plate."""
    tops: list
    total: np.ndarray
    coupling: np.ndarray
    to_plate: np.ndarray
    units: np.ndarray                 # unit capacitors from each top net to each plate
    switches: dict                    # gate -> (net, net)
    unit_cap: float                   # one unit as the kit draws it, F

    def __post_init__(self):
        self.index = {net: i for i, net in enumerate(self.tops)}
        for net in ("tm", "ts", "top", "ref", "refs"):
            if net not in self.index:
                raise ValueError(f"the array has no net {net}")
        count = len(self.tops)
        if self.coupling.shape != (count, count) or self.to_plate.shape != (count, GROUPS):
            raise ValueError("capacitance matrices do not fit the top nets and plates")

    @property
    def matrix(self):
        return np.diag(self.total) - self.coupling

    def loaded(self, net, capacitance):
        """The same array with a capacitance from net to ground added."""
        total = self.total.copy()
        total[self.index[net]] += capacitance
        return replace(self, total=total)

    def drawn(self, sigma, rng):
        """One mismatch sample: each unit's capacitance drawn with relative sigma."""
        spread = self.unit_cap * sigma * np.sqrt(self.units) * rng.standard_normal(self.units.shape)
        return replace(self, to_plate=self.to_plate + spread, total=self.total + spread.sum(axis=1))

    def groups(self, gates):
        """Joined groups of top nets with the given switches closed, as lists of indices."""
        parent = list(range(len(self.tops)))

        def find(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        for gate in gates:
            first, second = self.switches[gate]
            if first in self.index and second in self.index:
                parent[find(self.index[first])] = find(self.index[second])
        members = {}
        for i in range(len(self.tops)):
            members.setdefault(find(i), []).append(i)
        return sorted(members.values())


@dataclass
class Settings:
    vref: float = 1.2
    temp_c: float = 27.0
    offset_main: float = 0.0          # main path's trip point (tm - ref at which q changes), V
    offset_secondary: float = 0.0     # secondary path's trip point (ts - refs at which q changes), V
    noise: float = 0.0                # input noise of one preamp, V rms
    kt_c: bool = False                # sampled kT/C charge on every group that leaves a reset
    shift_lsb: dict = field(default_factory=dict)   # systematic threshold error of each decision, LSB

    def trip_point(self, place):
        """Trip point of each row's path; at D13 the latch sees the sum of both preamps, so their mean."""
        both = (self.offset_main + self.offset_secondary) / 2
        return np.choose(place, (self.offset_main, self.offset_secondary, both))

    def noise_at(self, place):
        return np.where(place == ON_BOTH, self.noise / np.sqrt(2), self.noise)


class Engine:
    """Voltages of every top net for a batch of conversions, moved event by event."""

    def __init__(self, array, vin, settings, rng=None):
        self.array = array
        self.settings = settings
        self.rng = rng if rng is not None else np.random.default_rng(0)
        self.vin = np.asarray(vin, dtype=float)
        self.count = len(self.vin)
        self.matrix = array.matrix
        self.top = array.index["top"]
        self.compared = np.array([array.index[PATHS[where][0]] for where in (ON_MAIN, ON_SECONDARY, ON_BOTH)])
        self.against = np.zeros((3, len(array.tops)))
        for where, (_, references) in PATHS.items():
            for net in references:
                self.against[where, array.index[net]] = 1 / len(references)
        self.kt = BOLTZMANN * (settings.temp_c + 273.15)
        self.voltage = np.full((self.count, len(array.tops)), settings.vref)
        self.drive = np.outer(self.vin, array.to_plate.sum(axis=1))
        self.place = np.full(self.count, ON_MAIN)
        self.junctions = ()
        self.residues = {}
        self.attenuation = {}
        self.nodes = {}
        self.places = {}
        self.decisions = {}
        self.levels = np.zeros((self.count, GROUPS), dtype=int)
        self.energy = np.zeros(self.count)

    def _settle(self, rows, gates, drive, forced=(), fresh=(), noisy_nets=()):
        """Move rows to a new switch state and new plate drive, charge conserved in every group.

        drive is G P, the charge that the plates put on each top net at its own zero volts."""
        matrix = self.matrix
        charge = self.voltage[rows] @ matrix - self.drive[rows]
        if self.settings.kt_c and noisy_nets:
            for net in noisy_nets:
                charge[:, net] += np.sqrt(self.kt * matrix[net, net]) * self.rng.standard_normal(len(charge))
        groups = [group for group in self.array.groups(gates) if not set(group) & set(forced)]
        member = np.zeros((len(self.array.tops), len(groups)))
        for column, group in enumerate(groups):
            member[group, column] = 1.0
        held = np.zeros((len(self.array.tops), len(forced)))
        for column, net in enumerate(forced):
            held[net, column] = 1.0
        own = member.T @ matrix @ member
        group_charge = charge @ member
        if self.settings.kt_c:
            for column, group in enumerate(groups):
                if set(group) & set(fresh):
                    group_charge[:, column] += (np.sqrt(self.kt * own[column, column])
                                                * self.rng.standard_normal(len(group_charge)))
        driven = drive[rows] @ member
        if forced:
            driven -= self.settings.vref * np.ones((len(rows), len(forced))) @ (member.T @ matrix @ held).T
        group_voltage = (group_charge + driven) @ np.linalg.inv(own).T
        self.voltage[rows] = group_voltage @ member.T + self.settings.vref * held.sum(axis=1)
        return groups

    def sample(self, levels):
        """Resets open with the plates on vin and every top at its reset level, then the plates take levels."""
        self.voltage[:] = self.settings.vref
        rows = np.arange(self.count)
        low = np.zeros((self.count, len(self.array.tops)))
        self._settle(rows, (), low, forced=(self.top,), fresh=range(len(self.array.tops)))
        self.drive = low
        self.levels = np.zeros_like(levels)
        self.place[:] = ON_MAIN
        self.step((), ON_MAIN, levels)

    def plate_charge(self, levels):
        """Charge on each plate's top-side capacitance, plate voltage less each top's, for every row."""
        plates = self.settings.vref * levels
        return plates * self.array.to_plate.sum(axis=0) - self.voltage @ self.array.to_plate

    def step(self, junctions, place, levels):
        """One cycle: junction switches close, the plates take levels, and at D13 the join closes.

        place is each row's comparator path. The energy drawn from vref is vref times the charge that flows
        into the plates that are on vref at the end of the cycle."""
        before = self.plate_charge(self.levels)
        place = np.broadcast_to(place, (self.count,))
        drive = self.settings.vref * levels @ self.array.to_plate.T
        joined = place == ON_BOTH
        apart = np.nonzero(~joined)[0]
        if len(apart):
            self._settle(apart, tuple(junctions), drive, forced=(self.top,))

        # top leaves its reset with the charge it held at vref beside the old plates
        gates = tuple(junctions) + JOIN_GATES
        joining = np.nonzero(joined & (self.place != ON_BOTH))[0]
        staying = np.nonzero(joined & (self.place == ON_BOTH))[0]
        if len(joining):
            self._settle(joining, gates, drive, noisy_nets=(self.top,))
        if len(staying):
            self._settle(staying, gates, drive)

        self.drive = drive
        self.place = place.copy()
        self.junctions = tuple(junctions)
        after = self.plate_charge(levels)
        self.energy += self.settings.vref * ((after - before) * levels).sum(axis=1)
        self.levels = levels.copy()

    def chain_attenuation(self, place):
        """Residue on the compared top per volt on the plates of the chain that holds it, for each row."""
        result = np.zeros(self.count)
        for where in (ON_MAIN, ON_SECONDARY, ON_BOTH):
            rows = place == where
            if not np.any(rows):
                continue
            gates = tuple(self.junctions) + (JOIN_GATES if where == ON_BOTH else ())
            group = next(g for g in self.array.groups(gates) if self.compared[where] in g)
            result[rows] = self.array.to_plate[group].sum() / self.matrix[np.ix_(group, group)].sum()
        return result

    def decide(self, index, forced=None, node=None):
        """q of every row; node (in LSB) is only recorded, for threshold errors."""
        rows = np.arange(self.count)
        residue = self.voltage[rows, self.compared[self.place]] - (self.voltage * self.against[self.place]).sum(axis=1)
        gain = self.chain_attenuation(self.place)
        self.residues[index] = residue.copy()
        self.attenuation[index] = gain
        self.places[index] = self.place.copy()
        if node is not None:
            self.nodes[index] = np.broadcast_to(node, (self.count,)).copy()
        if forced is not None:
            q = np.broadcast_to(np.asarray(forced, dtype=int), (self.count,)).copy()
        else:
            lsb = self.settings.vref / 256
            seen = residue + gain * self.settings.shift_lsb.get(index, 0.0) * lsb
            if self.settings.noise:
                seen = seen - self.settings.noise_at(self.place) * self.rng.standard_normal(self.count)
            q = (seen < self.settings.trip_point(self.place)).astype(int)
        self.decisions[index] = q
        return q


def set_section(levels, base, units, high):
    """Group levels of one section for a vector of high-unit counts, largest group first."""
    high = np.asarray(high)
    if np.any(high < 0) or np.any(high > units):
        raise ValueError(f"section of {units} units asked for {high.min()} to {high.max()} high")
    width = units.bit_length() - 1
    full = high == units
    for offset in range(width):
        levels[:, base + offset] = ((high >> (width - 1 - offset)) & 1) | full
    levels[:, base + width] = full


def redundant(engine, forced=None):
    """The redundant search as sar_ctrl runs it; forced maps a decision to the q it must take."""
    forced = forced or {}
    count = engine.count
    node = np.zeros((9, count), dtype=int)
    bit = np.zeros((8, count), dtype=int)
    levels = np.zeros((count, GROUPS), dtype=int)
    levels[:, list(PARKED)] = 1

    # D1, D2 on the main
    node[1] = 128
    main_high = np.ones(count, dtype=int)
    set_section(levels, MAIN_BASE[0], MAIN_UNITS[0], main_high)
    engine.sample(levels)
    bit[1] = engine.decide(1, forced.get(1), node[1])
    node[2] = node[1] + (2 * bit[1] - 1) * 64

    target = node[2] >> 6
    set_section(levels, MAIN_BASE[1], MAIN_UNITS[1], target - main_high)
    main_high = target
    main_joined = [MAIN_GATES[2]]
    engine.step(main_joined, ON_MAIN, levels)
    bit[2] = engine.decide(2, forced.get(2), node[2])

    secondary_high = np.zeros(count, dtype=int)
    secondary_joined = []
    for j in range(1, 6):
        # D(2j+1): S_j joins and ts re-checks node j where m_(j+1) toggled
        node[j + 2] = node[j + 1] + (2 * bit[j + 1] - 1) * (64 >> j)
        target = node[j] >> (7 - j)
        set_section(levels, SECONDARY_BASE[j - 1], SECONDARY_UNITS[j - 1], target - secondary_high)
        secondary_high = target
        if j > 1:
            secondary_joined.append(SECONDARY_GATES[j])
        toggle = bit[j + 1] != bit[j]
        engine.step(main_joined + secondary_joined, np.where(toggle, ON_SECONDARY, ON_MAIN), levels)
        recheck = engine.decide(2 * j + 1, forced.get(2 * j + 1), node[j])
        wrong = toggle & (recheck != bit[j])
        bit[j] = np.where(wrong, recheck, bit[j])
        bit[j + 1] = np.where(wrong, 1 - recheck, bit[j + 1])
        node[j + 1] = np.where(wrong, node[j] + (2 * recheck - 1) * (128 >> j), node[j + 1])
        node[j + 2] = np.where(wrong, node[j] + (2 * recheck - 1) * (64 >> j), node[j + 2])

        # D(2j+2): M_(j+2) joins
        target = node[j + 2] >> (6 - j)
        set_section(levels, MAIN_BASE[j + 1], MAIN_UNITS[j + 1], target - main_high)
        main_high = target
        main_joined.append(MAIN_GATES[j + 2])
        engine.step(main_joined + secondary_joined, ON_MAIN, levels)
        bit[j + 2] = engine.decide(2 * j + 2, forced.get(2 * j + 2), node[j + 2])

    # D13: S6 joins, the secondary re-driven to the main's count plus or minus one
    remaining = main_high + 2 * bit[7] - 1
    for section in range(5, -1, -1):
        high = np.minimum(SECONDARY_UNITS[section], remaining)
        set_section(levels, SECONDARY_BASE[section], SECONDARY_UNITS[section], high)
        remaining = remaining - high
    secondary_joined.append(SECONDARY_GATES[6])
    engine.step(main_joined + secondary_joined, ON_BOTH, levels)
    node8 = node[7] + 2 * bit[7] - 1
    last = engine.decide(13, forced.get(13), node8)
    return node8 - 1 + last


def plain(engine):
    """Plain junction-splitting search on the same array: the main alone, then both tops joined at D8."""
    count = engine.count
    levels = np.zeros((count, GROUPS), dtype=int)
    levels[:, list(PARKED)] = 1
    node = np.full(count, 128)
    main_high = np.zeros(count, dtype=int)
    joined = []
    for index in range(1, 8):
        units = 2 ** index
        high = node * units // 256
        set_section(levels, MAIN_BASE[index - 1], MAIN_UNITS[index - 1], high - main_high)
        main_high = high
        if index == 1:
            engine.sample(levels)
        else:
            joined.append(MAIN_GATES[index])
            engine.step(joined, ON_MAIN, levels)
        q = engine.decide(index, node=node)
        node = node + (2 * q - 1) * (128 >> index) if index < 7 else node + 2 * q - 1
    remaining = node - main_high
    for section in range(5, -1, -1):
        high = np.minimum(SECONDARY_UNITS[section], remaining)
        set_section(levels, SECONDARY_BASE[section], SECONDARY_UNITS[section], high)
        remaining = remaining - high
    engine.step(joined + list(SECONDARY_GATES.values()), ON_BOTH, levels)
    return node - 1 + engine.decide(8, node=node)


def convert(array, vin, settings, search=redundant, rng=None):
    """Codes of a batch of inputs (V)."""
    return search(Engine(array, vin, settings, rng))


def ideal_array(unit=50e-15, load=0.0, join=0.0, stray=1e-21):
    """An array of exact units with no parasitics but a chosen load on tm and on ts each, and on the join node.

    ref and refs are two units each to ground."""
    from search import GROUPS as count
    tops = (["tm"] + [f"tm{k}" for k in range(2, 8)] + ["ts"] + [f"ts{k}" for k in range(2, 7)]
            + ["top", "ref", "refs"])
    units = np.zeros((len(tops), count))
    for section, base in enumerate(MAIN_BASE):
        size = MAIN_UNITS[section]
        width = size.bit_length() - 1
        for offset in range(width + 1):
            units[section, base + offset] = size >> (offset + 1) if offset < width else 1
    for section, base in enumerate(SECONDARY_BASE):
        size = SECONDARY_UNITS[section]
        width = size.bit_length() - 1
        for offset in range(width + 1):
            units[7 + section, base + offset] = size >> (offset + 1) if offset < width else 1
    total = units.sum(axis=1) * unit + stray
    total[tops.index("tm")] += load
    total[tops.index("ts")] += load
    total[tops.index("top")] += join
    total[tops.index("ref")] += 2 * unit
    total[tops.index("refs")] += 2 * unit
    switches = {gate: ("tm", f"tm{k}") for k, gate in MAIN_GATES.items()}
    switches.update({gate: ("ts", f"ts{k}") for k, gate in SECONDARY_GATES.items()})
    switches.update({"stm_b": ("tm", "top"), "sts_b": ("ts", "top"), "nrst_b": ("top", "vref")})
    return Array(tops, total, np.zeros((len(tops), len(tops))), units * unit, units, switches, unit)
