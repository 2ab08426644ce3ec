#!/usr/bin/env python3
"""Wake-up time of a wake run: power-down release to the first code that stays within 1 LSB of the settled one."""
import os
import re
import sys

from convert_post import RunError, column, falling_edges, read_codes, read_supply, read_table

TOLERANCE_LSB = 1
SETTLED_RUN = 3        # the last codes that must agree to call the code settled
INPUT_TOLERANCE_LSB = 8


def read_param(deck, name):
    if not os.path.exists(deck):
        raise RunError(f"{deck}: missing")
    with open(deck) as handle:
        values = re.findall(rf"\b{name}\s*=\s*([0-9.eE+-]+)(\w*)", handle.read(), re.IGNORECASE)
    if not values:
        raise RunError(f"{deck}: no .param {name}")
    number, suffix = values[-1]
    scale = {"": 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12}.get(suffix.lower())
    if scale is None:
        raise RunError(f"{deck}: {name} has unit {suffix}")
    return float(number) * scale


def release_time(table, supply):
    falls = falling_edges(column(table, "time"), column(table, "pd"), supply / 2)
    if not falls:
        raise RunError("pd is never released")
    return falls[0]


def wake_time(codes, release, expected, end):
    """Time from release to the first code after which every code is within tolerance.

    codes holds (time, code) pairs after the release. A code that never settles, or that
    settles far from the code the input should give (a bias that never started reads one
    fixed code), gives the whole simulated time after release, a clear fail.
    """
    after = [(instant, code) for instant, code in codes if instant > release]
    if len(after) < SETTLED_RUN:
        raise RunError(f"{len(after)} codes after release, need {SETTLED_RUN}")
    settled = after[-1][1]
    tail = [code for _, code in after[-SETTLED_RUN:]]
    if any(abs(code - settled) > TOLERANCE_LSB for code in tail):
        return end - release, f"codes still moving at the end: {tail}"
    if abs(settled - expected) > INPUT_TOLERANCE_LSB:
        return end - release, f"settled code {settled} is {settled - expected:+d} LSB from code {expected} of the input"
    first = len(after) - 1
    while first > 0 and abs(after[first - 1][1] - settled) <= TOLERANCE_LSB:
        first -= 1
    return after[first][0] - release, f"settled code {settled}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck = os.path.join(folder, "run.sp")
        supply = read_supply(deck)
        expected = int(read_param(deck, "vwake"))
        table = read_table(os.path.join(folder, "wake.dat"))
        release = release_time(table, supply)
        codes = read_codes(table, supply)
        seconds, reason = wake_time(codes, release, expected, column(table, "time")[-1])
    except RunError as error_text:
        print(f"wake_post: {error_text}", file=sys.stderr)
        return 1
    print("codes after release: " + " ".join(f"{code}@{(instant - release) * 1e6:.3f}us"
                                              for instant, code in codes if instant > release))
    print(reason)
    print(f"wake_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
