"""Known answers of the wake post script."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import wake_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 1.8
CYCLE = 31.25e-9
RELEASE = 300e-9
STEP = 0.5e-9


def write_run(folder, codes, release=RELEASE, input_lsb=128.5, released=True):
    """A run folder as the wake deck leaves it; code i is valid in cycle 0 of conversion i + 1."""
    with open(folder / "run.sp", "w") as handle:
        handle.write("* run at tt\n")
        handle.write(f".param vwake={input_lsb} trel=300n\n.param dvdd={SUPPLY}\n")
    start = release + 2 * CYCLE
    end = start + (len(codes) + 1) * 16 * CYCLE
    rows = []
    time = 0.0
    while time <= end:
        cycle = int((time - start) // CYCLE) if time >= start else -1
        conversion = cycle // 16 if cycle >= 0 else -1
        valid = 1 if cycle >= 16 and cycle % 16 == 0 and conversion - 1 < len(codes) else 0
        code = codes[conversion - 1] if valid else 0
        bits = [((code >> bit) & 1) * SUPPLY for bit in range(8)]
        down = SUPPLY if time < release or not released else 0.0
        rows.append([time, valid * SUPPLY] + bits + [down])
        time += STEP
    with open(folder / "wake.dat", "w") as handle:
        handle.write("time v(dvalid) " + " ".join(f"v(dout{bit})" for bit in range(8)) + " v(pd)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return start


def figure(capsys, name):
    for line in capsys.readouterr().out.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def test_first_settled_code(tmp_path, capsys):
    start = write_run(tmp_path, [0, 60, 127, 128, 129, 128, 128])
    assert wake_post.main([str(tmp_path)]) == 0
    # code 127 of the third conversion is the first within 1 LSB of 128
    expected = start + 3 * 16 * CYCLE + CYCLE / 2 - RELEASE
    assert figure(capsys, "wake_us") == pytest.approx(expected * 1e6, abs=0.002)


def test_good_code_before_a_bad_one_does_not_count(tmp_path, capsys):
    start = write_run(tmp_path, [128, 40, 128, 128, 128])
    assert wake_post.main([str(tmp_path)]) == 0
    expected = start + 3 * 16 * CYCLE + CYCLE / 2 - RELEASE
    assert figure(capsys, "wake_us") == pytest.approx(expected * 1e6, abs=0.002)


def test_bad_code_before_a_good_one(tmp_path, capsys):
    start = write_run(tmp_path, [40, 128, 128, 128, 128])
    assert wake_post.main([str(tmp_path)]) == 0
    expected = start + 2 * 16 * CYCLE + CYCLE / 2 - RELEASE
    assert figure(capsys, "wake_us") == pytest.approx(expected * 1e6, abs=0.002)


def test_bias_that_never_starts_fails_the_row(tmp_path, capsys):
    write_run(tmp_path, [0, 0, 0, 0, 0])
    assert wake_post.main([str(tmp_path)]) == 0
    assert figure(capsys, "wake_us") > 2.5


def test_codes_still_moving_fail_the_row(tmp_path, capsys):
    write_run(tmp_path, [100, 110, 120, 124, 128])
    assert wake_post.main([str(tmp_path)]) == 0
    assert figure(capsys, "wake_us") > 2.5


def test_missing_table_fails(tmp_path):
    write_run(tmp_path, [128, 128, 128])
    os.remove(tmp_path / "wake.dat")
    assert wake_post.main([str(tmp_path)]) == 1


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, [128, 128, 128])
    shutil.copy(os.path.join(CASES, "convert_garbled.dat"), tmp_path / "wake.dat")
    assert wake_post.main([str(tmp_path)]) == 1


def test_power_down_never_released_fails(tmp_path):
    write_run(tmp_path, [128, 128, 128], released=False)
    assert wake_post.main([str(tmp_path)]) == 1


def test_too_few_codes_fail(tmp_path):
    write_run(tmp_path, [128, 128])
    assert wake_post.main([str(tmp_path)]) == 1
