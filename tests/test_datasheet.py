import pytest

from ampsar import blocks, datasheet, measure, model_sweeps, power_split


def test_worst_value_is_the_one_nearest_the_limit():
    assert datasheet.worst_value({"min": 58}, [60.1, 59.2, 61.0]) == 59.2
    assert datasheet.worst_value({"min": 58}, [61.0, 59.2, 60.1]) == 59.2
    assert datasheet.worst_value({"max": 0.88}, [0.5, 0.61]) == 0.61
    assert datasheet.worst_value({"max": 0.88}, [0.61, 0.5]) == 0.61
    assert datasheet.worst_value({"min": -2, "max": 2}, [1.5, -1.7]) == -1.7
    assert datasheet.worst_value({"min": -2, "max": 2}, [-1.7, 1.5]) == -1.7


def test_limit_text():
    assert datasheet.limit_text({"min": 58, "unit": "dB"}) == ">= 58 dB"
    assert datasheet.limit_text({"max": 0}) == "<= 0"
    assert datasheet.limit_text({"min": -2, "max": 2, "unit": "%"}) == "-2 to 2 %"


def test_device_area_of_a_small_netlist(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(
        ".subckt cell a b vdd vss\n"
        "xm1 a b vss vss sg13_lv_nmos w=2u l=0.13u\n"
        "xc1 a vss cap_cmim w=10u l=5u\n"
        "xr1 a b vss rppd w=1u l=4u\n"
        "xw a vss cparasitic c=5f\n"
        ".ends cell\n")
    assert datasheet.device_area_um2(netlist) == pytest.approx(2 * (0.13 + 0.6) + 50 + 4)


def test_device_area_expands_parameterised_subcircuits(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(
        ".subckt cell a b vss\n"
        "x1 a vss slice size=2 w_out=3u\n"
        "x2 b vss slice\n"
        ".ends cell\n"
        ".subckt slice a vss size=1 w_out=1u\n"
        "xm1 a a vss vss sg13_hv_nmos w={0.5u*size} l=0.6u\n"
        "+ ng=1\n"
        "xm2 a a vss vss sg13_hv_nmos w={w_out} l=0.6u\n"
        ".ends slice\n")
    one = (0.5 + 1) * (0.6 + 0.6)
    two = (1 + 3) * (0.6 + 0.6)
    assert datasheet.device_area_um2(netlist) == pytest.approx(one + two)


def test_device_area_refuses_an_unknown_device(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a vss\nx1 a vss nokit_nmos w=1u l=1u\n.ends cell\n")
    with pytest.raises(ValueError):
        datasheet.device_area_um2(netlist)


def test_sweep_parameters_read_back(tmp_path):
    from ampsar import model
    model.write_parameters(tmp_path / "sine_seed11.params", model.IDEAL)
    found = model_sweeps.parameters(tmp_path, 11)
    assert found["weight_p"] == pytest.approx(model.IDEAL["weight_p"])
    assert found["tau_mid_ns"] == 0.0


def test_sweep_parameters_garbled_or_missing(tmp_path):
    (tmp_path / "sine_seed3.params").write_text("weight_p 0\nunit_sigma x y z\n")
    with pytest.raises(measure.RecordError):
        model_sweeps.parameters(tmp_path, 3)
    with pytest.raises(measure.RecordError):
        model_sweeps.parameters(tmp_path, 4)


def test_flatten_keeps_the_body_at_the_top():
    text = (".subckt dac_side top vss\nxc top vss cap_cmim w=1u l=1u\n.ends dac_side\n"
            ".subckt ampsar vinp vss\nxs vinp vss dac_side\n.model m d_cosim simulation=\"$ROOT/x\"\n"
            ".ends ampsar\n")
    flat = power_split.flatten(text).splitlines()
    assert ".subckt ampsar vinp vss" not in flat and ".ends ampsar" not in flat
    assert "xs vinp vss dac_side" in flat
    assert ".subckt dac_side top vss" in flat
    assert f'.model m d_cosim simulation="{blocks.ROOT}/x"' in flat


def test_flatten_needs_one_top_level():
    with pytest.raises(blocks.BlockError):
        power_split.flatten(".subckt other a\n.ends other\n")
    with pytest.raises(blocks.BlockError):
        power_split.flatten(".ends ampsar\n.subckt ampsar a\n")
