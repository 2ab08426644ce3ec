#!/usr/bin/env python3
"""Missing codes of a low_codes run: every code in its spans converted from its own code centre."""
import math
import os
import sys

from convert_post import RunError, read_codes, read_inputs, read_supply, read_table


def code_centre(value):
    """The code whose centre the input is; anything else is not a code-centre input."""
    code = math.floor(value)
    if abs(value - code - 0.5) > 1e-9:
        raise RunError(f"input {value} LSB is not a code centre")
    return code


def missing_codes(inputs, codes):
    """Codes of the inputs' own centres that no conversion gave, and the conversions that read wrong."""
    if len(inputs) != len(codes):
        raise RunError(f"{len(codes)} codes for {len(inputs)} inputs")
    expected = [code_centre(value) for value in inputs]
    wrong = [(value, code) for value, want, code in zip(inputs, expected, codes) if code != want]
    missing = sorted(set(expected) - set(codes))
    return missing, wrong


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        deck = os.path.join(folder, "run.sp")
        inputs = read_inputs(deck)
        supply = read_supply(deck)
        table = read_table(os.path.join(folder, "low_codes.dat"))
        codes = read_codes(table, supply)
        missing, wrong = missing_codes(inputs, [code for _, code in codes])
    except RunError as error_text:
        print(f"low_codes_post: {error_text}", file=sys.stderr)
        return 1
    for index, (value, (instant, code)) in enumerate(zip(inputs, codes), start=1):
        print(f"input {index}: {value:.2f} LSB gives code {code} at {instant * 1e6:.3f} us")
    print("missing: " + (" ".join(str(code) for code in missing) if missing else "none"))
    print(f"missing_codes = {len(missing)}")
    print(f"wrong_codes = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
