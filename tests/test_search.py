"""Known answers of the reference search."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import search  # noqa: E402


def erring(vin_lsb, index, error_lsb):
    """Ideal comparator whose threshold at one decision is off by error_lsb."""
    def compare(step, half, high, units):
        threshold = 256 * high / units
        if step == index and half == "main":
            threshold += error_lsb
        return vin_lsb > threshold
    return compare


@pytest.mark.parametrize("code", range(256))
def test_code_centres(code):
    assert search.code_of(code + 0.5) == code
    assert search.plain_js(search.ideal(code + 0.5)) == code


def test_153_5():
    result = search.convert(search.ideal(153.5))
    assert result.code == 153
    assert result.rechecks == [(1, 1, True), (3, 0, True), (5, 1, True)]
    assert [d.index for d in result.decisions] == [1, 2, 3, 4, 6, 7, 8, 10, 11, 12, 13]


def test_no_toggle_no_recheck():
    # all decisions high: m_(j+1) never differs from m_j
    result = search.convert(lambda *args: 1)
    assert result.code == 255
    assert result.rechecks == []


def test_recheck_corrects_first_decision():
    # D1 reads 128.3 LSB as below its 128 LSB node
    result = search.convert(erring(128.3, 1, 0.5))
    assert result.code == 128
    assert result.rechecks[0] == (1, 1, False)
    assert search.plain_js(erring(128.3, 1, 0.5)) == 127


def test_recheck_corrects_either_sign():
    result = search.convert(erring(127.7, 1, -0.5))
    assert result.code == 127
    assert result.rechecks[0] == (1, 0, False)
    assert search.plain_js(erring(127.7, 1, -0.5)) == 128


def test_section_overdrive_fails():
    with pytest.raises(ValueError):
        search.section_groups(4, 5)
