"""Known answers of the charge model, its figures and the readers of its block runs."""
import os
import sys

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

VREF = 1.2
LSB = VREF / 256


def codes(array, inputs_lsb, search=converter.redundant, **settings):
    return converter.convert(array, np.asarray(inputs_lsb) * LSB, converter.Settings(vref=VREF, **settings),
                             search=search)


# ideal array

def test_ideal_array_has_no_missing_code_in_either_search():
    array = converter.ideal_array()
    inputs = figures.ramp(per_lsb=8)
    assert figures.missing_codes(codes(array, inputs)) == []
    assert figures.missing_codes(codes(array, inputs, search=converter.plain)) == []


def test_ideal_array_gives_every_code_centre():
    array = converter.ideal_array(ctop=53e-15 / 16)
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
    assert codes(array, [100.5], offset=3 * LSB).tolist() == [103]
    assert codes(array, [100.5], offset=-3 * LSB).tolist() == [97]


def test_residue_scaled_by_the_charge_sharing_factor():
    # D1 on 2 units of 50 fF with 50 fF on top: a = 100 / 150
    array = converter.ideal_array(unit=50e-15, ctop=50e-15)
    engine = converter.Engine(array, np.array([0.5]), converter.Settings(vref=VREF))
    converter.redundant(engine)
    assert engine.residues[1][0] == pytest.approx(2 / 3 * (0.6 - 0.5), rel=1e-6)
    assert engine.attenuation[1][0] == pytest.approx(2 / 3, rel=1e-6)


def test_offset_divided_by_each_steps_factor_moves_early_thresholds_more():
    # with 50 fF on top, D1 sees 3/2 of the offset and the last step about 1.004 of it
    array = converter.ideal_array(unit=50e-15, ctop=50e-15)
    offset = 2 * LSB
    assert codes(array, [127.3], offset=offset).tolist() == codes(array, [127.3 + 2.0]).tolist()
    first = converter.Engine(array, np.array([128.0 * LSB - 2.9 * LSB]), converter.Settings(vref=VREF, offset=offset))
    converter.redundant(first)
    assert first.residues[1][0] == pytest.approx(2 / 3 * 2.9 * LSB, rel=1e-6)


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
    assert parsed.joined_by("sts_b") == ("top", "ts")


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read(os.path.join(CASES, "no_such_netlist.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.read(os.path.join(CASES, "model_garbled.spice"))
    with pytest.raises(netlist.NetlistError):
        netlist.read(os.path.join(CASES, "model_unended.spice"))


def test_printed_values_must_be_there_once_and_finite():
    with open(os.path.join(CASES, "model_printed.txt")) as handle:
        text = handle.read()
    assert blocks.printed(text, "c1_ff") == pytest.approx(53.05367)
    for name in ("c2_ff", "c3_ff", "noise_uv"):
        with pytest.raises(blocks.BlockError):
            blocks.printed(text, name)


def test_wire_loads_read_and_garbled():
    assert params.wire_loads(os.path.join(ROOT, "spice", "gist_sar.spice")) == {"ref": pytest.approx(2e-15)}
    with pytest.raises(params.ParameterError):
        params.wire_loads(os.path.join(CASES, "model_top_garbled.spice"))


def test_step_errors_known_and_wrong_sign():
    # residues of an ideal step: a (node vref - vin) with a = 0.5
    inputs = params.STEP_INPUTS
    residues = {cycle: tuple(0.5 * (node * VREF - vin) for vin in inputs) for _, cycle, node, _ in params.STEP_PATH}
    shifted = dict(residues)
    shifted[3] = tuple(value + 0.5 * LSB for value in residues[3])
    errors = params.step_errors(shifted, inputs, VREF)
    assert errors[1] == pytest.approx(1.0, abs=1e-9)
    assert errors[2] == pytest.approx(0.0, abs=1e-9)
    rising = dict(residues)
    rising[4] = (residues[4][1], residues[4][0])
    with pytest.raises(params.ParameterError):
        params.step_errors(rising, inputs, VREF)


def test_missing_environment_fails():
    saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
    try:
        with pytest.raises(blocks.BlockError):
            blocks.Corner.from_environment()
    finally:
        os.environ.update(saved)


# records outside sign-off

def test_conventional_energy_matches_the_closed_form():
    import sweep
    centres = (np.arange(256) + 0.5) / 256
    # single-ended half of sum 2^(N+1-2i) (2^i - 1) C V^2 for the differential array, N = 8
    closed = sum(2.0 ** (9 - 2 * i) * (2 ** i - 1) for i in range(1, 9)) / 2
    assert sweep.conventional_energy(1.0, centres, 1.0).mean() == pytest.approx(closed, rel=1e-6)


def test_transition_of_an_ideal_array():
    import sweep
    settings = converter.Settings(vref=VREF)
    assert sweep.transition(converter.ideal_array(), settings, 64, VREF) == pytest.approx(64.0, abs=1e-3)
    shifted = converter.Settings(vref=VREF, shift_lsb={index: 0.4 for index in range(1, 14)})
    assert sweep.transition(converter.ideal_array(), shifted, 64, VREF) == pytest.approx(64.4, abs=1e-3)
