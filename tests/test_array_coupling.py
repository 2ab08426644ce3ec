"""Known answers of the array coupling report."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import array_coupling  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(capsys, name):
    code = array_coupling.main([os.path.join(CASES, name)])
    return code, capsys.readouterr().out


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1].split()[0])
    raise AssertionError(f"{name} not printed")


def row(out, top):
    """Summary row of one top: ground fF, worst plate, its shift, worst other net, its shift."""
    rows = [line.split() for line in out.splitlines() if line.split()[:1] == [top] and len(line.split()) == 9]
    assert len(rows) == 1, top
    words = rows[0]
    return float(words[2]), words[3], float(words[5]), words[6], float(words[8])


@pytest.mark.parametrize("name", ["array_coupling_small.spice", "array_coupling_reversed.spice"])
def test_known_shifts_in_either_order(capsys, name):
    code, out = run(capsys, name)
    assert code == 0
    # 21.2 aF from tm (2 units of 53 fF) to b11: 256 * 0.0212 / 106 = 0.0512 LSB
    ground, plate, plate_shift, other, other_shift = row(out, "tm")
    assert ground == pytest.approx(15.0)
    assert (plate, plate_shift) == ("b11", pytest.approx(0.0512, abs=2e-4))
    assert (other, other_shift) == ("tm7", pytest.approx(0.1280, abs=2e-4))
    assert row(out, "ts")[1:3] == ("b44", pytest.approx(0.0768, abs=2e-4))
    # ref is 2 units: 256 * 0.0212 / 106 = 0.0512 LSB
    assert row(out, "ref")[1:3] == ("b12", pytest.approx(0.0512, abs=2e-4))
    assert figure(out, "worst_plate_shift_lsb") == pytest.approx(0.0768, abs=2e-4)
    assert figure(out, "worst_any_shift_lsb") == pytest.approx(0.1280, abs=2e-4)


def test_own_plates_ground_and_reference_move_nothing(capsys):
    _, out = run(capsys, "array_coupling_small.spice")
    lines = out.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("tm ("))
    kinds = {}
    for line in lines[start + 2:]:
        if not line.startswith("  "):
            break
        words = line.split()
        kinds[words[0]] = " ".join(words[2:])
    assert kinds["b0"] == "own plate"
    assert kinds["vssa"] == "ground"
    assert kinds["vrst"] == "static"


def test_garbled_netlist_fails_without_a_table(capsys):
    code, out = run(capsys, "array_coupling_garbled.spice")
    assert code != 0
    assert out == ""


def test_missing_netlist_fails_without_a_table(capsys):
    code, out = run(capsys, "no_such_netlist.spice")
    assert code != 0
    assert out == ""


def test_netlist_without_a_top_fails(capsys, tmp_path):
    text = open(os.path.join(CASES, "array_coupling_small.spice")).read()
    path = tmp_path / "no_ts6.spice"
    path.write_text("\n".join(line for line in text.splitlines() if "ts6" not in line) + "\n")
    assert array_coupling.main([str(path)]) != 0
    assert capsys.readouterr().out == ""
