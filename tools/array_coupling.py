#!/usr/bin/env python3
"""Capacitance of every top-plate net of the extracted sar_array, and the threshold shift it implies."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_array  # noqa: E402

UNIT_FF = 53.0          # cap_mim_m3_1 5 um by 5 um at tt
GROUND = {"vssa", "0", "gnd", "vsubs"}
STATIC = {"vdda", "vrst"}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class NetlistError(Exception):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        raise NetlistError(f"not a capacitance: {text}")
    if suffix and suffix[0] not in SCALE:
        raise NetlistError(f"unknown unit in {text}")
    value = float(number) * (SCALE[suffix[0]] if suffix else 1.0)
    if value < 0:
        raise NetlistError(f"negative capacitance: {text}")
    return value


def read(path, cell="sar_array"):
    """Couplings in fF between net pairs, and every net named in the cell."""
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    caps, nets, inside, ended = {}, set(), False, False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise NetlistError(f"line {number}: subcircuit {words[1:2]} is not {cell}")
            nets.update(words[2:])
            inside = True
        elif head == ".ends":
            ended = inside
        elif not inside or ended:
            raise NetlistError(f"line {number}: outside .subckt {cell}: {line.strip()}")
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"line {number}: capacitor without two nets and a value")
            first, second = words[1], words[2]
            key = tuple(sorted((first, second)))
            caps[key] = caps.get(key, 0.0) + farads(words[3]) * 1e15
            nets.update((first, second))
        elif head.startswith("x"):
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        else:
            raise NetlistError(f"line {number}: not a capacitor or device: {line.strip()}")
    if not inside:
        raise NetlistError(f"no .subckt {cell}")
    if not ended:
        raise NetlistError(f".subckt {cell} has no .ends")
    return caps, nets


def top_nets():
    """(net, what it is, S in units, own bottom plates) for every section top, the join node and both references."""
    sections = gen_array.sections()
    plates = gen_array.bottom_plates()
    result, joined = [], {}
    for name, units, top in sections:
        half = name[0]
        joined[half] = joined.get(half, 0) + units
        own = {net for net, section, _ in plates if section == name}
        result.append((top, name, joined[half], own))
    result.append(("top", "join node", 256, set()))
    result.append(("ref", "main reference sample", gen_array.REF_UNITS, set()))
    result.append(("refs", "secondary reference sample", gen_array.REF_UNITS, set()))
    return result


def shift_lsb(coupling_ff, units, unit_ff):
    return 256.0 * coupling_ff / (units * unit_ff)


def report(caps, nets, unit_ff=UNIT_FF):
    """Table lines and the worst shifts, as (lines, worst to a foreign plate, worst to any net).

    A coupling to a net that moves after the sampling instant (a foreign bottom plate, another top,
    a gate) is taken at its worst, a swing of vref at the top's first decision."""
    plates = {net for net, _, _ in gen_array.bottom_plates()}
    tops = top_nets()
    missing = [top for top, _, _, _ in tops if top not in nets]
    if missing:
        raise NetlistError(f"nets not in the netlist: {' '.join(missing)}")
    lines, summary = [], []
    worst_plate, worst_any = (0.0, None, None), (0.0, None, None)
    for top, what, units, own in tops:
        coupled = sorted(((value, next(net for net in pair if net != top)) for pair, value in caps.items()
                          if top in pair and pair[0] != pair[1]), reverse=True)
        ground = sum(value for value, net in coupled if net.lower() in GROUND)
        total = sum(value for value, _ in coupled)
        lines.append(f"{top} ({what}, S = {units} units = {units * unit_ff:.0f} fF): "
                     f"{total:.3f} fF in all, {ground:.3f} fF to ground")
        lines.append(f"  {'net':8s} {'C (fF)':>10s} {'shift (LSB)':>12s}")
        plate_worst, any_worst = (0.0, None, 0.0), (0.0, None, 0.0)
        for value, net in coupled:
            if net.lower() in GROUND:
                kind = "ground"
            elif net in STATIC:
                kind = "static"
            elif net in own:
                kind = "own plate"
            else:
                shift = shift_lsb(value, units, unit_ff)
                kind = f"{shift:.4f}"
                if net in plates and shift > plate_worst[0]:
                    plate_worst = (shift, net, value)
                if shift > any_worst[0]:
                    any_worst = (shift, net, value)
            lines.append(f"  {net:8s} {value:10.4f} {kind:>12s}")
        summary.append((top, units, ground, plate_worst, any_worst))
        if plate_worst[0] > worst_plate[0] or worst_plate[1] is None:
            worst_plate = (plate_worst[0], top, plate_worst[1])
        if any_worst[0] > worst_any[0] or worst_any[1] is None:
            worst_any = (any_worst[0], top, any_worst[1])
    lines.append("")
    lines.append(f"{'top':5s} {'S (units)':>9s} {'ground (fF)':>11s} {'plate':>6s} {'C (aF)':>8s} {'shift':>7s} "
                 f"{'other':>7s} {'C (aF)':>8s} {'shift':>7s}")
    for top, units, ground, (p_shift, p_net, p_value), (a_shift, a_net, a_value) in summary:
        lines.append(f"{top:5s} {units:9d} {ground:11.3f} {p_net or '-':>6s} {p_value * 1000:8.2f} {p_shift:7.4f} "
                     f"{a_net or '-':>7s} {a_value * 1000:8.2f} {a_shift:7.4f}")
    return lines, worst_plate, worst_any


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/sar_array.spice")
    parser.add_argument("--unit-ff", type=float, default=UNIT_FF, help="unit capacitance in fF")
    args = parser.parse_args(argv)
    try:
        caps, nets = read(args.netlist)
        lines, worst_plate, worst_any = report(caps, nets, args.unit_ff)
    except (OSError, NetlistError) as error:
        print(f"array_coupling: {args.netlist}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for name, (shift, top, net) in (("plate", worst_plate), ("any", worst_any)):
        print(f"worst_{name}_shift_lsb = {shift:.4f}  ({top} to {net or 'nothing'})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
