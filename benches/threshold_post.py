#!/usr/bin/env python3
"""Decision thresholds and transitions of a threshold run, from the residues on tm and ts at every strobe."""
import math
import os
import re
import sys

from convert_post import (RunError, column, falling_edges, read_codes, read_supply, read_table, rising_edges,
                          value_at)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import search  # noqa: E402

VREF = 1.2
LSB = VREF / 256
NEAR_LSB = 1.0          # thresholds are read where the tested node lies this close to the input
FIT_SPAN_LSB = 8.0      # a step's attenuation is fitted where its residues span this much
FIT_LIMIT_LSB = 40.0    # residues beyond this are left out of the fit, where the top-side junctions bend it
READ_BEFORE_S = 0.1e-9  # residue read just ahead of the latch clock, before its kick reaches tm and ts
Q_AFTER_S = 6e-9        # q read once the latch has decided, well before the next rising edge
REACH_LSB = 8.5         # a transition is read only from a conversion whose input lies this close to it
WRONG_CODE_LSB = 99.0   # transition_error_lsb when any code is wrong, past every limit

TRANSITIONS = tuple(sorted({8, 127, 128, 129, 248, *range(16, 256, 16)}))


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
    """({"tm", "ts", "joined": residue} in V, q) at each strobe of one conversion.

    Each top is read against its own preamp's reference sample capacitor, tm against ref, ts against refs."""
    time = column(table, "time")
    q = column(table, "q")
    pairs = {"tm": (column(table, "tm"), column(table, "ref")), "ts": (column(table, "ts"), column(table, "refs"))}
    decisions = []
    for instant in instants:
        reading = instant - READ_BEFORE_S
        residues = {node: value_at(time, top, reading) - value_at(time, ref, reading)
                    for node, (top, ref) in pairs.items()}
        residues["joined"] = (residues["tm"] + residues["ts"]) / 2
        decisions.append((residues, int(value_at(time, q, instant + Q_AFTER_S) > supply / 2)))
    return decisions


def replay(vin_lsb, decisions, code):
    """Nodes of the search that the observed decisions take, checked against the code it gave.

    Returns (index, x, residue) per decision, where x is the tested node less the input in LSB.
    """
    observed = iter(decisions)
    points = []

    def compare(index, half, high, units):
        try:
            residues, q = next(observed)
        except StopIteration:
            raise RunError(f"input {vin_lsb}: the search asks for more decisions than were strobed") from None
        points.append((index, 256 * high / units - vin_lsb, residues[comparator_input(index)]))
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


def comparator_input(index):
    """The top that decision D(index) is read on.

    At D13 the latch takes the sum of both preamps, so the residue is the mean of the two tops, which is
    the joined level whether or not the join has settled (the halves are equal within 0.5%)."""
    if index == 13:
        return "joined"
    return "ts" if half_of(index) == "secondary" else "tm"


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


def transition_errors(conversions, gains):
    """Error in LSB of every transition, from the last decision that tests its node.

    The conversion whose input lies nearest the transition serves; of two equally near, the earlier.
    Returns (transition, input, index, x, error) rows and the transitions that no decision tests.
    """
    chosen = {}
    for vin, _, points in conversions:
        last = {round(vin + x): (index, x, residue) for index, x, residue in points}
        for transition in TRANSITIONS:
            if transition not in last or abs(transition - vin) > REACH_LSB:
                continue
            if transition not in chosen or abs(transition - vin) < abs(transition - chosen[transition][0]):
                chosen[transition] = (vin, *last[transition])
    rows = []
    for transition in sorted(chosen):
        vin, index, x, residue = chosen[transition]
        rows.append((transition, vin, index, x, residue / (gains[index] * LSB) - x))
    return rows, [transition for transition in TRANSITIONS if transition not in chosen]


def code_centred(conversions):
    """The conversions whose input is a code centre, k + 0.5 LSB.

    Only these serve the transitions: a code centre has its ideal code with half an LSB on either side, as
    the transition row allows, while a quarter-LSB input would turn a transition 0.3 LSB off into a wrong
    code."""
    return [conversion for conversion in conversions if abs(conversion[0] % 1 - 0.5) < 1e-6]


def wrong_codes(conversions):
    """(input, code, ideal code) of every conversion whose code is not the floor of its input."""
    return [(vin, code, math.floor(vin)) for vin, code, _ in conversions if code != math.floor(vin)]


def read_levels(deck, prefix):
    """Inputs in LSB from the deck's .param <prefix>1..<prefix>N, in order, each inside the range."""
    if not os.path.exists(deck):
        raise RunError(f"{deck}: missing")
    found = {}
    with open(deck) as handle:
        for line in handle:
            if line.lower().startswith(".param"):
                for number, value in re.findall(rf"\b{prefix}(\d+)\s*=\s*([0-9.eE+-]+)", line):
                    try:
                        found[int(number)] = float(value)
                    except ValueError:
                        raise RunError(f"{deck}: {prefix}{number} = {value} is no number") from None
    if not found:
        raise RunError(f"{deck}: no .param {prefix}1..{prefix}N")
    order = sorted(found)
    if order != list(range(1, len(order) + 1)):
        raise RunError(f"{deck}: {prefix}1..{prefix}N are not numbered 1..{len(order)}")
    outside = [f"{prefix}{number}" for number in order if not 0 < found[number] < 256]
    if outside:
        raise RunError(f"{deck}: {', '.join(outside)} outside 0 to 256 LSB")
    return [found[number] for number in order]


def read_run(path, inputs, supply):
    """(input, code, replayed points) of every conversion of one run."""
    table = read_table(path)
    codes = [code for _, code in read_codes(table, supply)]
    groups = strobes_by_conversion(table, supply)
    if len(codes) != len(inputs) or len(groups) < len(inputs):
        raise RunError(f"{path}: {len(codes)} codes and {len(groups)} conversions for {len(inputs)} inputs")
    return [(vin, code, replay(vin, read_decisions(table, supply, instants), code))
            for vin, instants, code in zip(inputs, groups, codes)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck = os.path.join(folder, "run.sp")
        supply = read_supply(deck)
        first = read_run(os.path.join(folder, "threshold.dat"), read_levels(deck, "in"), supply)
        second = read_run(os.path.join(folder, "transition.dat"), read_levels(deck, "tr"), supply)
        conversions = first + second
        gains = attenuations([point for _, _, points in conversions for point in points])
        errors = thresholds([point for _, _, points in first for point in points], gains)
        offset, worst, departure = spread(errors)
        centred = code_centred(conversions)
        if not centred:
            raise RunError("no conversion at a code centre serves the transitions")
        rows, untested = transition_errors(centred, gains)
        wrong = wrong_codes(centred)
        if untested and not wrong:
            raise RunError("no decision tests transition " + ", ".join(str(transition) for transition in untested))
    except RunError as error_text:
        print(f"threshold_post: {error_text}", file=sys.stderr)
        return 1
    print("attenuation: " + " ".join(f"D{k}={gains[k]:.4f}" for k in sorted(gains)))
    for index, x, error in sorted(errors):
        print(f"D{index}: node {x:+.2f} LSB from the input, threshold error {error:+.3f} LSB")
    print(f"thr_offset_lsb = {offset:.4f}")
    print(f"largest departure from the common offset at D{worst}")
    print(f"thr_spread_lsb = {abs(departure):.4f}")

    for transition, vin, index, x, error in rows:
        print(f"transition {transition}: D{index} on {comparator_input(index)}, input {vin:.2f} LSB, "
              f"node {x:+.2f} LSB from the input, error {error:+.3f} LSB")
    departures = []
    if rows:
        common, far, departure = spread([(transition, x, error) for transition, _, _, x, error in rows])
        departures.append(abs(departure))
        print(f"transitions' common offset {common:+.4f} LSB, largest departure at transition {far}")
    for transition in untested:
        print(f"transition {transition}: no decision tests it")
    for vin, code, ideal in wrong:
        print(f"input {vin:.2f} LSB gives code {code}, ideal {ideal}")
    if wrong:
        departures.append(WRONG_CODE_LSB)
    print(f"transition_error_lsb = {max(departures):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
