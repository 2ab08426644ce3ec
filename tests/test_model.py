"""Known answers of the charge model, its figures and the readers of its block runs."""
import os
import sys
import types

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import converter  # noqa: E402
import figures  # noqa: E402
import array_netlist as netlist  # noqa: E402
import params  # noqa: E402
import run  # noqa: E402
import search  # noqa: E402
import sweep  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "model", "decks"))
import make_array_rechecks  # noqa: E402

VREF = 1.2
LSB = VREF / 256
UNIT = 50e-15

# every main decision toggles, so every re-check is made, and every re-check agrees: b = 1 0 1 0 1 0 1
ALTERNATING = {1: 1, 2: 0, 3: 1, 4: 1, 5: 0, 6: 0, 7: 1, 8: 1, 9: 0, 10: 0, 11: 1, 12: 1, 13: 1}
RECHECKS = (3, 5, 7, 9, 11)


def codes(array, inputs_lsb, search=converter.redundant, **settings):
    return converter.convert(array, np.asarray(inputs_lsb) * LSB, converter.Settings(vref=VREF, **settings),
                             search=search)


def both(offset):
    return {"offset_main": offset, "offset_secondary": offset}


def transitions(array, settings, targets):
    """Input (LSB) at which the code first reaches each target, all bisected at once."""
    targets = np.asarray(targets)
    low, high = targets - 8.0, targets + 8.0
    for _ in range(30):
        middle = (low + high) / 2
        above = converter.convert(array, middle * LSB, settings) >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def threshold(array, settings, decision, path=ALTERNATING):
    """Input (LSB) at which one decision turns to 1, every other decision held on path, with that decision's
    node, charge-sharing factor and comparator path."""
    forced = {index: q for index, q in path.items() if index != decision}
    low, high = -40.0, 300.0
    for _ in range(4):
        inputs = np.linspace(low, high, 65)
        engine = converter.Engine(array, inputs * LSB, settings)
        converter.redundant(engine, forced)
        q = engine.decisions[decision]
        assert q[0] == 0 and q[-1] == 1 and np.all(np.diff(q) >= 0)
        first = int(np.argmax(q == 1))
        low, high = inputs[first - 1], inputs[first]
    return (low + high) / 2, engine.nodes[decision][0], engine.attenuation[decision][0], engine.places[decision][0]


# ideal array

def test_ideal_array_has_no_missing_code_in_either_search():
    array = converter.ideal_array()
    inputs = figures.ramp(per_lsb=8)
    assert figures.missing_codes(codes(array, inputs)) == []
    assert figures.missing_codes(codes(array, inputs, search=converter.plain)) == []


def test_ideal_array_gives_every_code_centre():
    array = converter.ideal_array(load=53e-15 / 16)
    centres = np.arange(256) + 0.5
    assert codes(array, centres).tolist() == list(range(256))
    assert codes(array, centres, search=converter.plain).tolist() == list(range(256))


def test_ideal_sndr_within_three_tenths_of_a_db():
    sine, signal_bin = figures.coherent_sine(full_scale=VREF)
    result = converter.convert(converter.ideal_array(), sine, converter.Settings(vref=VREF))
    assert abs(figures.sndr_db(result, signal_bin) - figures.ideal_sndr_db()) < 0.3


# errors with known effects

def test_threshold_moved_up_moves_the_code_down():
    array = converter.ideal_array()
    assert codes(array, [129.3]).tolist() == [129]
    assert codes(array, [129.3], shift_lsb={13: 0.6}).tolist() == [128]


def test_threshold_moved_down_moves_the_code_up():
    array = converter.ideal_array()
    assert codes(array, [128.7]).tolist() == [128]
    assert codes(array, [128.7], shift_lsb={13: -0.6}).tolist() == [129]


def test_offset_shifts_codes_by_its_size_and_sign():
    array = converter.ideal_array()
    assert codes(array, [100.5], **both(3 * LSB)).tolist() == [103]
    assert codes(array, [100.5], **both(-3 * LSB)).tolist() == [97]


def test_residue_scaled_by_the_charge_sharing_factor():
    # D1 on 2 units of 50 fF with 50 fF fixed on tm: a = 100 / 150
    array = converter.ideal_array(unit=UNIT, load=50e-15)
    engine = converter.Engine(array, np.array([0.5]), converter.Settings(vref=VREF))
    converter.redundant(engine)
    assert engine.residues[1][0] == pytest.approx(2 / 3 * (0.6 - 0.5), rel=1e-6)
    assert engine.attenuation[1][0] == pytest.approx(2 / 3, rel=1e-6)


def test_offset_divided_by_each_steps_factor_moves_early_thresholds_more():
    # with 50 fF on tm, D1 sees 3/2 of the offset and the last step about 1.004 of it
    array = converter.ideal_array(unit=UNIT, load=50e-15)
    offset = 2 * LSB
    assert codes(array, [127.3], **both(offset)).tolist() == codes(array, [127.3 + 2.0]).tolist()
    first = converter.Engine(array, np.array([128.0 * LSB - 2.9 * LSB]), converter.Settings(vref=VREF, **both(offset)))
    converter.redundant(first)
    assert first.residues[1][0] == pytest.approx(2 / 3 * 2.9 * LSB, rel=1e-6)


# each array on its own comparator input

def test_fixed_load_on_the_compared_tops_leaves_every_threshold_exact():
    # With one comparator node moving between the arrays, 4 Cu on it carried a main residue into the next
    # re-check. On tm and ts it is only a fixed load, so no decision's threshold moves at any input.
    array = converter.ideal_array(unit=UNIT, load=4 * UNIT, join=UNIT)
    settings = converter.Settings(vref=VREF)
    rechecked = set()
    for vin in np.linspace(0.3, 255.7, 61):
        _, rows = sweep.decision_errors(array, settings, vin, VREF)
        assert max(abs(error) for *_, error in rows) < 0.01
        rechecked.update(index for index, *_ in rows if index in RECHECKS)
    assert rechecked == set(RECHECKS)
    assert transitions(array, settings, np.arange(1, 256)) == pytest.approx(np.arange(1, 256), abs=0.01)


def test_recheck_on_the_secondary_mends_a_wrong_d2_whatever_the_load():
    # D2 wrong by half an LSB towards the input: D3 re-checks N1 on ts, which holds no charge of the main
    for load in (0.0, UNIT / 16, 4 * UNIT):
        array = converter.ideal_array(unit=UNIT, load=load, join=UNIT / 16)
        for vin, code, push in ((63.75, 64, -0.5), (192.25, 192, +0.5)):
            settings = converter.Settings(vref=VREF, shift_lsb={2: push})
            assert transitions(array, settings, [code])[0] == pytest.approx(code, abs=0.01)
            _, rows = sweep.decision_errors(array, settings, vin, VREF)
            assert 3 in [index for index, *_ in rows]
            assert max(abs(error) for *_, error in rows) < 0.01


def test_every_decision_on_its_own_comparator_node():
    array = converter.ideal_array(unit=UNIT, load=UNIT)
    engine = converter.Engine(array, np.array([0.4]), converter.Settings(vref=VREF))
    converter.redundant(engine, ALTERNATING)
    assert [engine.places[index][0] for index in range(1, 14)] == (
        [converter.ON_MAIN, converter.ON_MAIN] + [converter.ON_SECONDARY, converter.ON_MAIN] * 5 + [converter.ON_BOTH])
    # D13 joins tm, top and ts: a = 256 units over 256 units and the loads of tm and ts
    assert engine.attenuation[13][0] == pytest.approx(256 / (256 + 2), rel=1e-6)


def test_each_path_against_its_own_reference_sample():
    # refs 1 mV above ref: the main does not see it, a re-check sees all of it, D13 half
    array = converter.ideal_array(unit=UNIT, load=UNIT)
    engine = converter.Engine(array, np.array([0.4]), converter.Settings(vref=VREF))
    converter.redundant(engine, ALTERNATING)
    engine.voltage[:, array.index["refs"]] += 1e-3
    engine.voltage[:, array.index["ref"]] -= 0.2e-3
    base = engine.voltage[0, array.index["tm"]] - VREF
    for place, seen in ((converter.ON_MAIN, base + 0.2e-3), (converter.ON_BOTH, base - 0.4e-3)):
        engine.place = np.array([place])
        engine.decide(20)
        assert engine.residues[20][0] == pytest.approx(seen, abs=1e-9)
    engine.place = np.array([converter.ON_SECONDARY])
    engine.decide(20)
    assert engine.residues[20][0] == pytest.approx(engine.voltage[0, array.index["ts"]] - VREF - 1e-3, abs=1e-9)


@pytest.mark.parametrize("main, secondary", [(3.1e-3, -1.3e-3), (-1.3e-3, 3.1e-3)])
def test_each_path_offset_moves_its_own_decisions_and_d13_takes_the_mean(main, secondary):
    array = converter.ideal_array(unit=UNIT, load=UNIT)
    settings = converter.Settings(vref=VREF, offset_main=main, offset_secondary=secondary)
    expected = {converter.ON_MAIN: main, converter.ON_SECONDARY: secondary, converter.ON_BOTH: (main + secondary) / 2}
    for decision in range(1, 14):
        exact, node, _, _ = threshold(array, converter.Settings(vref=VREF), decision)
        assert exact == pytest.approx(node, abs=0.01)
        found, node, gain, place = threshold(array, settings, decision)
        assert place == (converter.ON_SECONDARY if decision in RECHECKS
                         else converter.ON_BOTH if decision == 13 else converter.ON_MAIN)
        # a trip point above zero needs the residue above zero, so the input below the node
        assert found - node == pytest.approx(-expected[place] / gain / LSB, abs=0.01)


def test_comparator_noise_at_d13_is_that_of_two_preamps_averaged():
    settings = converter.Settings(noise=400e-6)
    places = np.array([converter.ON_MAIN, converter.ON_SECONDARY, converter.ON_BOTH])
    assert settings.noise_at(places) == pytest.approx([400e-6, 400e-6, 400e-6 / np.sqrt(2)])


def test_array_without_a_compared_top_fails():
    array = converter.ideal_array()
    keep = [i for i, net in enumerate(array.tops) if net != "ts"]
    with pytest.raises(ValueError):
        converter.Array([array.tops[i] for i in keep], array.total[keep], array.coupling[np.ix_(keep, keep)],
                        array.to_plate[keep], array.units[keep], array.switches, array.unit_cap)


def test_mismatch_draws_differ_and_keep_the_mean():
    array = converter.ideal_array()
    first = array.drawn(0.01, np.random.default_rng(1))
    second = array.drawn(0.01, np.random.default_rng(2))
    assert not np.array_equal(first.to_plate, second.to_plate)
    assert first.to_plate.sum() == pytest.approx(array.to_plate.sum(), rel=0.01)


# figures

def test_missing_codes_found():
    assert figures.missing_codes([0, 1, 3] + list(range(4, 256))) == [2]
    with pytest.raises(figures.FigureError):
        figures.missing_codes([])
    with pytest.raises(figures.FigureError):
        figures.missing_codes([0, 256])


def test_dnl_of_a_double_code():
    inputs = figures.ramp(per_lsb=4)
    ideal = np.clip(np.floor(inputs), 0, 255).astype(int)
    wide = ideal.copy()
    wide[(inputs >= 101) & (inputs < 102)] = 100
    dnl, _ = figures.linearity(inputs, wide)
    assert dnl[100 - 1] == pytest.approx(1.0, abs=0.02)
    assert dnl[101 - 1] == pytest.approx(-1.0, abs=0.02)


def test_worst_sndr_and_yield_in_both_orders():
    low = {"missing": [5], "missing_plain": [5, 6], "sndr": 44.0}
    high = {"missing": [], "missing_plain": [], "sndr": 48.0}
    for order in ([low, high], [high, low]):
        found = run.summary(order)
        assert found["sndr_db"] == 44.0
        assert found["nmc_yield_pct"] == 50.0
        assert found["missing_plain_total"] == 2


# readers of netlists and block runs

def test_schematic_array_structure():
    parsed = netlist.read(os.path.join(ROOT, "spice", "sar_array.spice"))
    assert len(parsed.plates) == 57
    assert parsed.units[("tm", "b0")] == 1
    assert parsed.units[("tm6", "b16")] == 16
    assert parsed.joined_by("jm3_b") == ("tm", "tm3")
    assert parsed.joined_by("stm_b") == ("tm", "top")
    assert parsed.joined_by("sts_b") == ("top", "ts")
    assert {"tm", "ts", "top", "ref", "refs"} <= set(parsed.tops)
    assert {"top", "tm", "ts", "ref", "refs"} <= set(parsed.ports)


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read(os.path.join(CASES, "no_such_netlist.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.read(os.path.join(CASES, "model_garbled.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.read(os.path.join(CASES, "model_unended.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.read(os.path.join(CASES, "model_no_join.spice")).joined_by("sts_b")


def test_printed_values_must_be_there_once_and_finite():
    with open(os.path.join(CASES, "model_printed.txt")) as handle:
        text = handle.read()
    assert blocks.printed(text, "c1_ff") == pytest.approx(53.05367)
    for name in ("c2_ff", "c3_ff", "noise_uv"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(text, name)


def test_wire_loads_read_and_garbled():
    loads = params.wire_loads(os.path.join(ROOT, "spice", "gist_sar.spice"))
    assert loads == {net: pytest.approx(2e-15) for net in ("tm", "ts", "ref", "refs")}
    with pytest.raises(params.ParameterError):
        params.wire_loads(os.path.join(CASES, "model_top_garbled.spice"))
    with pytest.raises(params.ParameterError):
        params.wire_loads(os.path.join(CASES, "model_top_no_ts.spice"))


def ideal_step_residues(pairs=params.STEP_PAIRS):
    # residues of an ideal step: a (node vref - vin) with a = 0.5, at each decision's own inputs
    return {cycle: tuple(0.5 * (node * VREF - vin) for vin in pairs.get(decision, params.STEP_INPUTS))
            for decision, cycle, node, _ in params.STEP_PATH}


def test_step_errors_known_and_wrong_sign():
    inputs = params.STEP_INPUTS
    residues = ideal_step_residues()
    shifted = dict(residues)
    shifted[3] = tuple(value + 0.5 * LSB for value in residues[3])
    errors = params.step_errors(shifted, inputs, VREF)
    assert errors[1] == pytest.approx(1.0, abs=1e-9)
    assert errors[2] == pytest.approx(0.0, abs=1e-9)
    rising = dict(residues)
    rising[4] = (residues[4][1], residues[4][0])
    with pytest.raises(params.ParameterError):
        params.step_errors(rising, inputs, VREF)


def test_step_errors_read_d2_at_its_own_pair():
    # D2's pair lies 2 LSB either side of its node; residues taken at the first two inputs instead are
    # read against the wrong inputs and give D2 a large error, every other decision none
    inputs = params.STEP_INPUTS
    assert params.STEP_PAIRS[2] == pytest.approx((66 * LSB, 62 * LSB))
    assert params.step_errors(ideal_step_residues(), inputs, VREF)[2] == pytest.approx(0.0, abs=1e-9)
    errors = params.step_errors(ideal_step_residues(pairs={}), inputs, VREF)
    assert abs(errors[2]) > 10
    assert all(errors[k] == pytest.approx(0.0, abs=1e-9) for k in errors if k != 2)


def test_recheck_errors_known_and_wrong_sign():
    # the re-check path's residues of an ideal step, then D9 (cycle 11) 0.25 LSB of residue high: 0.5 LSB of error
    inputs = tuple(fraction * VREF for fraction in params.RECHECK_INPUTS)
    residues = {cycle: tuple(0.5 * (node * VREF - vin) for vin in inputs)
                for _, cycle, node, _ in params.RECHECK_PATH}
    residues[11] = tuple(value + 0.25 * LSB for value in residues[11])
    errors = params.step_errors(residues, inputs, VREF, pairs={}, path=params.RECHECK_PATH)
    assert sorted(errors) == [5, 7, 9, 11]
    assert errors[9] == pytest.approx(0.5, abs=1e-9)
    assert all(errors[k] == pytest.approx(0.0, abs=1e-9) for k in (5, 7, 11))
    residues[7] = (residues[7][1], residues[7][0])
    with pytest.raises(params.ParameterError):
        params.step_errors(residues, inputs, VREF, pairs={}, path=params.RECHECK_PATH)


def test_recheck_path_is_the_decks_and_reads_each_node():
    # the deck's forced path and the model's are one, and on it every re-check compares ts at its own node
    deck_path = make_array_rechecks.PATHS["alternating"]
    assert {k: v for k, v in ALTERNATING.items() if k < 13} == params.RECHECK_FORCED == deck_path["q"]
    result = search.convert(lambda index, half, high, units: params.RECHECK_FORCED.get(index, 1))
    seen = {d.index: (d.half, d.node) for d in result.decisions}
    for decision, cycle, node, _ in params.RECHECK_PATH:
        assert seen[decision] == ("secondary", round(node * 256))
        assert (decision, cycle) in deck_path["read"]
    assert tuple(lsb / 256 for lsb in deck_path["inputs"]) == pytest.approx(params.RECHECK_INPUTS)


def test_recheck_deck_parks_and_places_s1():
    # S1's second group is parked high from cycle 3 and goes low when S1 takes its node in cycle 5 (D3)
    levels = make_array_rechecks.cycle_levels("alternating")
    assert levels[3][30] == 1 and levels[4][30] == 1 and levels[5][30] == 0
    assert levels[3][29] == 0 and levels[5][29] == 1
    inputs = make_array_rechecks.PATHS["alternating"]["inputs"]
    assert inputs[0] > 168 > inputs[1]


def test_recheck_residues_read_and_missing(monkeypatch):
    lines = "".join(f"alternating cycle {c}: residue1 {0.01 * c} residue2 {-0.01 * c} strobe 18.2 ns\n" for c in (7, 9, 11, 13))
    text = "vcm_level = 0.94\n" + lines
    def corner(texts):
        found = printing(monkeypatch, texts)
        found.netlist, found.vref = "array.spice", VREF
        return found

    residues = blocks.array_rechecks(corner([text]))
    assert residues[9] == pytest.approx((0.09, -0.09))
    for garbled in (text.replace("cycle 13:", "cycle 13 "), text.replace("vcm_level = 0.94", "vcm_level = 1.5")):
        with pytest.raises(blocks.BlockError):
            blocks.array_rechecks(corner([garbled]))


def ideal_parameters(offsets):
    return params.Parameters(converter.ideal_array(unit=UNIT, load=UNIT / 10), UNIT, 0.0, np.array(offsets), 0.0,
                             {"tm": 2.1e-15, "ts": 2.2e-15, "ref": 2.3e-15, "refs": 2.4e-15},
                             {"tm": 2e-15, "ts": 2e-15, "ref": 2e-15, "refs": 2e-15}, {})


def test_drawn_secondary_keeps_the_seeds_difference_between_paths():
    # the secondary sits 0.5 mV above the main in every seed, so in every draw
    parameters = ideal_parameters([[1e-3, 1.5e-3], [2e-3, 2.5e-3], [-2e-3, -1.5e-3]])
    rng = np.random.default_rng(5)
    draws = np.array([parameters.drawn_offsets(rng) for _ in range(4000)])
    assert draws[:, 1] - draws[:, 0] == pytest.approx(np.full(4000, 0.5e-3), abs=1e-12)
    assert draws[:, 0].mean() == pytest.approx(1e-3 / 3, abs=0.15e-3)
    assert draws[:, 0].std() == pytest.approx(np.std([1e-3, 2e-3, -2e-3], ddof=1), rel=0.05)
    with pytest.raises(params.ParameterError):
        ideal_parameters([[1e-3, 1.5e-3]]).drawn_offsets(rng)


def test_difference_between_paths_drawn_with_its_own_spread():
    # the main alike in every seed: all the spread of the secondary is the difference's
    parameters = ideal_parameters([[1e-3, 0.0], [1e-3, 3e-3], [1e-3, -1e-3]])
    draws = np.array([parameters.drawn_offsets(np.random.default_rng(seed)) for seed in range(3000)])
    assert draws[:, 0] == pytest.approx(np.full(3000, 1e-3))
    assert draws[:, 1].mean() == pytest.approx(2e-3 / 3, abs=0.15e-3)
    assert draws[:, 1].std() == pytest.approx(np.std([0.0, 3e-3, -1e-3], ddof=1), rel=0.05)


def test_settings_take_each_paths_mean_over_seeds():
    settings = ideal_parameters([[1e-3, -2e-3], [3e-3, -4e-3]]).settings()
    assert (settings.offset_main, settings.offset_secondary) == pytest.approx((2e-3, -3e-3))


def test_report_prints_both_paths():
    lines = ideal_parameters([[1e-3, -2e-3], [3e-3, -4e-3]]).report()
    text = "\n".join(lines)
    assert "main path            +1.00  +3.00, mean +2.00, sigma 1.41" in text
    assert "secondary path       -2.00  -4.00, mean -3.00, sigma 1.41" in text
    assert "secondary less main  -3.00  -7.00, mean -5.00, sigma 2.83" in text
    assert "tm 2.10 fF, ts 2.20 fF, ref 2.30 fF, refs 2.40 fF" in text


def test_one_sample_of_an_ideal_array():
    parameters = ideal_parameters([[0.0, 0.0], [0.0, 0.0]])
    sine, signal_bin = figures.coherent_sine(full_scale=VREF)
    result = run.one_sample(parameters, np.random.default_rng(1), sine, signal_bin, VREF)
    assert result["missing"] == [] and result["missing_plain"] == []
    assert abs(result["sndr"] - figures.ideal_sndr_db()) < 0.3


def printing(monkeypatch, texts):
    """blocks.simulate printing the given texts, one a call."""
    pending = list(texts)
    monkeypatch.setattr(blocks, "simulate", lambda corner, name, deck: pending.pop(0))
    return types.SimpleNamespace(header="header.spice")


def test_trip_points_read_per_path(monkeypatch):
    corner = printing(monkeypatch, ["offset_m_mv = 1.25\noffset_s_mv = -0.5\n",
                                    "offset_m_mv = -0.75\noffset_s_mv = 2.0\n"])
    values = blocks.comparator_offsets(corner, (21, 22))
    assert values == pytest.approx(np.array([[1.25e-3, -0.5e-3], [-0.75e-3, 2.0e-3]]))


@pytest.mark.parametrize("texts", [
    ["offset_m_mv = 1.25\n", "offset_m_mv = -0.75\noffset_s_mv = 2.0\n"],
    ["offset_m_mv = 1.25\noffset_s_mv = nan\n", "offset_m_mv = -0.75\noffset_s_mv = 2.0\n"],
    ["offset_m_mv = 1.25\noffset_s_mv = 2.0\n", "offset_m_mv = -0.75\noffset_s_mv = 2.0\n"],
    ["offset_m_mv = 0.1539\noffset_s_mv = 2.0\n", "offset_m_mv = 0.1544\noffset_s_mv = -0.5\n"],
])
def test_trip_points_missing_garbled_or_undrawn_fail(monkeypatch, texts):
    with pytest.raises(blocks.BlockError):
        blocks.comparator_offsets(printing(monkeypatch, texts), (21, 22))


def test_comparator_noise_and_each_inputs_capacitance_read(monkeypatch):
    text = "noise_uv = 480\ncin_m_ff = 2.1\ncin_s_ff = 2.2\ncin_rm_ff = 2.3\ncin_rs_ff = 2.4\n"
    noise, cin = blocks.comparator_noise(printing(monkeypatch, [text]))
    assert noise == pytest.approx(480e-6)
    assert cin == pytest.approx({"tm": 2.1e-15, "ts": 2.2e-15, "ref": 2.3e-15, "refs": 2.4e-15})
    for garbled in (text.replace("cin_rs_ff = 2.4\n", ""), text.replace("cin_s_ff = 2.2", "cin_s_ff = -2.2")):
        with pytest.raises(blocks.BlockError):
            blocks.comparator_noise(printing(monkeypatch, [garbled]))


def test_missing_environment_fails():
    saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
    try:
        with pytest.raises(blocks.BlockError):
            blocks.Corner.from_environment()
    finally:
        os.environ.update(saved)


# records outside sign-off

def test_conventional_energy_matches_the_closed_form():
    centres = (np.arange(256) + 0.5) / 256
    # single-ended half of sum 2^(N+1-2i) (2^i - 1) C V^2 for the differential array, N = 8
    closed = sum(2.0 ** (9 - 2 * i) * (2 ** i - 1) for i in range(1, 9)) / 2
    assert sweep.conventional_energy(1.0, centres, 1.0).mean() == pytest.approx(closed, rel=1e-6)


def test_transition_of_an_ideal_array():
    settings = converter.Settings(vref=VREF)
    assert sweep.transition(converter.ideal_array(), settings, 64, VREF) == pytest.approx(64.0, abs=1e-3)
    shifted = converter.Settings(vref=VREF, shift_lsb={index: 0.4 for index in range(1, 14)})
    assert sweep.transition(converter.ideal_array(), shifted, 64, VREF) == pytest.approx(64.4, abs=1e-3)
