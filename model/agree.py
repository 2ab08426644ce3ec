#!/usr/bin/env python3
"""Agreement bench: the model's code against the whole converter's at the nine code-centre inputs."""
import os
import re
import sys

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import blocks  # noqa: E402
import converter  # noqa: E402
import convert_post  # noqa: E402
import params  # noqa: E402

DECK = os.path.join(blocks.ROOT, "benches", "convert.sp")


def transistor_deck(corner, folder):
    """The convert bench with the sign-off's models and extracted array, and the project's other blocks."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    top_level = os.path.join(folder, "gist_sar.spice")
    with open(os.path.join(blocks.ROOT, "spice", "gist_sar.spice")) as source:
        text = source.read().replace("$ROOT", blocks.ROOT)
    with open(top_level, "w") as target:
        target.write(text)
    result = []
    for line in lines:
        lower = line.lower()
        if lower.startswith(".lib"):
            result.append(f".include {corner.header}")
        elif lower.startswith(".include spice/sar_array.spice"):
            result.append(f".include {corner.netlist}")
        elif lower.startswith(".include spice/gist_sar.spice"):
            result.append(f".include {top_level}")
        elif lower.startswith(".include spice/"):
            result.append(f".include {os.path.join(blocks.ROOT, line.split()[1])}")
        elif re.match(r"^\.param\s+vdd\s*=", lower):
            continue
        else:
            result.append(line)
    if not any(line.startswith(f".include {corner.netlist}") for line in result):
        raise blocks.BlockError(f"{DECK}: no .include of the array to replace")
    return "\n".join(result) + "\n"


def transistor_codes(corner):
    folder = os.path.join(corner.folder, "agree_convert")
    os.makedirs(folder, exist_ok=True)
    blocks.simulate(corner, "agree_convert", transistor_deck(corner, folder))
    inputs = convert_post.read_inputs(DECK)
    table = convert_post.read_table(os.path.join(folder, "convert.dat"))
    codes = convert_post.read_codes(table, corner.vdd)
    if len(codes) != len(inputs):
        raise blocks.BlockError(f"agree: {len(codes)} codes from the transistors for {len(inputs)} inputs")
    return inputs, [code for _, code in codes]


def model_codes(parameters, inputs):
    settings = parameters.settings(noise=False, kt_c=False)
    lsb = parameters.vref / 256
    return converter.convert(parameters.array, np.array(inputs) * lsb, settings).tolist()


def main():
    _, parameters = params.at_this_corner("agree", mismatch=False)
    if parameters is None:
        return 1
    try:
        corner = blocks.Corner.from_environment()
        inputs, transistors = transistor_codes(corner)
    except (*params.FAILURES, convert_post.RunError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    model = model_codes(parameters, inputs)
    print(f"{'input (LSB)':>12s} {'transistors':>12s} {'model':>6s}")
    for x, a, b in zip(inputs, transistors, model):
        print(f"{x:12.2f} {a:12d} {b:6d}")
    print(f"code_diff_max = {max(abs(a - b) for a, b in zip(transistors, model))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
