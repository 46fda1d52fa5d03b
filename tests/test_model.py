import math
import os

import numpy as np
import pytest

from ampsar import adc_dc, blocks, measure, model, spectrum
from ampsar.budget import LSB_V


def ideal_code(vd):
    return min(1023, max(0, math.floor(vd / LSB_V) + 512))


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


# ---- parameters ------------------------------------------------------------------

def test_unit_sigma_from_the_kit_figure(tmp_path):
    netlist = tmp_path / "cap_dac.sp"
    netlist.write_text("XC8_0 top b8 cap_cmim w=4u l=4u\n")
    assert model.unit_sigma(netlist) == pytest.approx(0.0025)
    assert model.unit_sigma() == pytest.approx(0.01 / 2.6)


def test_unit_sigma_needs_a_unit(tmp_path):
    netlist = tmp_path / "cap_dac.sp"
    netlist.write_text("* no units\n")
    with pytest.raises(model.ModelError):
        model.unit_sigma(netlist)


def test_capacitance_slope_sign_and_scale():
    assert model.capacitance_slope(5.0e-12, 5.2e-12, 5.4e-12) == pytest.approx(0.4 / (0.8 * 5.2))
    assert model.capacitance_slope(5.4e-12, 5.2e-12, 5.0e-12) < 0


def test_sampling_charge_passes_through_its_levels():
    levels = [0.05, 0.25, 0.45, 0.65, 0.85]
    errors = [-8.0e-3, -7.9e-3, -8.2e-3, -8.4e-3, -8.0e-3]
    coefficients = model.sampling_charge(levels, errors)
    assert len(coefficients) == 5
    assert coefficients[0] == pytest.approx(-8.2e-3)
    for level, error in zip(levels, errors):
        x = level - 0.45
        assert sum(c * x ** k for k, c in enumerate(coefficients)) == pytest.approx(error)


def test_sampling_charge_refuses_short_or_crowded_levels():
    with pytest.raises(model.ModelError):
        model.sampling_charge([0.05, 0.45, 0.85], [0.0, 0.0, 0.0])
    with pytest.raises(model.ModelError):
        model.sampling_charge([0.05, 0.25, 0.45, 0.46, 0.85], [0.0] * 5)


def test_pair_charge_over_the_plate_less_its_mid_level():
    """A charge rising 20 fC/V on 5 pF moves the plate by 4 mV/V about 0.45 V."""
    levels = list(model.PAIR_LEVELS)
    charges_fc = [7.0 + 20.0 * (level - 0.45) for level in levels]
    shifts = model.pair_charge(levels, charges_fc, 5e-12)
    assert len(shifts) == 19
    assert shifts[0] == pytest.approx(-1.8e-3)
    assert shifts[9] == pytest.approx(0.0, abs=1e-12)
    assert shifts[18] == pytest.approx(1.8e-3)


def test_pair_charge_keeps_its_curvature():
    levels = list(model.PAIR_LEVELS)
    charges_fc = [2.0 + 3.0 * (level - 0.45) ** 2 for level in levels]
    shifts = model.pair_charge(levels, charges_fc, 4e-12)
    assert shifts[0] == pytest.approx(shifts[18]) == pytest.approx(3e-15 * 0.2025 / 4e-12)
    assert min(shifts) == pytest.approx(0.0, abs=1e-12)


def test_pair_charge_refuses_short_or_garbled_runs():
    levels = list(model.PAIR_LEVELS)
    charges = [0.0] * len(levels)
    with pytest.raises(model.ModelError):
        model.pair_charge(levels[:-1], charges[:-1], 5e-12)
    with pytest.raises(model.ModelError):
        model.pair_charge([level + 0.01 for level in levels], charges, 5e-12)
    with pytest.raises(model.ModelError):
        model.pair_charge(levels, charges[:-1] + [float("nan")], 5e-12)
    with pytest.raises(model.ModelError):
        model.pair_charge(levels, charges, 0.0)


def test_comparator_noise_parts_must_make_up_the_total():
    assert model.comparator_noise(120.0, 50.0, 130.0) == pytest.approx((120e-6, 50e-6))
    with pytest.raises(model.ModelError):
        model.comparator_noise(120.0, 50.0, 170.0)
    with pytest.raises(model.ModelError):
        model.comparator_noise(120.0, -50.0, 130.0)
    with pytest.raises(model.ModelError):
        model.comparator_noise(float("nan"), 50.0, 130.0)


def block_logs(folder, drop=None, noise_total=(130.0, 250.0)):
    """Logs of every block run with known figures; drop leaves one line out."""
    pair_levels = [f"{level:.6f}" for level in model.PAIR_LEVELS]
    figures = {
        "dac": [("c_p", [5.0e-12, 5.5e-12, 6.0e-12]), ("c_n", [4.0e-12, 4.4e-12, 4.8e-12])]
        + [(f"weight_{side}{bit}", [2 ** bit / 512]) for side in "pn" for bit in range(9)],
        "sampling": [("level_p", [0.05, 0.25, 0.45, 0.65, 0.85]), ("error_p", [1e-3] * 5),
                     ("level_n", [0.85, 0.65, 0.45, 0.25, 0.05]), ("error_n", [2e-3] * 5)],
        "reference": [("vref_strobe", [0.9] * 10)],
        "tracking": [("tau_low_ns", [1.0]), ("tau_mid_ns", [1.1]), ("tau_high_ns", [1.3])],
        "offset": [("offset_mv", [0.5]), ("offset_end_mv", [-0.4])],
        "noise": [("noise_uv", [120.0, 200.0]), ("latch_noise_uv", [50.0, 150.0]),
                  ("comparator_noise_uv", list(noise_total))],
        "decision": [("strobe_error_uv", [30.0])],
        "pair": [("level_p", pair_levels),
                 ("pair_charge_p_fc", [22.0 * level for level in model.PAIR_LEVELS]),
                 ("level_n", pair_levels),
                 ("pair_charge_n_fc", [-11.0 * level for level in model.PAIR_LEVELS])],
    }
    logs = {}
    for name, lines in figures.items():
        text = [f"{figure} = {value}" for figure, values in lines for value in values]
        if drop and drop[0] == name:
            text.remove(drop[1])
        logs[name] = tmp = folder / f"{name}.log"
        tmp.write_text("\n".join(text) + "\n")
    return logs


def test_parameters_from_known_logs(tmp_path):
    parameters = model.parameters_from_logs(block_logs(tmp_path), 27.0)
    assert parameters["preamp_noise_low_v"] == pytest.approx(120e-6)
    assert parameters["preamp_noise_high_v"] == pytest.approx(200e-6)
    assert parameters["latch_noise_low_v"] == pytest.approx(50e-6)
    assert parameters["latch_noise_high_v"] == pytest.approx(150e-6)
    # each side over its own plate at 0.45 V: p 5.5 pF, n 4.4 pF
    assert parameters["pair_charge_p"][18] == pytest.approx(22e-15 * 0.45 / 5.5e-12)
    assert parameters["pair_charge_n"][0] == pytest.approx(11e-15 * 0.45 / 4.4e-12)
    assert parameters["pair_charge_n"][18] == pytest.approx(-11e-15 * 0.45 / 4.4e-12)


def test_parameters_from_short_or_inconsistent_logs(tmp_path):
    with pytest.raises(blocks.BlockError):
        model.parameters_from_logs(block_logs(tmp_path, drop=("pair", "pair_charge_n_fc = -0.0")),
                                   27.0)
    with pytest.raises(model.ModelError):
        model.parameters_from_logs(block_logs(tmp_path, noise_total=(170.0, 250.0)), 27.0)


def test_one_term_keeps_only_its_own_figures():
    measured = {**model.IDEAL, "unit_sigma": 0.004, "offset_low_v": 1e-3,
                "preamp_noise_low_v": 1.5e-4, "latch_noise_low_v": 4e-5}
    mismatch = model.one_term(measured, "mismatch")
    assert mismatch["unit_sigma"] == 0.004
    assert mismatch["offset_low_v"] == 0.0
    latch = model.one_term(measured, "latch_noise")
    assert latch["latch_noise_low_v"] == 4e-5
    assert latch["preamp_noise_low_v"] == 0.0
    both = model.one_term(measured, "comparator_noise")
    assert (both["preamp_noise_low_v"], both["latch_noise_low_v"]) == (1.5e-4, 4e-5)
    assert model.quiet(measured)["unit_sigma"] == 0.0
    assert model.quiet(measured)["latch_noise_low_v"] == 0.0


def test_parameters_missing_or_not_finite(tmp_path):
    partial = dict(model.IDEAL)
    del partial["tau_mid_ns"]
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p", partial)
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "p", {**model.IDEAL, "strobe_error_v": float("nan")})


# ---- the model in Icarus ------------------------------------------------------------

INPUTS_V = [-0.95, -0.8005, -0.3, -LSB_V / 4, LSB_V / 4, 0.4502, 0.8991, 0.95]


def test_ideal_model_codes(program, tmp_path):
    codes = model.dc_codes(program, tmp_path, "ideal", model.IDEAL, INPUTS_V)
    assert list(codes) == [ideal_code(vd) for vd in INPUTS_V]


def test_attenuated_dac_raises_the_codes(program, tmp_path):
    """Weights 2% short: each code lies 2% further from mid-scale."""
    short = {**model.IDEAL, "weight_p": [w * 0.98 for w in model.IDEAL["weight_p"]],
             "weight_n": [w * 0.98 for w in model.IDEAL["weight_n"]]}
    inputs = [-0.6, 0.6]
    codes = model.dc_codes(program, tmp_path, "short", short, inputs)
    assert list(codes) == [ideal_code(vd / 0.98) for vd in inputs]


def test_comparator_offset_moves_the_codes(program, tmp_path):
    """A trip point 10 LSB up takes 10 codes off every input."""
    shifted = {**model.IDEAL, "offset_low_v": 10 * LSB_V, "offset_high_v": 10 * LSB_V}
    inputs = [-0.3 + LSB_V / 2, 0.3 + LSB_V / 2]
    codes = model.dc_codes(program, tmp_path, "offset", shifted, inputs)
    assert list(codes) == [ideal_code(vd) - 10 for vd in inputs]


def test_pair_charge_widens_the_codes(program, tmp_path):
    """A pair charge rising 2% of the level about 0.45 V on each plate widens the input 2%."""
    slope = {**model.IDEAL, "pair_charge_p": [0.02 * (level - 0.45) for level in model.PAIR_LEVELS],
             "pair_charge_n": [0.02 * (level - 0.45) for level in model.PAIR_LEVELS]}
    inputs = [(200.5 * LSB_V) / 1.02, (-199.5 * LSB_V) / 1.02]
    codes = model.dc_codes(program, tmp_path, "pair_slope", slope, inputs)
    assert list(codes) == [712, 312]


@pytest.mark.parametrize("side, moved", [("pair_charge_p", 10), ("pair_charge_n", -10)])
def test_pair_charge_moves_its_own_plate(program, tmp_path, side, moved):
    shifted = {**model.IDEAL, side: [10 * LSB_V] * len(model.PAIR_LEVELS)}
    inputs = [-0.3 + LSB_V / 2, 0.3 + LSB_V / 2]
    codes = model.dc_codes(program, tmp_path, side, shifted, inputs)
    assert list(codes) == [ideal_code(vd) + moved for vd in inputs]


def noisy_codes(program, folder, name, preamp_v, latch_v):
    noisy = {**model.IDEAL, "preamp_noise_low_v": preamp_v, "preamp_noise_high_v": preamp_v,
             "latch_noise_low_v": latch_v, "latch_noise_high_v": latch_v}
    inputs = [(k + 0.5) * LSB_V for k in range(-100, 100)]
    return list(model.dc_codes(program, folder, name, noisy, inputs))


def test_preamp_and_latch_noise_add_in_power(program, tmp_path):
    """On one seed the draws are the same, so 0.3 and 0.4 mV give the codes of 0.5 mV alone."""
    both = noisy_codes(program, tmp_path, "both", 0.3e-3, 0.4e-3)
    assert both == noisy_codes(program, tmp_path, "preamp", 0.5e-3, 0.0)
    assert both == noisy_codes(program, tmp_path, "latch", 0.0, 0.5e-3)
    assert both != noisy_codes(program, tmp_path, "sum", 0.7e-3, 0.0)
    assert both != noisy_codes(program, tmp_path, "quiet", 0.0, 0.0)


def test_swapped_weights_lose_codes(program, tmp_path):
    swapped = dict(model.IDEAL)
    weights = list(model.IDEAL["weight_p"])
    weights[7], weights[8] = weights[8], weights[7]
    swapped["weight_p"] = swapped["weight_n"] = weights
    ideal = spectrum.analyse(model.sine_record(program, tmp_path, "ideal", model.IDEAL, 1))
    broken = spectrum.analyse(model.sine_record(program, tmp_path, "swapped", swapped, 1))
    assert ideal.sndr_db == pytest.approx(61.15, abs=0.1)
    assert broken.sndr_db < 40


def test_unknown_parameter_fails(program, tmp_path):
    with pytest.raises(model.ModelError):
        model.dc_codes(program, tmp_path, "unknown", {**model.IDEAL, "nokit_gain": 1.0}, [0.1])


def test_error_of_the_ideal_record_is_quantisation(program, tmp_path):
    ideal = spectrum.analyse(model.sine_record(program, tmp_path, "ideal", model.IDEAL, 1))
    assert model.error_rms_lsb(ideal) == pytest.approx(1 / math.sqrt(12), rel=0.03)
    assert model.term_lsb(ideal, ideal) == 0.0


# ---- agreement and block runs ------------------------------------------------------------

def test_agreement_is_the_largest_difference_either_way():
    assert adc_dc.agreement([10, 20, 30], [10, 22, 29]) == 2
    assert adc_dc.agreement([10, 22, 29], [10, 20, 30]) == 2
    assert adc_dc.agreement([5, 6], [5, 6]) == 0


def test_agreement_needs_equal_records():
    with pytest.raises(measure.RecordError):
        adc_dc.agreement([1, 2, 3], [1, 2])
    with pytest.raises(measure.RecordError):
        adc_dc.agreement([], [])


def test_render_puts_header_and_cells_first(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/top/ampsar.sp\nv1 a 0 1\n.end\n")
    run = blocks.render(deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = run.read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {tmp_path / 'cells.spice'}"
    assert lines[3] == ".include ampsar.sp"
    copied = (tmp_path / "ampsar.sp").read_text()
    assert "$ROOT" not in copied and str(blocks.ROOT) in copied


def test_printed_needs_the_expected_count(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("c_p = 5e-12\nc_p = 5.1e-12\n")
    assert blocks.printed(log, "c_p", 2) == [5e-12, 5.1e-12]
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, "c_p", 3)


def test_corner_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(blocks.BlockError):
        blocks.corner()


def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad deck\nx1 a b nokit_cell\n.end\n")
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    with pytest.raises(blocks.BlockError):
        blocks.simulate("bad", deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
