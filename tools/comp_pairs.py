#!/usr/bin/env python3
"""Couplings of each matched pair of the extracted sar_comp, side by side, and their largest difference."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from array_coupling import NetlistError, read  # noqa: E402

PAIRS = [("lgpm", "lgnm"), ("lgps", "lgns"), ("dam", "dbm"), ("das", "dbs"), ("la", "lb"), ("da", "db"),
         ("popm", "ponm"), ("pops", "pons"), ("g2pm", "g2nm"), ("g2ps", "g2ns"), ("o2pm", "o2nm"), ("o2ps", "o2ns")]
QUIET = {"vdda", "vssa", "vbn", "vaz", "inm", "ins", "inrm", "inrs"}

# The latch pairs' source nodes are each their own mirror image, so each is matched against itself: its
# coupling to one side of a pair against its coupling to the other.
SELF = ["ltm", "lts"]

# A net that is one side of a pair is taken together with its image, since the two move together until the
# decision and a mirror image matches them crosswise. For a pair of one path, the other preamp's nets carry
# a signal of their own, so they are taken alone.
MIRRORED = PAIRS + [("pcpm", "pcnm"), ("pcps", "pcns"), ("sa", "ra")]
IMAGE = {}
for first, second in MIRRORED:
    IMAGE[first], IMAGE[second] = second, first
PREAMPS = {path: {net + path + end for net in ("pop", "pon", "pcp", "pcn", "g2p", "g2n", "o2p", "o2n", "lgp", "lgn")
                  for end in ("", "/r")} | {"ptail" + path, "p2t" + path} for path in "ms"}


def image_of(net):
    base, slash, end = net.partition("/")
    return IMAGE.get(base, base) + slash + end


def load_nodes(path):
    """Each inner node of a resistor chain, named after the switching net at one of its ends (popm/r)."""
    with open(path) as handle:
        lines = handle.read().replace("\n+", " ").splitlines()
    ends, others = {}, set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x"):
            continue
        if "res" in words[-1]:
            ends.setdefault(words[1], set()).add(words[2])
            ends.setdefault(words[2], set()).add(words[1])
        else:
            others.update(words[1:-1])
    inner = {net for net in ends if net.startswith("net_") and net not in others}
    owner = {}
    for start in sorted(net for net in ends if net not in inner and net not in QUIET):
        stack = [start]
        while stack:
            for node in ends[stack.pop()] & inner - set(owner):
                owner[node] = start + "/r"
                stack.append(node)
    return owner


def coupling(caps, net, other):
    return caps.get(tuple(sorted((net, other))), 0.0)


def compare(caps, nets, pair, alone):
    """Table lines and (largest difference, its net) to a switching net, in fF."""
    first, second = pair
    lines = [f"{first}/{second}", f"  {'net':24s} {first:>8s} {second:>8s} {'diff':>8s}"]
    rows = {}
    for net in nets - set(pair):
        a, b = coupling(caps, first, net), coupling(caps, second, net)
        if a or b:
            key = "+".join(sorted({net, net if net in alone else image_of(net)}))
            rows.setdefault(key, []).append((net, a, b))

    worst = (0.0, None)
    for key, members in sorted(rows.items(), key=lambda item: -max(max(row[1:]) for row in item[1])):
        a, b = sum(row[1] for row in members), sum(row[2] for row in members)
        if len(members) > 1:
            lines += [f"  {net:24s} {x:8.3f} {y:8.3f}" for net, x, y in sorted(members)]
        quiet = key in QUIET
        lines.append(f"  {key:24s} {a:8.3f} {b:8.3f} {abs(a - b):8.3f}{'  quiet' if quiet else ''}")
        if not quiet and abs(a - b) > worst[0]:
            worst = (abs(a - b), key)
    lines.append(f"  between the sides {coupling(caps, first, second):.3f}, worst {worst[0]:.3f} to {worst[1] or '-'}")
    return lines, worst


def compare_self(caps, nets, net):
    """As compare, for a net that is its own image: its couplings to the two sides of each pair."""
    lines = [net, f"  {'pair':24s} {'first':>8s} {'second':>8s} {'diff':>8s}"]
    worst = (0.0, None)
    sides = [(first + end, second + end) for first, second in MIRRORED for end in ("", "/r")]
    for first, second in sorted(sides):
        a, b = coupling(caps, net, first), coupling(caps, net, second)
        if not (a or b):
            continue
        lines.append(f"  {first + '/' + second:24s} {a:8.3f} {b:8.3f} {abs(a - b):8.3f}")
        if abs(a - b) > worst[0]:
            worst = (abs(a - b), f"{first}/{second}")
    lines.append(f"  worst {worst[0]:.3f} to {worst[1] or '-'}")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/sar_comp.spice")
    parser.add_argument("--straight", action="store_true", help="take every net alone, images too")
    args = parser.parse_args(argv)
    try:
        caps, nets = read(args.netlist, cell="sar_comp")
        owner = load_nodes(args.netlist)
    except (OSError, NetlistError) as error:
        print(f"comp_pairs: {args.netlist}: {error}", file=sys.stderr)
        return 1

    # inner nodes of a chain count with the chain
    lumped = {}
    for (first, second), value in caps.items():
        key = tuple(sorted((owner.get(first, first), owner.get(second, second))))
        lumped[key] = lumped.get(key, 0.0) + value
    nets = {owner.get(net, net) for net in nets}

    summary, mismatch = [], 0.0
    for pair in PAIRS:
        missing = [net for net in pair if net not in nets]
        if missing:
            print(f"comp_pairs: {args.netlist}: no net {', '.join(missing)}", file=sys.stderr)
            return 1
        path = pair[0][-1]
        others = [members for name, members in PREAMPS.items() if path in PREAMPS and name != path]
        alone = nets if args.straight else set().union(*others)
        lines, (worst, net) = compare(lumped, nets, pair, alone)
        print("\n".join(lines) + "\n")
        summary.append(f"{pair[0] + '/' + pair[1]:12s} {worst:6.3f}  {net or '-'}")
        mismatch = max(mismatch, worst)

    for net in SELF:
        if net not in nets:
            print(f"comp_pairs: {args.netlist}: no net {net}", file=sys.stderr)
            return 1
        lines, (worst, pair) = compare_self(lumped, nets, net)
        print("\n".join(lines) + "\n")
        summary.append(f"{net:12s} {worst:6.3f}  {pair or '-'}")
        mismatch = max(mismatch, worst)

    print("\n".join(summary))
    print(f"pair_mismatch_ff = {mismatch:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
