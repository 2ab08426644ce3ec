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
INPUTS = [87.75, 127.75, 112.25, 96.25, 64.25, 126.25, 124.25, 127.5, 128.5]
TRANSITION_INPUTS = [8.5, 39.5, 71.5, 103.5, 151.5, 183.5, 215.5, 244.5, 192.5]
TRANSITION_COUNT = 19
CONVERSION = 500e-9
CYCLE = 25e-9


def attenuation(index):
    """A made-up array: 6 fF of fixed parasitic on 53 fF units."""
    units = threshold_post.units_of(index)
    return units * 53 / (units * 53 + 6)


def write_run(folder, errors, inputs=INPUTS, second=TRANSITION_INPUTS, shifts=None, split=0.0, refs_shift=0.0):
    """A threshold run whose decision D(k) trips errors[k] LSB above its node, and whose decisions on node n in
    the conversion of input v trip shifts[v, n] LSB more."""
    deck = ["* threshold", ".param dvdd=1.8",
            ".param " + " ".join(f"in{number}={value}" for number, value in enumerate(inputs, start=1)),
            ".param " + " ".join(f"tr{number}={value}" for number, value in enumerate(second, start=1)),
            ".param second=0", ".param level1={second ? tr1 : in1} level2={second ? tr2 : in2}"]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    write_table(os.path.join(folder, "threshold.dat"), inputs, errors, shifts or {}, split, refs_shift)
    write_table(os.path.join(folder, "transition.dat"), second, errors, shifts or {}, split, refs_shift)


def write_table(path, inputs, errors, shifts, split=0.0, refs_shift=0.0):
    """split (V) opens tm and ts apart at D13 as an unsettled join does; refs_shift (V) moves refs and ts."""
    rows = []

    def row(instant, dvalid=0.0, code=0, trk=0.0, tm=1.2, ts=1.2, q=0.0, strobe=0.0):
        bits = [SUPPLY * ((code >> bit) & 1) for bit in range(8)]
        rows.append([instant, dvalid] + bits + [trk, tm, ts + refs_shift, 1.2, 1.2 + refs_shift, q, strobe])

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
            shift = errors.get(index, 0.0) + shifts.get((vin, 256 * high // units), 0.0)
            residue = attenuation(index) * (x + shift) * LSB
            q = int(residue < 0)
            # the other top mirrors the residue, so a read on the wrong one turns every error around
            tops = {"tm": 1.2 + residue, "ts": 1.2 - residue}
            if index in (3, 5, 7, 9, 11):
                tops = {"tm": 1.2 - residue, "ts": 1.2 + residue}
            elif index == 13:
                tops = {"tm": 1.2 + residue + split, "ts": 1.2 + residue - split}
            row(strobe - 1e-9, code=previous, **tops)
            row(strobe, code=previous, strobe=SUPPLY, **tops)
            row(strobe + 8e-9, code=previous, q=SUPPLY * q, strobe=SUPPLY, **tops)
            row(strobe + 9e-9, code=previous, q=SUPPLY * q, **tops)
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
    names = ["time", "dvalid"] + [f"dout{bit}" for bit in range(8)] + ["trk", "tm", "ts", "ref", "refs", "q", "strobe"]
    with open(path, "w") as handle:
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


def transition_errors(out):
    """{transition: error} from the lines the post prints for each."""
    found = {}
    for line in out.splitlines():
        if line.startswith("transition ") and line.endswith(" LSB") and "error" in line:
            found[int(line.split()[1].rstrip(":"))] = float(line.split()[-2])
    return found


def test_ideal_array_has_no_threshold_error(tmp_path, capsys):
    write_run(tmp_path, {})
    values, out = figures(tmp_path, capsys)
    assert abs(values["thr_offset_lsb"]) < 0.01
    assert values["thr_spread_lsb"] < 0.01
    assert "D1=0.9464" in out
    assert values["transition_error_lsb"] < 0.01
    assert sorted(transition_errors(out)) == list(threshold_post.TRANSITIONS)
    assert len(threshold_post.TRANSITIONS) == TRANSITION_COUNT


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


def common_offset(out):
    line = next(line for line in out.splitlines() if line.startswith("transitions' common offset"))
    return float(line.split()[3])


@pytest.mark.parametrize("vin,transition,shift,line", [
    (71.5, 64, 0.6, "transition 64: D5 on ts, input 71.50 LSB"),
    (71.5, 64, -0.6, "transition 64: D5 on ts, input 71.50 LSB"),
    (127.5, 128, -0.4, "transition 128: D3 on ts, input 127.50 LSB"),
])
def test_one_transition_off_is_found(tmp_path, capsys, vin, transition, shift, line):
    # One re-checked transition of 19 sits off, so the common offset takes 1/19 of it. Transition 64 is read
    # 7.5 LSB from the input through the re-check's attenuation; of 127.5 and 128.5, equally near 128, the
    # first serves, and -0.4 LSB keeps 128.5 on its side of the moved transition.
    write_run(tmp_path, {}, shifts={(vin, transition): shift})
    values, out = figures(tmp_path, capsys)
    errors = transition_errors(out)
    assert errors[transition] == pytest.approx(shift, abs=0.02)
    assert line in out
    assert common_offset(out) == pytest.approx(shift / TRANSITION_COUNT, abs=0.001)
    assert values["transition_error_lsb"] == pytest.approx(abs(shift) * (1 - 1 / TRANSITION_COUNT), abs=0.02)
    assert f"largest departure at transition {transition}" in out
    assert max(abs(error) for other, error in errors.items() if other != transition) < 0.01


@pytest.mark.parametrize("low,high", [(-0.4, 0.25), (-0.25, 0.4)])
def test_larger_transition_error_wins_in_either_order(tmp_path, capsys, low, high):
    write_run(tmp_path, {}, shifts={(127.5, 128): low, (192.5, 192): high})
    values, out = figures(tmp_path, capsys)
    worst, other = (128, 192) if abs(low) > abs(high) else (192, 128)
    common = (low + high) / TRANSITION_COUNT
    larger = max(abs(low - common), abs(high - common))
    assert f"largest departure at transition {worst}" in out
    assert f"largest departure at transition {other}" not in out
    assert values["transition_error_lsb"] == pytest.approx(larger, abs=0.02)


def test_wrong_code_fails_the_transition_figure(tmp_path, capsys):
    # node 128 trips 0.6 LSB high in the conversion of 128.5 LSB, which comes out as 127
    write_run(tmp_path, {}, shifts={(128.5, 128): 0.6})
    values, out = figures(tmp_path, capsys)
    assert "input 128.50 LSB gives code 127, ideal 128" in out
    assert values["transition_error_lsb"] >= 99


def test_quarter_lsb_conversions_serve_thresholds_only(tmp_path, capsys):
    # 64.25 LSB comes out as 63 when node 64 trips 0.4 LSB high; the transition figure reads code centres only
    write_run(tmp_path, {}, shifts={(64.25, 64): 0.4})
    values, out = figures(tmp_path, capsys)
    assert "gives code" not in out
    assert values["transition_error_lsb"] < 0.01


def test_missing_second_table_fails(tmp_path, capsys):
    write_run(tmp_path, {})
    os.remove(tmp_path / "transition.dat")
    assert threshold_post.main([str(tmp_path)]) == 1
    assert "transition_error_lsb" not in capsys.readouterr().out


def test_garbled_second_table_fails(tmp_path, capsys):
    write_run(tmp_path, {})
    shutil.copyfile(os.path.join(CASES, "transition_garbled.dat"), tmp_path / "transition.dat")
    assert threshold_post.main([str(tmp_path)]) == 1
    assert "transition_error_lsb" not in capsys.readouterr().out


def test_untested_transition_fails(tmp_path, capsys):
    write_run(tmp_path, {}, second=[vin for vin in TRANSITION_INPUTS if vin != 244.5])
    assert threshold_post.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "transition 240, 248" in captured.err
    assert "transition_error_lsb" not in captured.out


def test_second_run_levels_numbered_with_a_gap_fail(tmp_path, capsys):
    write_run(tmp_path, {})
    deck = tmp_path / "run.sp"
    deck.write_text(deck.read_text().replace("tr2=", "tr12="))
    assert threshold_post.main([str(tmp_path)]) == 1
    assert "transition_error_lsb" not in capsys.readouterr().out


def test_d13_reads_the_mean_of_an_unsettled_join(tmp_path, capsys):
    write_run(tmp_path, {}, split=2 * LSB)
    values, out = figures(tmp_path, capsys)
    assert values["thr_spread_lsb"] < 0.01
    assert values["transition_error_lsb"] < 0.01
    assert abs(transition_errors(out)[129]) < 0.01


def test_secondary_is_read_against_its_own_reference(tmp_path, capsys):
    write_run(tmp_path, {}, refs_shift=3 * LSB)
    values, _ = figures(tmp_path, capsys)
    assert values["thr_spread_lsb"] < 0.01
    assert values["transition_error_lsb"] < 0.01
