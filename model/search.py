"""Redundant dual junction-splitting search, step for step as sar_ctrl runs it."""

from dataclasses import dataclass, field

MAIN_UNITS = (2, 2, 4, 8, 16, 32, 64)
SECONDARY_UNITS = (4, 4, 8, 16, 32, 64)
MAIN_BASE = (0, 2, 4, 7, 11, 16, 22)
SECONDARY_BASE = (29, 32, 35, 39, 44, 50)
GROUPS = 57
# Every section but M1 parks one group high from the end of tracking until it is placed: one of the two units
# of M2, the second group (a quarter of the section) of every other.
PARKED = (MAIN_BASE[1],) + tuple(base + 1 for base in MAIN_BASE[2:]) + tuple(base + 1 for base in SECONDARY_BASE)


@dataclass
class Decision:
    index: int          # 1..13 for D1..D13
    half: str           # "main", "secondary" or "both"
    high: int
    units: int
    q: int
    recheck: bool = False

    @property
    def node(self):
        return 256 * self.high // self.units


@dataclass
class Result:
    code: int
    decisions: list = field(default_factory=list)
    rechecks: list = field(default_factory=list)   # (j, r, agreed)
    levels: list = field(default_factory=list)     # lvl vector at every decision
    cycles: dict = field(default_factory=dict)     # lvl vector in every cycle from 3 (D1) to 15 (D13)


def section_groups(units, high):
    """Group levels of one section, largest group first."""
    if not 0 <= high <= units:
        raise ValueError(f"section of {units} units asked for {high} high")
    width = units.bit_length() - 1
    bits = [(high >> (width - 1 - i)) & 1 for i in range(width)]
    if high == units:
        bits = [1] * width
    return bits + [int(high == units)]


def _set_section(levels, base, units, high):
    for offset, bit in enumerate(section_groups(units, high)):
        levels[base + offset] = bit


def convert(compare):
    """Run one conversion. compare(index, half, high, units) returns q."""
    levels = [0] * GROUPS
    result = Result(code=-1)
    node = [0] * 9
    bit = [0] * 8

    def decide(index, half, high, units, recheck=False):
        q = int(bool(compare(index, half, high, units)))
        result.decisions.append(Decision(index, half, high, units, q, recheck))
        result.levels.append(list(levels))
        return q

    # D1, D2 on the main
    node[1] = 128
    main_high = 1
    for group in PARKED:
        levels[group] = 1
    _set_section(levels, MAIN_BASE[0], MAIN_UNITS[0], 1)
    result.cycles[3] = list(levels)
    bit[1] = decide(1, "main", main_high, 2)
    node[2] = node[1] + (2 * bit[1] - 1) * 64

    target = node[2] >> 6
    _set_section(levels, MAIN_BASE[1], MAIN_UNITS[1], target - main_high)
    main_high = target
    result.cycles[4] = list(levels)
    bit[2] = decide(2, "main", main_high, 4)

    secondary_high = 0
    for j in range(1, 6):
        # D(2j+1): S_j joins and may re-check node j
        node[j + 2] = node[j + 1] + (2 * bit[j + 1] - 1) * (64 >> j)
        target = node[j] >> (7 - j)
        _set_section(levels, SECONDARY_BASE[j - 1], SECONDARY_UNITS[j - 1],
                     target - secondary_high)
        secondary_high = target
        result.cycles[2 * j + 3] = list(levels)
        if bit[j + 1] != bit[j]:
            r = decide(2 * j + 1, "secondary", secondary_high, 2 ** (j + 1), recheck=True)
            result.rechecks.append((j, r, r == bit[j]))
            if r != bit[j]:
                bit[j] = r
                bit[j + 1] = 1 - r
                node[j + 1] = node[j] + (2 * r - 1) * (128 >> j)
                node[j + 2] = node[j] + (2 * r - 1) * (64 >> j)

        # D(2j+2): M_(j+2) joins
        target = node[j + 2] >> (6 - j)
        _set_section(levels, MAIN_BASE[j + 1], MAIN_UNITS[j + 1], target - main_high)
        main_high = target
        result.cycles[2 * j + 4] = list(levels)
        bit[j + 2] = decide(2 * j + 2, "main", main_high, 2 ** (j + 2))

    # D13: S6 joins, secondary re-driven greedily to H + 2 b7 - 1
    remaining = main_high + 2 * bit[7] - 1
    for section in range(5, -1, -1):
        high = min(SECONDARY_UNITS[section], remaining)
        _set_section(levels, SECONDARY_BASE[section], SECONDARY_UNITS[section], high)
        remaining -= high
    node8 = node[7] + 2 * bit[7] - 1
    result.cycles[15] = list(levels)
    d13 = decide(13, "both", node8, 256)
    result.code = node8 - 1 + d13
    return result


def ideal(vin_lsb):
    """Comparator callback for an input in LSB (1/256 of vref)."""
    return lambda index, half, high, units: vin_lsb * units > 256 * high


def code_of(vin_lsb):
    return convert(ideal(vin_lsb)).code


def plain_js(compare):
    """Plain junction-splitting search on the same array, for comparison.

    The main decides b1..b7 with no re-check, and the whole secondary joins
    the last step as one 128-unit section.
    """
    node = 128
    units = 2
    for index in range(1, 8):
        units = 2 ** index
        high = node * units // 256
        q = int(bool(compare(index, "main", high, units)))
        if index < 7:
            node += (2 * q - 1) * (128 >> index)
        else:
            node += 2 * q - 1
    d8 = int(bool(compare(8, "both", node, 256)))
    return node - 1 + d8
