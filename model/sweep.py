#!/usr/bin/env python3
"""Records outside sign-off: missing codes and switching energy against unit mismatch, and the sweep of the
fixed capacitance on the compared tops."""
import argparse
import os
import sys

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter  # noqa: E402
import figures  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402

SCALES = (1, 2, 3, 5, 10, 30)
R5_INPUTS = (63.75, 192.25)
R5_TRANSITIONS = (64, 192)


def conventional_energy(unit, inputs, vref):
    """Energy from vref per conversion of a binary charge-redistribution array of 256 units."""
    caps = np.array([128, 64, 32, 16, 8, 4, 2, 1, 1]) * unit
    total = caps.sum()
    inputs = np.asarray(inputs, dtype=float)
    charge = -total * inputs                       # top held at ground, plates on vin
    levels = np.zeros((len(inputs), len(caps)))
    energy = np.zeros(len(inputs))

    def top(levels_now):
        return (charge + vref * levels_now @ caps) / total

    clear = np.zeros(len(inputs), dtype=bool)
    for bit in range(8):
        # a bit found high stays, one found low returns to ground as the next bit rises
        after = levels.copy()
        if bit:
            after[clear, bit - 1] = 0
        after[:, bit] = 1
        plate_before = vref * levels - top(levels)[:, None]
        plate_after = vref * after - top(after)[:, None]
        energy += vref * ((plate_after - plate_before) * after) @ caps
        clear = top(after) > 0
        levels = after
    return energy


def mismatch_sweep(parameters, samples, seed, corner):
    lsb = parameters.vref / 256
    inputs = figures.ramp() * lsb
    centres = (np.arange(256) + 0.5) * lsb
    lines = [f"{'sigma (x kit)':>13s} {'sigma (%)':>9s} {'yield (%)':>9s} {'plain (%)':>9s} {'missing':>8s} "
             f"{'plain':>6s} {'removed (%)':>11s}"]
    for scale in SCALES:
        sigma = parameters.unit_sigma * scale
        good = good_plain = missing = missing_plain = 0
        for index in range(samples):
            rng = run.sample_rng(seed, corner, index)
            array = parameters.array.drawn(sigma, rng)
            quiet = parameters.settings(offsets=parameters.drawn_offsets(rng), noise=False, kt_c=False)
            found = figures.missing_codes(converter.convert(array, inputs, quiet))
            found_plain = figures.missing_codes(converter.convert(array, inputs, quiet, search=converter.plain))
            good += not found
            good_plain += not found_plain
            missing += len(found)
            missing_plain += len(found_plain)
        removed = f"{100.0 * (1 - missing / missing_plain):11.1f}" if missing_plain else f"{'none to remove':>11s}"
        lines.append(f"{scale:13d} {sigma * 100:9.3f} {100.0 * good / samples:9.1f} "
                     f"{100.0 * good_plain / samples:9.1f} {missing:8d} {missing_plain:6d} {removed}")

    quiet = parameters.settings(offsets=(0.0, 0.0), noise=False, kt_c=False, shift=False)
    energy = {}
    for name, search in (("redundant", converter.redundant), ("plain", converter.plain)):
        engine = converter.Engine(parameters.array, centres, quiet)
        search(engine)
        energy[name] = engine.energy.mean()
    energy["conventional"] = conventional_energy(parameters.unit_cap, centres, parameters.vref).mean()
    unit_energy = parameters.unit_cap * parameters.vref ** 2
    lines.append("")
    lines.append("average switching energy from vref over the 256 code centres, no mismatch:")
    for name in ("redundant", "plain", "conventional"):
        lines.append(f"  {name:12s} {energy[name] * 1e12:8.3f} pJ, {energy[name] / unit_energy:7.1f} Cu vref^2, "
                     f"{energy[name] / energy['conventional']:5.2f} of the conventional array")
    return lines


def transition(array, settings, code, vref):
    """Input (LSB) at which the code first reaches code, by bisection on a noiseless converter."""
    low, high = code - 8.0, code + 8.0
    lsb = vref / 256
    for _ in range(40):
        middle = (low + high) / 2
        if converter.convert(array, np.array([middle * lsb]), settings)[0] >= code:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def decision_errors(array, settings, vin_lsb, vref):
    """Residue and threshold error (LSB) of every decision made on the path of one input.

    A decision's threshold error is its residue referred to the input by the step's charge-sharing factor,
    less the distance from the input to the decision's node."""
    lsb = vref / 256
    engine = converter.Engine(array, np.array([vin_lsb * lsb]), settings)
    code = converter.redundant(engine)[0]
    rows = []
    for index in sorted(engine.residues):
        recheck = index % 2 == 1 and 3 <= index <= 11
        if recheck and engine.places[index][0] != converter.ON_SECONDARY:
            continue
        residue = engine.residues[index][0] / lsb
        node = engine.nodes[index][0]
        error = residue / engine.attenuation[index][0] - (node - vin_lsb)
        rows.append((index, node, residue, error))
    return code, rows


def fixed_capacitance(array, net):
    """Capacitance of a top to everything but its own plates, F."""
    i = array.index[net]
    return array.total[i] - array.to_plate[i].sum()


def load_sweep(parameters):
    """Transitions 64 and 192 and every decision's threshold error against the fixed capacitance on tm and ts,
    right and with D2 wrong.

    With D2 0.5 LSB off towards the input, D3 re-checks N1 on ts, the case of design review R5 when one
    comparator node still moved between the arrays."""
    unit = parameters.unit_cap
    drawn = {net: fixed_capacitance(parameters.array, net) for net in ("tm", "ts")}
    cases = [("Cu/16", unit / 16), ("Cu/8", unit / 8), ("Cu/3", unit / 3), ("Cu", unit), ("4 Cu", 4 * unit),
             ("as drawn", None)]
    plain = parameters.settings(offsets=(0.0, 0.0), noise=False, kt_c=False, shift=False)
    lines = ["No capacitance moves between the arrays any more, so in place of design review R5's Ctop this sweeps "
             "the fixed capacitance on tm and on ts (each top to everything but its own plates).",
             f"As drawn, with the comparator's input and the wire: tm {drawn['tm'] * 1e15:.2f} fF, "
             f"ts {drawn['ts'] * 1e15:.2f} fF; Cu {unit * 1e15:.2f} fF; no offset, noise or switch charge"]
    for name, fixed in cases:
        array = parameters.array
        if fixed is not None:
            array = array.loaded("tm", fixed - drawn["tm"]).loaded("ts", fixed - drawn["ts"])
        lines.append("")
        size = ", ".join(f"{net} {fixed_capacitance(array, net) * 1e15:.2f} fF" for net in ("tm", "ts"))
        lines.append(f"fixed capacitance {name} ({size})")
        for vin, code, push in zip(R5_INPUTS, R5_TRANSITIONS, (-0.5, +0.5)):
            for label, shift in (("every threshold exact", {}), (f"D2 threshold {push:+.1f} LSB", {2: push})):
                settings = converter.Settings(vref=plain.vref, temp_c=plain.temp_c, shift_lsb=shift)
                found = transition(array, settings, code, parameters.vref)
                result, rows = decision_errors(array, settings, vin, parameters.vref)
                lines.append(f"  {label}: transition {code} at {found:.3f} LSB ({found - code:+.3f}); "
                             f"input {vin} LSB gives {result}")
                lines.append("    " + "  ".join(f"D{index} {error:+.3f}" for index, _, _, error in rows))
                if not shift and fixed is None:
                    lines.append("    residues (LSB): " + "  ".join(f"D{index} {residue:+.3f}"
                                                               for index, _, residue, _ in rows))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("mismatch", "ctop"),
                        help="ctop, design review R5's record, now sweeps the fixed capacitance on tm and ts")
    parser.add_argument("--samples", type=int, default=run.SAMPLES)
    parser.add_argument("--seed", type=int, default=run.SEED)
    args = parser.parse_args(argv)
    name, parameters = params.at_this_corner("sweep")
    if parameters is None:
        return 1
    print("")
    if args.record == "mismatch":
        lines = mismatch_sweep(parameters, args.samples, args.seed, name)
    else:
        lines = load_sweep(parameters)
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
