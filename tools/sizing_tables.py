#!/usr/bin/env python3
"""Sizing tables of the SKY130 devices that gist-sar uses, from ngspice sweeps at tt, ss and ff.

Writes build/tables/gmid_CORNER.csv, ron_CORNER.csv, delay_CORNER.csv and summary.txt.
The tables are generated and never committed.
"""
import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile

LIB = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": (1.8, 27), "ss": (1.62, -40), "ff": (1.98, 85)}
WIDTH = 5.0

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
    "pfet_01v8_hvt": ("p", [0.15, 0.5, 1.0]),
}

# switches: (name, device, length, gate drive)
SWITCHES = [
    ("nfet_01v8_static", "nfet_01v8", 0.15, "static"),
    ("nfet_01v8_boosted", "nfet_01v8", 0.15, "boosted"),
    ("nfet_01v8_lvt_boosted", "nfet_01v8_lvt", 0.15, "boosted"),
    ("pfet_01v8_static", "pfet_01v8", 0.35, "static"),
    ("pfet_01v8_lvt_static", "pfet_01v8_lvt", 0.35, "static"),
]

LOADS_FF = [5, 20, 100, 500]
SIGNAL_STEP = 0.05
GATE_STEP = 0.025


def junctions(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run_deck(text, folder):
    # Plain ngspice takes the kit's settings only from a .spiceinit beside the deck; without them the hvt
    # devices stop with BSIM parameter errors at ss.
    shutil.copyfile(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/ngspice/spinit"),
                    os.path.join(folder, ".spiceinit"))
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower().split("simulation executed")[0][-2000:]:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"ngspice failed in {folder}")
    return result.stdout


def read_columns(path, names):
    """wrdata writes (x, y) pairs for every vector; keep x once."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            values = [float(value) for value in fields]
            rows.append([values[0]] + values[1::2])
    if not rows or len(rows[0]) != len(names) + 1:
        raise RuntimeError(f"{path}: expected {len(names)} columns")
    return rows


def gmid_table(corner, folder):
    vdd, temp = CORNERS[corner]
    lines = [f"sizing table gm/ID {corner}", f".lib {LIB} {corner}", f".temp {temp}",
             f"vg g 0 0", f"egp gp 0 vol='{vdd} - v(g)'", f"vdn dn 0 {vdd / 2}", f"vsup sup 0 {vdd}"]
    probes, keys = [], []
    for device, (kind, lengths) in DEVICES.items():
        for length in lengths:
            name = f"{device}_{int(length * 1000)}"
            model = f"sky130_fd_pr__{device}"
            if kind == "n":
                lines.append(f"x{name} dn g 0 0 {model} w={WIDTH} l={length} {junctions(WIDTH)}")
            else:
                lines.append(f"x{name} dn gp sup sup {model} w={WIDTH} l={length} {junctions(WIDTH)}")
            for parameter in ("id", "gm", "gds", "cgg"):
                probes.append(f"@m.x{name}.m{model}[{parameter}]")
            keys.append((device, length, kind))
    lines += [".control", "set num_threads=1", "save " + " ".join(probes),
              f"dc vg 0 {vdd} {GATE_STEP}", "wrdata gmid.dat " + " ".join(probes), ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder)
    rows = read_columns(os.path.join(folder, "gmid.dat"), probes)
    table = []
    for row in rows:
        vgs = row[0]
        for index, (device, length, kind) in enumerate(keys):
            drain, gm, gds, cgg = row[1 + 4 * index: 5 + 4 * index]
            drain = abs(drain)
            if drain < 1e-12:
                continue
            table.append({
                "device": device, "l_um": length, "vgs": round(vgs, 4),
                "id_per_um_ua": drain / WIDTH * 1e6,
                "gm_id": gm / drain,
                "ft_ghz": gm / (2 * math.pi * abs(cgg)) / 1e9 if cgg else 0.0,
                "gain": gm / gds if gds > 0 else 0.0,
                "cgg_per_um_ff": abs(cgg) / WIDTH * 1e15,
            })
    return table


def ron_table(corner, folder):
    vdd, temp = CORNERS[corner]
    lines = [f"sizing table switch Ron {corner}", f".lib {LIB} {corner}", f".temp {temp}",
             "vs s 0 0", "es2 d 0 vol='v(s) + 0.01'", f"vsup sup 0 {vdd}",
             f"egb gb 0 vol='v(s) + {vdd}'"]
    probes = []
    for name, device, length, drive in SWITCHES:
        model = f"sky130_fd_pr__{device}"
        width = 1.0
        if device.startswith("n"):
            gate, bulk = ("gb", "s") if drive == "boosted" else ("sup", "0")
        else:
            gate, bulk = ("0", "sup")
        lines.append(f"v{name} d d{name} 0")
        lines.append(f"x{name} d{name} {gate} s {bulk} {model} w={width} l={length} {junctions(width)}")
        probes.append(f"i(v{name})")
    lines += [".control", "set num_threads=1", f"dc vs 0 {vdd} {SIGNAL_STEP}",
              "wrdata ron.dat " + " ".join(probes), ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder)
    rows = read_columns(os.path.join(folder, "ron.dat"), probes)
    table = []
    for row in rows:
        for index, (name, device, length, drive) in enumerate(SWITCHES):
            current = abs(row[1 + index])
            table.append({"switch": name, "l_um": length, "vsig": round(row[0], 4),
                          "ron_ohm_um": 0.01 / current if current > 0 else float("inf")})
    return table


def delay_table(corner, folder):
    vdd, temp = CORNERS[corner]
    lines = [f"sizing table inverter delay {corner}", f".lib {LIB} {corner}", f".temp {temp}",
             f"vsup sup 0 {vdd}", f"vin in 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 10n)"]
    probes = ["v(in)"]
    for load in LOADS_FF:
        lines.append(f"xn{load} out{load} in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 {junctions(1)}")
        lines.append(f"xp{load} out{load} in sup sup sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 {junctions(2)}")
        lines.append(f"cl{load} out{load} 0 {load}f")
        probes.append(f"v(out{load})")
    meas = []
    for load in LOADS_FF:
        half = vdd / 2
        meas.append(f"meas tran fall{load} trig v(in) val={half} rise=1 targ v(out{load}) val={half} fall=1")
        meas.append(f"meas tran rise{load} trig v(in) val={half} fall=1 targ v(out{load}) val={half} rise=1")
        meas.append(f"echo delay {load} $&fall{load} $&rise{load}")
    lines += [".control", "set num_threads=1", "tran 5p 12n"] + meas + [".endc", ".end"]
    output = run_deck("\n".join(lines) + "\n", folder)
    table = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "delay":
            table.append({"inverter": "n1/p2hvt", "load_ff": int(fields[1]),
                          "tphl_ps": float(fields[2]) * 1e12, "tplh_ps": float(fields[3]) * 1e12})
    if len(table) != len(LOADS_FF):
        raise RuntimeError(f"delay table {corner}: {len(table)} of {len(LOADS_FF)} loads measured")
    return table


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def nearest(rows, key, target, **match):
    chosen = [row for row in rows if all(row[k] == v for k, v in match.items())]
    return min(chosen, key=lambda row: abs(row[key] - target))


def summary_lines(corner, gmid, ron, delay):
    vdd, temp = CORNERS[corner]
    lines = [f"[{corner}] {vdd} V, {temp} C"]
    for device, (_, lengths) in DEVICES.items():
        for length in lengths:
            for target in (10, 15, 20):
                row = nearest(gmid, "gm_id", target, device=device, l_um=length)
                lines.append(f"  {device} L={length}: gm/ID {row['gm_id']:.1f} at Vgs {row['vgs']:.3f} V, "
                             f"{row['id_per_um_ua']:.3g} uA/um, ft {row['ft_ghz']:.2f} GHz, gm/gds {row['gain']:.0f}")
    for name, _, length, _ in SWITCHES:
        for vsig in (0.0, 0.6, 1.05, 1.2):
            row = nearest(ron, "vsig", vsig, switch=name)
            lines.append(f"  {name} L={length}: Ron*W {row['ron_ohm_um']:.0f} ohm*um at {row['vsig']:.2f} V")
    for row in delay:
        lines.append(f"  inverter n1/p2hvt into {row['load_ff']} fF: tphl {row['tphl_ps']:.0f} ps, "
                     f"tplh {row['tplh_ps']:.0f} ps")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    summary = ["Generated by tools/sizing_tables.py from ngspice sweeps; W = 5 um for gm/ID, 1 um for Ron."]
    for corner in args.corners:
        with tempfile.TemporaryDirectory(prefix=f"tables_{corner}_") as folder:
            gmid = gmid_table(corner, folder)
            ron = ron_table(corner, folder)
            delay = delay_table(corner, folder)
        write_csv(os.path.join(args.out, f"gmid_{corner}.csv"), gmid)
        write_csv(os.path.join(args.out, f"ron_{corner}.csv"), ron)
        write_csv(os.path.join(args.out, f"delay_{corner}.csv"), delay)
        summary += summary_lines(corner, gmid, ron, delay)
    with open(os.path.join(args.out, "summary.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    print("\n".join(summary))


if __name__ == "__main__":
    main()
