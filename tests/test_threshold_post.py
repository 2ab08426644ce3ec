import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import search  # noqa: E402
import threshold_post  # noqa: E402
from convert_post import RunError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = 1.2 / 256
SUPPLY = 1.8
INPUTS = [87.75, 127.75, 112.25, 96.25, 64.25, 126.25, 124.25]
CONVERSION = 500e-9
CYCLE = 25e-9


def attenuation(index):
    """A made-up array: 6 fF of fixed parasitic on 53 fF units."""
    units = threshold_post.units_of(index)
    return units * 53 / (units * 53 + 6)


def write_run(folder, errors, inputs=INPUTS):
    """A threshold run whose decision D(k) trips errors[k] LSB above its node."""
    deck = ["* threshold", ".param dvdd=1.8", ".param " + " ".join(
        f"in{number}={value}" for number, value in enumerate(inputs, start=1))]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    rows = []

    def row(instant, dvalid=0.0, code=0, trk=0.0, top=1.2, q=0.0, strobe=0.0):
        bits = [SUPPLY * ((code >> bit) & 1) for bit in range(8)]
        rows.append([instant, dvalid] + bits + [trk, top, 1.2, q, strobe])

    instant = 0.0
    previous = 0
    for number, vin in enumerate(inputs):
        start = number * CONVERSION
        row(start + 1e-9, code=previous, trk=SUPPLY)
        row(start + 80e-9, code=previous, trk=SUPPLY)
        row(start + 81e-9, code=previous)
        strobe = start + 100e-9

        def compare(index, half, high, units):
            nonlocal strobe
            x = 256 * high / units - vin
            residue = attenuation(index) * (x + errors.get(index, 0.0)) * LSB
            q = int(residue < 0)
            row(strobe - 1e-9, code=previous, top=1.2 + residue)
            row(strobe, code=previous, top=1.2 + residue, strobe=SUPPLY)
            row(strobe + 8e-9, code=previous, top=1.2 + residue, q=SUPPLY * q, strobe=SUPPLY)
            row(strobe + 9e-9, code=previous, top=1.2 + residue, q=SUPPLY * q)
            strobe += CYCLE
            return q

        code = search.convert(compare).code
        instant = start + 470e-9
        row(instant, code=previous)
        row(instant + 1e-9, dvalid=SUPPLY, code=code)
        row(instant + 25e-9, dvalid=SUPPLY, code=code)
        row(instant + 26e-9, code=code)
        previous = code
    row(len(inputs) * CONVERSION + 1e-9, code=previous, trk=SUPPLY)
    names = ["time", "dvalid"] + [f"dout{bit}" for bit in range(8)] + ["trk", "top", "ref", "q", "strobe"]
    with open(os.path.join(folder, "threshold.dat"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for values in rows:
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")


def figures(folder, capsys):
    assert threshold_post.main([str(folder)]) == 0
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values, out


def test_ideal_array_has_no_threshold_error(tmp_path, capsys):
    write_run(tmp_path, {})
    values, out = figures(tmp_path, capsys)
    assert abs(values["thr_offset_lsb"]) < 0.01
    assert values["thr_spread_lsb"] < 0.01
    assert "D1=0.9464" in out


def test_one_late_decision_is_found_through_its_attenuation(tmp_path, capsys):
    # D1 trips 0.6 LSB late on a 2-unit step whose attenuation is 0.946; reading the residue without
    # dividing by a (0.57 LSB), or with the sign swapped, misses the figure by more than the tolerance.
    write_run(tmp_path, {1: 0.6})
    values, out = figures(tmp_path, capsys)
    errors = [float(line.split()[-2]) for line in out.splitlines() if line.startswith("D")]
    offset = sum(errors) / len(errors)
    assert values["thr_offset_lsb"] == pytest.approx(offset, abs=1e-3)
    assert values["thr_spread_lsb"] == pytest.approx(0.6 - offset, abs=0.01)
    assert "largest departure from the common offset at D1" in out


@pytest.mark.parametrize("late,early", [(0.3, -0.2), (-0.2, 0.3)])
def test_worst_is_picked_in_either_order(tmp_path, capsys, late, early):
    write_run(tmp_path, {12: late, 2: early})
    values, out = figures(tmp_path, capsys)
    worst = 12 if abs(late) > abs(early) else 2
    assert f"largest departure from the common offset at D{worst}" in out
    assert values["thr_spread_lsb"] > 0.25


def test_missing_table_fails(tmp_path, capsys):
    write_run(tmp_path, {})
    os.remove(tmp_path / "threshold.dat")
    assert threshold_post.main([str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, {})
    shutil.copyfile(os.path.join(CASES, "threshold_garbled.dat"), tmp_path / "threshold.dat")
    assert threshold_post.main([str(tmp_path)]) == 1


def test_code_that_the_decisions_do_not_give_fails(tmp_path):
    write_run(tmp_path, {})
    path = tmp_path / "threshold.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("dout0")
    changed = []
    for line in lines[1:]:
        fields = line.split()
        if float(fields[1]) > 0.9:
            fields[column] = f"{SUPPLY - float(fields[column]):.9e}"
        changed.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + changed) + "\n")
    with pytest.raises(RunError):
        table = threshold_post.read_table(str(path))
        codes = [code for _, code in threshold_post.read_codes(table, SUPPLY)]
        groups = threshold_post.strobes_by_conversion(table, SUPPLY)
        threshold_post.replay(INPUTS[0], threshold_post.read_decisions(table, SUPPLY, groups[0]), codes[0])
