"""Known answers of the low_codes post script."""
import os
import shutil
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import low_codes_post  # noqa: E402
from test_convert_post import write_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
INPUTS = [k + 0.5 for k in range(10, 17)] + [k + 0.5 for k in range(26, 33)]


def run(folder, codes, capsys, inputs=INPUTS):
    write_run(folder, codes, inputs=inputs)
    os.rename(folder / "convert.dat", folder / "low_codes.dat")
    status = low_codes_post.main([str(folder)])
    text = capsys.readouterr().out
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return status, found, text


def test_every_code_present(tmp_path, capsys):
    status, found, text = run(tmp_path, [int(x) for x in INPUTS], capsys)
    assert status == 0
    assert found["missing_codes"] == 0
    assert found["wrong_codes"] == 0
    assert "missing: none" in text


def test_codes_below_the_transitions_missing(tmp_path, capsys):
    # the ff_low fault: 14.5 and 15.5 LSB read 16, 29.5 to 31.5 LSB read 32
    codes = [int(x) for x in INPUTS]
    for index, value in enumerate(INPUTS):
        if 14 <= value < 16:
            codes[index] = 16
        if 29 <= value < 32:
            codes[index] = 32
    status, found, text = run(tmp_path, codes, capsys)
    assert status == 0
    assert found["missing_codes"] == 5
    assert found["wrong_codes"] == 5
    assert "missing: 14 15 29 30 31" in text


def test_code_read_low_counts_once_missing(tmp_path, capsys):
    # 12.5 LSB reading 11 leaves 12 missing and 11 given twice
    codes = [int(x) for x in INPUTS]
    codes[2] = 11
    status, found, text = run(tmp_path, codes, capsys)
    assert status == 0
    assert found["missing_codes"] == 1
    assert found["wrong_codes"] == 1
    assert "missing: 12" in text


def test_swapped_codes_miss_nothing(tmp_path, capsys):
    # two neighbours read each other's code: both wrong, neither missing
    codes = [int(x) for x in INPUTS]
    codes[0], codes[1] = codes[1], codes[0]
    status, found, _ = run(tmp_path, codes, capsys)
    assert status == 0
    assert found["missing_codes"] == 0
    assert found["wrong_codes"] == 2


def test_input_off_a_code_centre_fails(tmp_path, capsys):
    inputs = list(INPUTS)
    inputs[3] = 13.25
    status, _, _ = run(tmp_path, [int(x) for x in inputs], capsys, inputs=inputs)
    assert status == 1


def test_too_few_codes_fail(tmp_path, capsys):
    status, _, _ = run(tmp_path, [int(x) for x in INPUTS[:-1]], capsys)
    assert status == 1


def test_missing_file_fails(tmp_path, capsys):
    run(tmp_path, [int(x) for x in INPUTS], capsys)
    os.remove(tmp_path / "low_codes.dat")
    assert low_codes_post.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path, capsys):
    run(tmp_path, [int(x) for x in INPUTS], capsys)
    shutil.copy(os.path.join(CASES, "convert_garbled.dat"), tmp_path / "low_codes.dat")
    assert low_codes_post.main([str(tmp_path)]) == 1
