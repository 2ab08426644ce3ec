#!/usr/bin/env python3
"""Types out spice/sar_drivers.spice: bottom-plate drivers of the 57 groups and the top-switch gate logic."""

from gen_array import JUNCTION_WIDTH, MAIN, SECONDARY, bottom_plates
import netlist as netlist_cli

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# ss figures from build/tables (Ron*W in ohm*um, 1 um wide, 10 mV across)
RON_NFET_STATIC = 843       # nfet_01v8 L=0.15, gate at vdda, source at 0
RON_NFET_BOOSTED = 843      # nfet_01v8 L=0.15, gate at source + vdda
RON_PFET_LVT_VREF = 8890    # pfet_01v8_lvt L=0.35, gate at 0, passing 1.2 V
UNIT_FF = 61.4
BOOST_LOSS = 1.3            # vg reaches about 0.85 vdda above vbus

# widths per unit of a group (um)
VREF_PER_UNIT = 0.72        # tau 0.76 ns, 0.25 LSB in 5.3 ns
VSSA_PER_UNIT = 0.07
BUS_PER_UNIT = 0.04         # tau 1.7 ns per group behind the main switch
PULLUP_PER_UNIT = 0.1
PULLDOWN_PER_UNIT = 0.05
MINIMUM = 0.42

JOIN_SWITCH = {k: JUNCTION_WIDTH[units] for k, units in enumerate(MAIN, start=1) if k > 1}
SECONDARY_JOIN_SWITCH = {k: JUNCTION_WIDTH[units] for k, units in enumerate(SECONDARY, start=1) if k > 1}
RESET_SWITCH_TOTAL = 66
RESET_BUS_SWITCH = 64       # each, vref and vcm to vrst; 1.4 ns on 15.7 pF of tops at ss in series with the resets

# The drawn array puts 27 to 28 fF on each of its stm_b, sts_b and nrst_b lines; the join drives two.
TOP_RESET_LOAD_FF = 30
JOIN_GATE_LOAD_FF = 56
SELECT_GATE_WIDTH = 0.84


def device(name, drain, gate, source, bulk, model, width, length, reason):
    width = round(width, 2)
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} $ {reason}")


def inverter(name, output, node_in, p_width, n_width, reason, length=0.15):
    return [device(f"{name}p", output, node_in, "vdda", "vdda", PFET_HVT, p_width, length, reason),
            device(f"{name}n", output, node_in, "vssa", "vssa", NFET, n_width, length, reason)]


def nand(name, output, first, second, p_width, n_width, reason):
    return [device(f"{name}p1", output, first, "vdda", "vdda", PFET_HVT, p_width, 0.15, reason),
            device(f"{name}p2", output, second, "vdda", "vdda", PFET_HVT, p_width, 0.15, reason),
            device(f"{name}n1", output, first, f"{name}_s", "vssa", NFET, n_width, 0.15, reason),
            device(f"{name}n2", f"{name}_s", second, "vssa", "vssa", NFET, n_width, 0.15, reason)]


def group_lines(index, units):
    plate, level, gate = f"b{index}", f"lvl{index}", f"g{index}"
    vref_width = max(MINIMUM, VREF_PER_UNIT * units)
    vssa_width = max(MINIMUM, VSSA_PER_UNIT * units)
    bus_width = max(MINIMUM, BUS_PER_UNIT * units)
    load_ff = units * UNIT_FF
    vref_ron = RON_PFET_LVT_VREF / vref_width
    bus_ron = RON_NFET_BOOSTED * BOOST_LOSS / bus_width
    return [
        f"* group {index}, {units}u",
        device(f"bus{index}", "vbus", "vg", plate, "vbus", NFET, bus_width, 0.15,
               f"{bus_ron:.0f} ohm, tau {bus_ron * load_ff * 1e-6:.2f} ns"),
        device(f"ref{index}", plate, gate, "vref", "vdda", PFET_LVT, vref_width, 0.35,
               f"{vref_ron:.0f} ohm, tau {vref_ron * load_ff * 1e-6:.2f} ns"),
        device(f"gnd{index}", plate, gate, "vsw", "vssa", NFET, vssa_width, 0.15,
               f"{RON_NFET_STATIC / vssa_width:.0f} ohm, joined plates only rise"),
        device(f"up{index}", gate, level, "vdda", "vdda", PFET_HVT,
               max(MINIMUM, PULLUP_PER_UNIT * units), 0.15, "vref leg off in 0.3 ns"),
        device(f"dn{index}", gate, level, "enb", "vssa", NFET,
               max(MINIMUM, PULLDOWN_PER_UNIT * units), 0.15, "vref leg on in 0.15 ns"),
    ]


def sequencer_lines(side, request):
    """Delay taps of stm or sts: x2 after 0.35 ns, x4 after 1 ns, x6 after 1.35 ns at tt."""
    lines = [f"* {request} delay taps"]
    taps = [(f"{side}1", request, 0.42, 0.42, 0.35),
            (f"{side}2", f"{side}1", 0.42, 0.42, 0.35),
            (f"{side}3", f"{side}2", 0.42, 0.42, 1.0),
            (f"{side}4", f"{side}3", 0.42, 0.42, 0.35),
            (f"{side}5", f"{side}4", 0.42, 0.42, 0.35),
            (f"{side}6", f"{side}5", 0.84, 0.84, 0.8)]
    for output, node_in, p_width, n_width, length in taps:
        lines += inverter(f"d{output}", output, node_in, p_width, n_width,
                          f"delay stage, L={length:g}", length)
    lines += nand(f"{request}b", f"{request}_b", request, f"{side}6", SELECT_GATE_WIDTH, SELECT_GATE_WIDTH,
                  "opens at once, closes after the taps; comparator select and join logic")
    return lines


def netlist():
    plates = bottom_plates()
    assert len(plates) == 57 and sum(units for _, _, units in plates) == 256
    levels = [f"lvl{index}" for index in range(57)]
    controls = (["trk", "rst"] + [f"jm{k}" for k in range(2, 8)] + [f"js{k}" for k in range(2, 7)]
                + ["stm", "sts", "tref"])
    gates = ["rst_b"] + [f"jm{k}_b" for k in range(2, 8)] + [f"js{k}_b" for k in range(2, 7)]
    gates += ["stm_b", "sts_b"]
    ports = (levels + controls + ["vg"] + [net for net, _, _ in plates] + gates + ["jn_b", "tr_b", "vrst"]
             + ["vbus", "vref", "vcm", "vdda", "vssa"])

    lines = ["* sar_drivers: bottom-plate drivers and top-switch gates",
             "* Generated by tools/gen_drivers.py; edit the script, not this file.",
             "",
             ".subckt sar_drivers " + " ".join(ports),
             ""]

    lines.append("* end of tracking, legs to vref and vssa enabled after vg has fallen")
    lines += inverter("trk1", "trk1", "trk", 0.42, 0.42, "delay stage, L=1", 1.0)
    lines += inverter("trk2", "trkd", "trk1", 0.42, 0.42, "delay stage, L=1", 1.0)
    lines += [device("ennp1", "en_s", "trk", "vdda", "vdda", PFET_HVT, 1, 0.15, "nor, 8 fF load"),
              device("ennp2", "en0", "trkd", "en_s", "vdda", PFET_HVT, 1, 0.15, "nor, 8 fF load"),
              device("ennn1", "en0", "trk", "vssa", "vssa", NFET, 0.42, 0.15, "minimum"),
              device("ennn2", "en0", "trkd", "vssa", "vssa", NFET, 0.42, 0.15, "minimum")]
    lines += inverter("enb", "enb", "en0", 2, 8, "rail sinks the vref-leg gates of a whole section")
    lines += inverter("en", "en", "enb", 4, 2, "40 fF of footer gate in 0.2 ns")
    lines.append("* The footer is the one path to vssa of every low plate. It is open while tracking, "
                 "so the plates")
    lines.append("* meet on vsw through their vssa legs but nowhere else.")
    lines.append(device("foot", "vsw", "en", "vssa", "vssa", NFET, 40, 0.15,
                        f"{RON_NFET_STATIC / 40:.0f} ohm, tau 0.33 ns on 15.7 pF at the first step"))
    lines.append("")

    for index, (_, _, units) in enumerate(plates):
        lines += group_lines(index, units)
    lines.append("")

    lines.append("* top resets")
    lines += inverter("rstb", "rst_b", "rst", 8, 4, f"{RESET_SWITCH_TOTAL} um of lvt gates and 20 fF")
    lines.append("* The resets take vref in the first tracking cycle, which returns the last conversion's charge and")
    lines.append("* follows the input's jump at the reference's own low impedance, and vcm for the rest of tracking, so")
    lines.append("* that the tops and both references sample vcm, well under the gates of the off top switches. From")
    lines.append("* the end of tracking the bus floats on its own decap: vcm droops while sar_bias takes the charge")
    lines.append("* away, and the bus's drawn trunk passes 0.7 fF from tm and from ts.")
    lines += inverter("trf1", "tref_b", "tref", 4, 2, f"{RESET_BUS_SWITCH} um of lvt gate in 0.2 ns")
    lines += nand("rbc", "cm_b", "trk", "tref_b", 4, 4, f"{RESET_BUS_SWITCH} um of lvt gate in 0.2 ns, after xrbref opens")
    lines.append(device("rbref", "vrst", "tref_b", "vref", "vdda", PFET_LVT, RESET_BUS_SWITCH, 0.35,
                        f"{RON_PFET_LVT_VREF / RESET_BUS_SWITCH:.0f} ohm at 1.2 V and ss"))
    lines.append(device("rbcm", "vrst", "cm_b", "vcm", "vdda", PFET_LVT, RESET_BUS_SWITCH, 0.35,
                        "250 ohm at vcm and ss, 47 ns to settle"))
    for index in (1, 2):
        lines.append(device(f"rbc{index}", "vssa", "vrst", "vssa", "vssa", NFET_LVT, 50, 4,
                            "1.7 pF, keeps the bus switch's 30 fC step under 10 mV" if index == 1 else
                            "copy 2 of xrbc1"))
    lines.append("")
    lines.append("* junction switch gates")
    for k, width in JOIN_SWITCH.items():
        lines += inverter(f"jm{k}b", f"jm{k}_b", f"jm{k}", max(MINIMUM, width / 2), max(MINIMUM, width / 4),
                          f"{width} um lvt gate and 5 fF")
    for k, width in SECONDARY_JOIN_SWITCH.items():
        lines += inverter(f"js{k}b", f"js{k}_b", f"js{k}", max(MINIMUM, width / 2), max(MINIMUM, width / 4),
                          f"{width} um lvt gate and 5 fF")
    lines.append("")

    lines += sequencer_lines("m", "stm")
    lines += sequencer_lines("s", "sts")
    lines.append("")
    lines.append("* D13 join: the join node's reset opens on the two requests, the join closes once both")
    lines.append("* comparator paths are on")
    reason = f"{JOIN_GATE_LOAD_FF} fF of drawn stm_b and sts_b lines"
    lines += [device("jnp1", "jn_s", "stm_b", "vdda", "vdda", PFET_HVT, 0.84, 0.15, "nor, stack of two"),
              device("jnp2", "jn", "sts_b", "jn_s", "vdda", PFET_HVT, 0.84, 0.15, "nor, stack of two"),
              device("jnn1", "jn", "stm_b", "vssa", "vssa", NFET, 0.42, 0.15, "minimum"),
              device("jnn2", "jn", "sts_b", "vssa", "vssa", NFET, 0.42, 0.15, "minimum")]
    lines += inverter("jnb", "jn_b", "jn", 2, 1, reason)
    lines += nand("trq", "tr_q", "stm", "sts", MINIMUM, MINIMUM, "minimum")
    lines += inverter("trb", "tr_b", "tr_q", 2, 1, f"{TOP_RESET_LOAD_FF} fF of drawn nrst_b line")
    lines.append("")
    lines.append(".ends sar_drivers")
    return "\n".join(lines) + "\n"


def main(argv=None):
    netlist_cli.write(netlist, "spice/sar_drivers.spice", __doc__, argv)


if __name__ == "__main__":
    main()
