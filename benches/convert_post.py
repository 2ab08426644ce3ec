#!/usr/bin/env python3
"""Codes, best-fit line and re-check count of a convert run."""
import math
import os
import re
import sys

CYCLE_NS = 31.25
CYCLES = 16
ALWAYS_DECIDED = 8  # D1, D2, D4, D6, D8, D10, D12, D13


class RunError(Exception):
    pass


def read_table(path):
    """wrdata file with one time column and a header of vector names."""
    if not os.path.exists(path):
        raise RunError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise RunError(f"{path}: no header of vector names")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise RunError(f"{path}:{number}: {error}") from error
            for name, value in zip(header, values):
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise RunError(f"{path}: no samples")
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower() or key.lower() == f"v({name.lower()})":
            return table[key]
    raise RunError(f"vector {name} not in the table")


def value_at(time, values, instant):
    """Linear interpolation of a sampled waveform."""
    if instant <= time[0]:
        return values[0]
    low, high = 0, len(time) - 1
    if instant >= time[high]:
        return values[high]
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (instant - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def rising_edges(time, values, threshold):
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            span = values[index] - values[index - 1]
            share = (threshold - values[index - 1]) / span
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def falling_edges(time, values, threshold):
    return rising_edges(time, [-value for value in values], -threshold)


def read_codes(table, supply):
    """Codes at the middle of every dvalid pulse, with the pulse's time."""
    time = column(table, "time")
    valid = column(table, "dvalid")
    threshold = supply / 2
    rises = rising_edges(time, valid, threshold)
    falls = falling_edges(time, valid, threshold)
    codes = []
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None:
            break
        middle = (rise + fall) / 2
        code = 0
        for bit in range(8):
            if value_at(time, column(table, f"dout{bit}"), middle) > threshold:
                code |= 1 << bit
        codes.append((middle, code))
    return codes


def count_rechecks(table, supply):
    """Decision cycles less the eight that every conversion makes, for each conversion."""
    time = column(table, "time")
    track = column(table, "trk")
    enable = column(table, "cen")
    threshold = supply / 2
    starts = rising_edges(time, track, threshold)
    # the first conversion tracks from reset, with no rising edge of trk
    if track[0] > threshold:
        starts.insert(0, time[0])
    counts = []
    for start in starts:
        end = start + CYCLES * CYCLE_NS * 1e-9
        if end > time[-1]:
            break
        decisions = 0
        for cycle in range(CYCLES):
            instant = start + (cycle + 0.5) * CYCLE_NS * 1e-9
            if value_at(time, enable, instant) > threshold:
                decisions += 1
        counts.append(decisions - ALWAYS_DECIDED)
    return counts


def best_fit(inputs, codes):
    """Least-squares line of code against input (both in LSB)."""
    if len(inputs) != len(codes) or len(inputs) < 2:
        raise RunError(f"{len(codes)} codes for {len(inputs)} inputs")
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(codes) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if spread == 0:
        raise RunError("inputs do not span a line")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes)) / spread
    intercept = mean_y - slope * mean_x
    return intercept, slope


def linearity(inputs, codes):
    """Largest code error against the best-fit line, offset and gain error before trim.

    An ideal converter gives code k at the code-centre input k + 0.5 LSB, so its line is
    code = input - 0.5. Offset is the fitted line's error at the first code centre (0.5 LSB)
    and gain error is the slope's departure from one.
    """
    intercept, slope = best_fit(inputs, codes)
    error = max(abs(code - (intercept + slope * x)) for x, code in zip(inputs, codes))
    offset = intercept + slope * 0.5
    gain = (slope - 1.0) * 100.0
    return error, offset, gain


def read_inputs(deck):
    """Inputs in LSB from the deck's .param in1..inN lines, in order."""
    if not os.path.exists(deck):
        raise RunError(f"{deck}: missing")
    found = {}
    with open(deck) as handle:
        for line in handle:
            if not line.lower().startswith(".param"):
                continue
            for name, value in re.findall(r"\bin(\d+)\s*=\s*([0-9.eE+-]+)", line):
                found[int(name)] = float(value)
    if not found:
        raise RunError(f"{deck}: no .param in1..inN")
    order = sorted(found)
    if order != list(range(1, len(order) + 1)):
        raise RunError(f"{deck}: inputs are not numbered 1..{len(order)}")
    return [found[index] for index in order]


def read_supply(deck):
    with open(deck) as handle:
        values = re.findall(r"^\.param\s+dvdd\s*=\s*([0-9.eE+-]+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    if not values:
        raise RunError(f"{deck}: no dvdd")
    return float(values[-1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck = os.path.join(folder, "run.sp")
        inputs = read_inputs(deck)
        supply = read_supply(deck)
        table = read_table(os.path.join(folder, "convert.dat"))
        codes = read_codes(table, supply)
        if len(codes) != len(inputs):
            raise RunError(f"{len(codes)} codes for {len(inputs)} inputs")
        error, offset, gain = linearity(inputs, [code for _, code in codes])
        rechecks = count_rechecks(table, supply)
    except RunError as error_text:
        print(f"convert_post: {error_text}", file=sys.stderr)
        return 1
    for index, (x, (instant, code)) in enumerate(zip(inputs, codes), start=1):
        print(f"input {index}: {x:.2f} LSB gives code {code} at {instant * 1e6:.3f} us")
    print("rechecks per conversion: " + " ".join(str(count) for count in rechecks))
    print(f"code_error_lsb = {error:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_error_pct = {gain:.4f}")
    print(f"rechecks_total = {sum(rechecks)}")
    if any(math.isnan(value) for value in (error, offset, gain)):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
