"""Known answers of the convert post script."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import convert_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 1.8
INPUTS = [128.5, 25.5, 230.5, 51.5, 204.5, 179.5, 76.5, 153.5, 102.5]
STEP = 0.5e-9
CONVERSION = 16 * 31.25e-9


def write_run(folder, codes, decisions=None, inputs=INPUTS):
    """A run folder as the convert deck leaves it: run.sp and convert.dat."""
    decisions = decisions or [8] * len(codes)
    with open(folder / "run.sp", "w") as handle:
        handle.write("* run at tt\n.param dvdd=1.2\n")
        handle.write(".param " + " ".join(f"in{i}={x}" for i, x in enumerate(inputs, start=1)) + "\n")
        handle.write(f".param dvdd={SUPPLY}\n")
    start = 50e-9
    end = start + (len(codes) + 1) * CONVERSION
    rows = []
    time = 0.0
    while time <= end:
        index = int((time - start) // CONVERSION) if time >= start else -1
        into = time - start - index * CONVERSION
        track = 1 if index >= 0 and into < 3 * 31.25e-9 else 0
        cycle = int(into // 31.25e-9) if index >= 0 else -1
        enable = 1 if 0 <= index < len(codes) and 3 <= cycle < 3 + decisions[index] else 0
        # code of conversion i is valid during cycle 1 of conversion i + 1
        previous = index - 1
        valid = 1 if 0 <= previous < len(codes) and cycle == 1 else 0
        code = codes[previous] if valid else 0
        bits = [((code >> bit) & 1) * SUPPLY for bit in range(8)]
        rows.append([time, valid * SUPPLY] + bits + [track * SUPPLY, enable * SUPPLY])
        time += STEP
    with open(folder / "convert.dat", "w") as handle:
        handle.write("time v(dvalid) " + " ".join(f"v(dout{b})" for b in range(8)) + " v(trk) v(cen)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def figures(capsys):
    text = capsys.readouterr().out
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found, text


def test_ideal_codes(tmp_path, capsys):
    write_run(tmp_path, [int(x) for x in INPUTS])
    assert convert_post.main([str(tmp_path)]) == 0
    found, _ = figures(capsys)
    assert found["code_error_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["rechecks_total"] == 0


def test_offset_sign_and_size(tmp_path, capsys):
    write_run(tmp_path, [int(x) - 3 for x in INPUTS])
    assert convert_post.main([str(tmp_path)]) == 0
    found, _ = figures(capsys)
    assert found["offset_lsb"] == pytest.approx(-3.0, abs=1e-6)
    assert found["code_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_gain_error(tmp_path, capsys):
    # 2 % steeper line through code 0 at 0.5 LSB, rounded to codes
    codes = [round((x - 0.5) * 1.02) for x in INPUTS]
    write_run(tmp_path, codes)
    assert convert_post.main([str(tmp_path)]) == 0
    found, _ = figures(capsys)
    assert found["gain_error_pct"] == pytest.approx(2.0, abs=0.3)
    assert found["code_error_lsb"] < 0.6


def test_one_code_off(tmp_path, capsys):
    # one code two high: the fit takes up part of it (numbers from numpy.polyfit)
    codes = [int(x) for x in INPUTS]
    codes[4] += 2
    write_run(tmp_path, codes)
    assert convert_post.main([str(tmp_path)]) == 0
    found, _ = figures(capsys)
    assert found["code_error_lsb"] == pytest.approx(1.4806, abs=1e-3)
    assert found["offset_lsb"] == pytest.approx(-0.2737, abs=1e-3)


def test_worst_picked_in_either_order(tmp_path, capsys):
    codes = [int(x) for x in INPUTS]
    codes[1] += 1
    codes[7] -= 2
    write_run(tmp_path, codes)
    assert convert_post.main([str(tmp_path)]) == 0
    first, _ = figures(capsys)
    codes = [int(x) for x in INPUTS]
    codes[1] -= 2
    codes[7] += 1
    write_run(tmp_path, codes)
    assert convert_post.main([str(tmp_path)]) == 0
    second, _ = figures(capsys)
    assert first["code_error_lsb"] == pytest.approx(1.7896, abs=1e-3)
    assert second["code_error_lsb"] == pytest.approx(1.2876, abs=1e-3)


def test_rechecks_counted(tmp_path, capsys):
    codes = [int(x) for x in INPUTS]
    write_run(tmp_path, codes, decisions=[8, 9, 8, 10, 8, 8, 8, 8, 13])
    assert convert_post.main([str(tmp_path)]) == 0
    found, text = figures(capsys)
    assert found["rechecks_total"] == 1 + 2 + 5
    assert "rechecks per conversion: 0 1 0 2 0 0 0 0 5" in text


def test_missing_code_count_fails(tmp_path, capsys):
    write_run(tmp_path, [int(x) for x in INPUTS[:8]])
    assert convert_post.main([str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, [int(x) for x in INPUTS])
    os.remove(tmp_path / "convert.dat")
    assert convert_post.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path, [int(x) for x in INPUTS])
    shutil.copy(os.path.join(CASES, "convert_garbled.dat"), tmp_path / "convert.dat")
    assert convert_post.main([str(tmp_path)]) == 1


def test_deck_without_inputs_fails(tmp_path):
    write_run(tmp_path, [int(x) for x in INPUTS])
    with open(tmp_path / "run.sp", "w") as handle:
        handle.write("* run at tt\n.param dvdd=1.8\n")
    assert convert_post.main([str(tmp_path)]) == 1
