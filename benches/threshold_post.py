#!/usr/bin/env python3
"""Decision thresholds of a threshold run, from the residue on top at every strobe."""
import os
import sys

from convert_post import (RunError, column, falling_edges, read_codes, read_inputs, read_supply, read_table,
                          rising_edges, value_at)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import search  # noqa: E402

VREF = 1.2
LSB = VREF / 256
NEAR_LSB = 1.0          # thresholds are read where the tested node lies this close to the input
FIT_SPAN_LSB = 8.0      # a step's attenuation is fitted where its residues span this much
FIT_LIMIT_LSB = 40.0    # residues beyond this are left out of the fit, where the top-side junctions bend it
READ_BEFORE_S = 0.1e-9  # residue read just ahead of the latch clock, before its kick reaches top
Q_AFTER_S = 6e-9        # q read once the latch has decided, well before the next rising edge


def strobes_by_conversion(table, supply):
    """Strobe instants grouped by conversion: those between a fall of trk and its next rise."""
    time = column(table, "time")
    half = supply / 2
    strobes = rising_edges(time, column(table, "strobe"), half)
    track = column(table, "trk")
    ends = falling_edges(time, track, half)
    starts = rising_edges(time, track, half)
    groups = []
    for end in ends:
        following = [instant for instant in starts if instant > end]
        stop = following[0] if following else time[-1]
        groups.append([instant for instant in strobes if end < instant < stop])
    return groups


def read_decisions(table, supply, instants):
    """(residue in V, q) at each strobe of one conversion."""
    time = column(table, "time")
    top, ref, q = column(table, "top"), column(table, "ref"), column(table, "q")
    decisions = []
    for instant in instants:
        reading = instant - READ_BEFORE_S
        residue = value_at(time, top, reading) - value_at(time, ref, reading)
        decisions.append((residue, int(value_at(time, q, instant + Q_AFTER_S) > supply / 2)))
    return decisions


def replay(vin_lsb, decisions, code):
    """Nodes of the search that the observed decisions take, checked against the code it gave.

    Returns (index, x, residue) per decision, where x is the tested node less the input in LSB.
    """
    observed = iter(decisions)
    points = []

    def compare(index, half, high, units):
        try:
            residue, q = next(observed)
        except StopIteration:
            raise RunError(f"input {vin_lsb}: the search asks for more decisions than were strobed") from None
        points.append((index, 256 * high / units - vin_lsb, residue))
        return q

    result = search.convert(compare)
    if next(observed, None) is not None:
        raise RunError(f"input {vin_lsb}: {len(decisions)} strobes but the search took {len(points)} decisions")
    if result.code != code:
        raise RunError(f"input {vin_lsb}: the decisions give code {result.code}, the converter gave {code}")
    return points


def attenuations(points):
    """Each decision's attenuation a, the slope of residue against node less input.

    A decision whose residues span too little to fit takes a from the largest fitted decision of the
    same half, scaled as a fixed parasitic against the joined units: 1 - a falls as 1/S.
    """
    by_index = {}
    for index, x, residue in points:
        if abs(x) <= FIT_LIMIT_LSB:
            by_index.setdefault(index, []).append((x * LSB, residue))
    fitted = {}
    for index, pairs in by_index.items():
        xs = [x for x, _ in pairs]
        if (max(xs) - min(xs)) / LSB < FIT_SPAN_LSB:
            continue
        mean_x = sum(xs) / len(xs)
        mean_r = sum(r for _, r in pairs) / len(pairs)
        slope = (sum((x - mean_x) * (r - mean_r) for x, r in pairs)
                 / sum((x - mean_x) ** 2 for x in xs))
        if not 0.25 < slope < 1.05:
            raise RunError(f"D{index}: attenuation {slope:.3f} out of range")
        fitted[index] = slope
    result = {}
    for index in sorted({index for index, _, _ in points}):
        if index in fitted:
            result[index] = fitted[index]
            continue
        half = half_of(index)
        donors = [k for k in fitted if half_of(k) == half or index == 13]
        if not donors:
            raise RunError(f"D{index}: no attenuation fitted on its half")
        donor = max(donors)
        result[index] = 1 - (1 - fitted[donor]) * units_of(donor) / units_of(index)
    return result


def half_of(index):
    return "secondary" if index % 2 == 1 and 3 <= index <= 11 else "main"


def units_of(index):
    """Units joined on the comparator node at decision D(index)."""
    if index == 13:
        return 256
    if half_of(index) == "secondary":
        return 2 ** ((index - 1) // 2 + 1)
    return 2 ** (1 if index == 1 else index // 2 + 1)


def thresholds(points, gains):
    """Threshold error in LSB of every decision whose node lies near its input."""
    errors = []
    for index, x, residue in points:
        if abs(x) <= NEAR_LSB:
            errors.append((index, x, residue / (gains[index] * LSB) - x))
    if not errors:
        raise RunError("no decision tested a node near its input")
    return errors


def spread(errors):
    """Common offset (the mean) and the largest departure from it."""
    offset = sum(error for _, _, error in errors) / len(errors)
    worst = max(errors, key=lambda item: abs(item[2] - offset))
    return offset, worst[0], worst[2] - offset


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck = os.path.join(folder, "run.sp")
        inputs = read_inputs(deck)
        supply = read_supply(deck)
        table = read_table(os.path.join(folder, "threshold.dat"))
        codes = [code for _, code in read_codes(table, supply)]
        groups = strobes_by_conversion(table, supply)
        if len(codes) != len(inputs) or len(groups) < len(inputs):
            raise RunError(f"{len(codes)} codes and {len(groups)} conversions for {len(inputs)} inputs")
        points = []
        for vin, instants, code in zip(inputs, groups, codes):
            points += replay(vin, read_decisions(table, supply, instants), code)
        gains = attenuations(points)
        errors = thresholds(points, gains)
        offset, worst, departure = spread(errors)
    except RunError as error_text:
        print(f"threshold_post: {error_text}", file=sys.stderr)
        return 1
    print("attenuation: " + " ".join(f"D{k}={gains[k]:.4f}" for k in sorted(gains)))
    for index, x, error in sorted(errors):
        print(f"D{index}: node {x:+.2f} LSB from the input, threshold error {error:+.3f} LSB")
    print(f"thr_offset_lsb = {offset:.4f}")
    print(f"largest departure from the common offset at D{worst}")
    print(f"thr_spread_lsb = {abs(departure):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
