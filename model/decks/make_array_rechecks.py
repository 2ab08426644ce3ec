#!/usr/bin/env python3
"""Types out model/decks/array_rechecks.sp: the array and comparator on the path that re-checks at every chance.

The plate levels of every cycle come from model/search.py, which runs the search step for step as sar_ctrl does,
with each decision forced to the q of PATH. On that path every main decision toggles, so the secondary re-checks
at D3, D5, D7, D9 and D11, and the deck reads the residue on ts against refs at the strobes of D5 to D11. The
rest of the deck (supplies, reset bus, top-side gates, comparator and read-out) is that of array_steps.sp.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from search import GROUPS, convert  # noqa: E402

# The path, forced to the q of its decisions D1 to D12 and converted at two inputs: m1..m7 = 1, 0, 1, 0, 1, 0, 1,
# near 170 LSB, on which every main decision toggles, so that the secondary re-checks at D3 to D11, each agreeing
# with the decision it re-checks. D13 is not run, so the join stays open. READ lists (decision, cycle) of the
# re-checks read; decision k is strobed in cycle k + 2. The inputs, in LSB of vref/256, lie either side of D11's
# node (168) and within 24 LSB of every node read.
PATHS = {
    "alternating": {"q": {1: 1, 2: 0, 3: 1, 4: 1, 5: 0, 6: 0, 7: 1, 8: 1, 9: 0, 10: 0, 11: 1, 12: 1},
                    "read": ((5, 7), (7, 9), (9, 11), (11, 13)), "inputs": (172.25, 164.25)},
}
# the deck's conversions after the warm-up, in order: (path, input in LSB)
CONVERSIONS = tuple((name, lsb) for name, path in PATHS.items() for lsb in path["inputs"])


def run_path(name):
    q = PATHS[name]["q"]
    return convert(lambda index, half, high, units: q.get(index, 1))


def cycle_levels(name):
    """Plate level of each group in each decision cycle 3 to 14 on one path, {cycle: [57 levels]}."""
    cycles = run_path(name).cycles
    missing = sorted(set(range(3, 15)) - set(cycles))
    if missing:
        raise ValueError(f"no levels for cycles {missing}")
    return {cycle: cycles[cycle] for cycle in range(3, 15)}


def deciding_cycles(name):
    """Cycles in which the latch fires on one path: every main decision and every re-check made."""
    return sorted(d.index + 2 for d in run_path(name).decisions if d.index <= 12)


def recheck_cycles(name):
    return sorted(d.index + 2 for d in run_path(name).decisions if d.recheck)


def timeline(group):
    """PWL points of one group over the warm-up and every conversion, as (time, value) expressions."""
    points = ["0 {vin1}"]
    for k, (name, _) in enumerate(CONVERSIONS):
        levels = cycle_levels(name)
        start = f"W+{16 * k}*T"
        vin = f"{{vin{k + 1}}}"
        if k > 0:
            points.append(f"{{{start}+0.5n}} {vin}")
        points.append(f"{{{start}+3*T}} {vin}")
        points.append(f"{{{start}+3*T+0.5n}} 0")
        level = 0
        for cycle in range(3, 15):
            new = levels[cycle][group]
            if new != level:
                old = "{vref}" if level else "0"
                points.append(f"{{{start}+{cycle}*T+2n}} {old}")
                points.append(f"{{{start}+{cycle}*T+2.5n}} {'{vref}' if new else '0'}")
                level = new
        points.append(f"{{W+{16 * (k + 1)}*T}} {'{vref}' if level else '0'}")
    return points


def pwl(name, node, points):
    lines = []
    line = f"{name} {node} 0 pwl("
    for point in points:
        if len(line) + len(point) > 110:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return lines


def enable_points():
    """cen: high in each conversion's deciding cycles, from 3 ns into the cycle to 3 ns into the next."""
    points = ["0 0"]
    for k, (name, _) in enumerate(CONVERSIONS):
        start = f"W+{16 * k}*T"
        cycles = deciding_cycles(name)
        for cycle in cycles:
            if cycle - 1 not in cycles:
                points += [f"{{{start}+{cycle}*T+2.5n}} 0", f"{{{start}+{cycle}*T+3n}} {{dvdd}}"]
            if cycle + 1 not in cycles:
                points += [f"{{{start}+{cycle + 1}*T+2.5n}} {{dvdd}}", f"{{{start}+{cycle + 1}*T+3n}} 0"]
    return points


def select_points(main):
    """Path selects in each re-check cycle: the main's opens at 1 ns, the secondary's closes at 3 ns, and
    back in the next cycle, the secondary's opening at 1 ns and the main's closing at 3 ns."""
    idle = "{dvdd}" if not main else "0"
    active = "0" if not main else "{dvdd}"
    points = [f"0 {idle}"]
    for k, (name, _) in enumerate(CONVERSIONS):
        start = f"W+{16 * k}*T"
        for cycle in recheck_cycles(name):
            on, off = ("1n", "3n") if main else ("3n", "1n")
            points += [f"{{{start}+{cycle}*T+{on}}} {idle}", f"{{{start}+{cycle}*T+{on}+0.5n}} {active}",
                       f"{{{start}+{cycle + 1}*T+{off}}} {active}", f"{{{start}+{cycle + 1}*T+{off}+0.5n}} {idle}"]
    return points


def deck():
    sources = {}
    plates = []
    for group in range(GROUPS):
        points = tuple(timeline(group))
        if points not in sources:
            sources[points] = f"g{len(sources)}"
        plates.append(sources[points])

    out = ["* array_rechecks: residue on ts at the strobes of the re-checks D5 to D11, with the comparator",
           "* Generated by model/decks/make_array_rechecks.py from model/search.py; edit the script, not this file.",
           ".include @HEADER@",
           ".include @NETLIST@",
           ".include @ROOT@/spice/sar_bias.spice",
           ".include @ROOT@/spice/sar_comp.spice",
           ".include @ROOT@/benches/reset_bus.spice",
           ".param T=31.25n",
           ".param " + " ".join(f"vin{k + 1}={{{lsb}*vref/256}}" for k, (_, lsb) in enumerate(CONVERSIONS)),
           "* three conversions of warm-up, as in array_steps.sp",
           ".param W={48*T}",
           ".csparam vref={vref}",
           ".csparam T={T}",
           ".csparam W={W}",
           "",
           "* The path forced through the plate and gate sequence that sar_ctrl makes (model/search.py):",
]
    for name, path in PATHS.items():
        out += [f"* {name}, q of D1 to D12 " + " ".join(str(path["q"].get(d, "-")) for d in range(1, 13))
                + ", at " + " and ".join(f"{v} LSB" for v in path["inputs"])]
    out += [
           "* The join stays open and its node top on the bus.",
           "",
           "* supplies",
           "vsup sup 0 {vdd}",
           "rsup sup vdda 1",
           "vref_src refsrc 0 {vref}",
           "rref refsrc vref 10",
           "",
           "* the tops' reset level: vref in each first tracking cycle, then vcm until tracking ends",
           "vtref trefsrc 0 pulse({dvdd} 0 {T} 0.5n 0.5n {15*T-0.5n} {16*T})",
           "rtref trefsrc tref 50",
           "vtrk trksrc 0 pulse({dvdd} 0 {3*T} 0.5n 0.5n {13*T-0.5n} {16*T})",
           "rtrk trksrc trk 50",
           "xbus tref trk vref vcm vrst vdda 0 reset_switches",
           "",
           "* Plate levels: vin while tracking (cycles 0 to 2), low at cycle 3, then each group's level from 2 ns",
           "* into every cycle in which the controller changes it, parked groups included. One source a timeline."]
    for points, name in sources.items():
        out += pwl(f"v{name}", name, points)
    out += ["", "* one 100 ohm leg per group"]
    out += [f"rb{group} {plates[group]} b{group} 100" for group in range(GROUPS)]
    out += ["",
            "* Top-side gates, active low, every 16 cycles, as in array_steps.sp",
            "vrstb rstsrc 0 pulse(0 {dvdd} {2.5*T} 0.5n 0.5n {13.5*T-0.5n} {16*T})",
            "rrst rstsrc rst_b 50"]
    for k in range(2, 8):
        out += [f"vjm{k} jm{k}src 0 pulse({{dvdd}} 0 {{{2 * k}*T+1n}} 0.5n 0.5n {{{16 - 2 * k}*T-1.5n}} {{16*T}})",
                f"rjm{k} jm{k}src jm{k}_b 50"]
    for k in range(2, 7):
        out += [f"vjs{k} js{k}src 0 pulse({{dvdd}} 0 {{{2 * k + 3}*T+1n}} 0.5n 0.5n {{{13 - 2 * k}*T-1.5n}} {{16*T}})",
                f"rjs{k} js{k}src js{k}_b 50"]
    out += ["",
            "* the join open and its node held on the bus",
            "vstm stm_b 0 {dvdd}",
            "vsts sts_b 0 {dvdd}",
            "vnrst nrst_b 0 0",
            "",
            "* The comparator moves to the secondary for each re-check cycle and back in the next, in the",
            "* sequencer's order: the old path's select opens, then the new one's closes, while the latch is in reset."]
    out += pwl("vselm", "selmsrc", select_points(main=True))
    out += ["rselm selmsrc selm_b 50"]
    out += pwl("vsels", "selssrc", select_points(main=False))
    out += ["rsels selssrc sels_b 50",
            "",
            "xarr " + " ".join(f"b{g}" for g in range(GROUPS)),
            "+ top tm ts ref refs vrst rst_b jm2_b jm3_b jm4_b jm5_b jm6_b jm7_b js2_b js3_b js4_b js5_b js6_b "
            "stm_b sts_b nrst_b vdda 0",
            "+ sar_array",
            "",
            "* comparator, clocked from cycle starts, enabled in the cycles in which each path decides",
            "vclk clksrc 0 pulse(0 {dvdd} 0 0.5n 0.5n {T/2-0.5n} {T})",
            "rclk clksrc clk 50"]
    out += pwl("vcen", "censrc", enable_points())
    out += ["rcen censrc cen 50",
            "vpda pda 0 0",
            "* rst, the comparator's offset storage, high while the tops are reset",
            "vaz azsrc 0 pulse({dvdd} 0 {2.5*T} 0.5n 0.5n {13.5*T-0.5n} {16*T})",
            "raz azsrc rst 50",
            "xbias pda trk vbn vcm vref vdda 0 sar_bias",
            "xcomp ref tm refs ts vref clk cen rst selm_b sels_b q vbn pda vdda 0 sar_comp",
            "cq q 0 5f",
            "* estimated wire loads, as in the analog top",
            "cw_ref ref 0 2f",
            "cw_refs refs 0 2f",
            "cw_tm tm 0 2f",
            "cw_ts ts 0 2f",
            "",
            ".options klu",
            f".tran 0.1n {{W+{16 * len(CONVERSIONS)}*T}}",
            ".save v(tm) v(ts) v(ref) v(refs) v(xcomp.lclk) v(sup)",
            "",
            ".control",
            "set num_threads=1",
            "run",
            "meas tran vddv find v(sup) at=1n",
            "let half = vddv/2",
            "* the level the tops and references sampled, held on refs in the first decision cycle",
            "let tsample = W + 3 * T",
            "meas tran sampled find v(refs) at=$&tsample",
            "let vcm_level = sampled",
            "print vcm_level",
            ]
    for p, (name, path) in enumerate(PATHS.items()):
        first = [k for k, (conversion, _) in enumerate(CONVERSIONS) if conversion == name][0]
        out += [f"compose cycle values " + " ".join(str(cycle) for _, cycle in path["read"]),
                "let count = length(cycle)",
                "let i = 0",
                "while i < count",
                "  let step = cycle[i]",
                f"  let start1 = W + step * T + {16 * first} * T",
                "  let start2 = start1 + 16 * T",
                "  meas tran strobe1 when v(xcomp.lclk)=$&half rise=1 td=$&start1",
                "  meas tran strobe2 when v(xcomp.lclk)=$&half rise=1 td=$&start2",
                "  let t1 = strobe1 - 0.2n",
                "  let t2 = strobe2 - 0.2n",
                "  meas tran input1 find v(ts) at=$&t1",
                "  meas tran input2 find v(ts) at=$&t2",
                "  meas tran ref1 find v(refs) at=$&t1",
                "  meas tran ref2 find v(refs) at=$&t2",
                "  let r1 = input1 - ref1",
                "  let r2 = input2 - ref2",
                "  let after = (strobe1 - start1) * 1e9",
                f"  echo \"{name} cycle $&step: residue1 $&r1 residue2 $&r2 strobe $&after ns\"",
                "  let i = i + 1",
                "end"]
    out += [
            ".endc",
            ".end"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "array_rechecks.sp"))
    args = parser.parse_args()
    with open(args.out, "w") as handle:
        handle.write(deck())


if __name__ == "__main__":
    main()
