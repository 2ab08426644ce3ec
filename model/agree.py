#!/usr/bin/env python3
"""Agreement bench: the model against the whole converter, codes at the nine code-centre inputs and transitions."""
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
import threshold_post  # noqa: E402

DECK = os.path.join(blocks.ROOT, "benches", "convert.sp")
THRESHOLD_DECK = os.path.join(blocks.ROOT, "benches", "threshold.sp")


def transistor_deck(corner, folder, deck=DECK):
    """A whole-converter bench with the sign-off's models and extracted array, and the project's other blocks."""
    with open(deck) as handle:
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
        raise blocks.BlockError(f"{deck}: no .include of the array to replace")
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


def transistor_transitions(corner):
    """{transition: threshold error in LSB} of the threshold bench's code-centre conversions, and its inputs."""
    folder = os.path.join(corner.folder, "agree_threshold")
    os.makedirs(folder, exist_ok=True)
    blocks.simulate(corner, "agree_threshold", transistor_deck(corner, folder, THRESHOLD_DECK))
    # the rendered deck takes vdd and dvdd from the sign-off's header, so the supply is the corner's
    deck = os.path.join(folder, "run.sp")
    supply = corner.vdd
    conversions = (threshold_post.read_run(os.path.join(folder, "threshold.dat"),
                                           threshold_post.read_levels(deck, "in"), supply)
                   + threshold_post.read_run(os.path.join(folder, "transition.dat"),
                                             threshold_post.read_levels(deck, "tr"), supply))
    gains = threshold_post.attenuations([point for _, _, points in conversions for point in points])
    centred = threshold_post.code_centred(conversions)
    rows, untested = threshold_post.transition_errors(centred, gains)
    if untested:
        raise blocks.BlockError("agree: no decision tests transition " + ", ".join(map(str, untested)))
    return {transition: error for transition, _, _, _, error in rows}, [vin for vin, _, _ in centred]


def model_transitions(parameters, inputs):
    """{transition: threshold error in LSB} of the model on the same inputs, read as the bench reads them.

    Each decision's error is its residue over its attenuation less the node's distance from the input, plus
    the systematic error that the model adds at that decision; a re-check counts only where it was made."""
    settings = parameters.settings(noise=False, kt_c=False)
    lsb = parameters.vref / 256
    engine = converter.Engine(parameters.array, np.array(inputs) * lsb, settings)
    converter.redundant(engine)
    chosen = {}
    for row, vin in enumerate(inputs):
        last = {}
        for index in sorted(engine.residues):
            if index in (3, 5, 7, 9, 11) and engine.places[index][row] != converter.ON_SECONDARY:
                continue
            node = float(engine.nodes[index][row])
            x = node - vin
            error = (engine.residues[index][row] / (engine.attenuation[index][row] * lsb) - x
                     + settings.shift_lsb.get(index, 0.0))
            last[round(node)] = error
        for transition in threshold_post.TRANSITIONS:
            if transition in last and abs(transition - vin) <= threshold_post.REACH_LSB:
                if transition not in chosen or abs(transition - vin) < chosen[transition][0]:
                    chosen[transition] = (abs(transition - vin), last[transition])
    return {transition: error for transition, (_, error) in chosen.items()}


def transition_distance(transistors, model):
    """Largest distance between the two sets of transitions, each taken less its own common offset."""
    common = sorted(set(transistors) & set(model))
    if len(common) != len(threshold_post.TRANSITIONS):
        raise blocks.BlockError(f"agree: {len(common)} transitions read by both, expected "
                                f"{len(threshold_post.TRANSITIONS)}")
    mean_t = sum(transistors[t] for t in common) / len(common)
    mean_m = sum(model[t] for t in common) / len(common)
    distances = {t: (model[t] - mean_m) - (transistors[t] - mean_t) for t in common}
    worst = max(common, key=lambda t: abs(distances[t]))
    return distances, worst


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
        transistor_levels, centred = transistor_transitions(corner)
        distances, worst = transition_distance(transistor_levels, model_transitions(parameters, centred))
    except (*params.FAILURES, convert_post.RunError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    model = model_codes(parameters, inputs)
    print(f"{'input (LSB)':>12s} {'transistors':>12s} {'model':>6s}")
    for x, a, b in zip(inputs, transistors, model):
        print(f"{x:12.2f} {a:12d} {b:6d}")
    print(f"code_diff_max = {max(abs(a - b) for a, b in zip(transistors, model))}")
    print(f"{'transition':>10s} {'transistors':>12s} {'model less transistors':>23s}")
    for transition in sorted(distances):
        print(f"{transition:10d} {transistor_levels[transition]:+12.3f} {distances[transition]:+23.3f}")
    print(f"largest distance at transition {worst}, each set less its own common offset")
    print(f"transition_diff_max = {abs(distances[worst]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
