import os
import sys
from types import SimpleNamespace

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import agree  # noqa: E402
import blocks  # noqa: E402
import converter  # noqa: E402
import threshold_post  # noqa: E402

CENTRED = [127.5, 128.5, 8.5, 39.5, 71.5, 103.5, 151.5, 183.5, 215.5, 244.5, 192.5]


def parameters(shift=None):
    """What agree takes from params: the array, vref, and the settings with a systematic error per decision."""
    array = converter.ideal_array(unit=53e-15)
    settings = converter.Settings(vref=1.2, shift_lsb=dict(shift or {}))
    return SimpleNamespace(array=array, vref=1.2, settings=lambda noise=True, kt_c=True: settings)


def test_ideal_array_reads_every_transition_exact():
    levels = agree.model_transitions(parameters(), CENTRED)
    assert sorted(levels) == list(threshold_post.TRANSITIONS)
    assert max(abs(error) for error in levels.values()) < 0.01


def test_a_recheck_error_moves_the_transitions_it_settles():
    # D5 re-checks node 64 for 71.5 LSB and node 192 for 183.5 LSB, 0.6 LSB high at both
    levels = agree.model_transitions(parameters({5: 0.6}), CENTRED)
    assert levels[64] == pytest.approx(0.6, abs=0.01)
    assert levels[192] == pytest.approx(0.6, abs=0.01)
    assert abs(levels[128]) < 0.01


def flat(value=0.0, **moved):
    levels = {transition: value for transition in threshold_post.TRANSITIONS}
    levels.update({int(key[1:]): shift for key, shift in moved.items()})
    return levels


@pytest.mark.parametrize("model,transistors,worst,distance", [
    (flat(t64=0.4, t128=-0.1), flat(), 64, 0.4 - 0.3 / 19),
    (flat(), flat(t64=0.4, t128=-0.1), 64, -(0.4 - 0.3 / 19)),
    (flat(t64=0.1, t128=-0.5), flat(0.2), 128, -0.5 + 0.4 / 19),
])
def test_largest_distance_less_each_common_offset(model, transistors, worst, distance):
    distances, found = agree.transition_distance(transistors, model)
    assert found == worst
    assert distances[worst] == pytest.approx(distance, abs=1e-9)


def test_a_transition_missing_on_one_side_fails():
    model = flat()
    del model[248]
    with pytest.raises(blocks.BlockError):
        agree.transition_distance(flat(), model)
