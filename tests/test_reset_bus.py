"""The reset bus of benches/reset_bus.spice, which the array's block benches use in place of sar_drivers, is
the drivers' own: the same devices, nodes, kinds and sizes."""
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BUS = ("xtrf1p", "xtrf1n", "xrbcp1", "xrbcp2", "xrbcn1", "xrbcn2", "xrbref", "xrbcm", "xrbc1", "xrbc2")


def devices(path, subckt):
    """{name: (nodes and kind, sizes)} of the bus's devices inside one subcircuit; comments dropped."""
    found, inside = {}, False
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if line.lower().startswith(".subckt"):
                inside = line.split()[1] == subckt
            elif line.lower().startswith(".ends"):
                inside = False
            elif inside and line.split() and line.split()[0] in BUS:
                words = line.split()
                sizes = tuple(sorted(w for w in words if "=" in w))
                found[words[0]] = (tuple(w for w in words[1:] if "=" not in w), sizes)
    return found


def test_bench_bus_is_the_drivers_bus():
    drivers = devices(os.path.join(ROOT, "spice", "sar_drivers.spice"), "sar_drivers")
    bench = devices(os.path.join(ROOT, "benches", "reset_bus.spice"), "reset_switches")
    assert sorted(drivers) == sorted(BUS) and sorted(bench) == sorted(BUS)
    assert bench == drivers


def test_a_changed_size_is_seen(tmp_path):
    text = open(os.path.join(ROOT, "benches", "reset_bus.spice")).read()
    changed = tmp_path / "bus.spice"
    changed.write_text(re.sub(r"(xrbcm .*?)w=64", r"\1w=32", text, count=1))
    drivers = devices(os.path.join(ROOT, "spice", "sar_drivers.spice"), "sar_drivers")
    assert devices(str(changed), "reset_switches") != drivers


def test_a_missing_file_fails():
    with pytest.raises(OSError):
        devices(os.path.join(ROOT, "benches", "no_such_bus.spice"), "reset_switches")
