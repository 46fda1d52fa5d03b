import math

import numpy as np
import pytest

from ampsar import budget, measure


def third_harmonic_lsb(tau_low, tau_mid, tau_high, swing=0.405, samples=4096):
    """Each side lags by tau(v) dv/dt, tau quadratic through the three points; FFT of the difference."""
    levels = np.array([-swing, 0.0, swing])
    tau = np.poly1d(np.polyfit(levels, [tau_low, tau_mid, tau_high], 2))
    omega = 2 * math.pi * budget.INPUT_HZ
    time = np.arange(samples) / (samples * budget.INPUT_HZ)
    side = swing * np.sin(omega * time)
    slope = swing * omega * np.cos(omega * time)
    difference = -tau(side) * slope - (-tau(-side) * -slope)
    spectrum = np.fft.rfft(difference) / samples * 2
    return abs(spectrum[3]) / math.sqrt(2) / budget.LSB_V


@pytest.mark.parametrize("taus", [(1.1e-9, 1.0e-9, 1.1e-9), (0.72e-9, 0.82e-9, 0.99e-9),
                                  (0.99e-9, 0.82e-9, 0.72e-9)])
def test_tracking_term_matches_a_simulated_third_harmonic(taus):
    assert budget.tracking_lsb(*taus) == pytest.approx(third_harmonic_lsb(*taus), rel=1e-3)


def test_tracking_term_of_a_linear_tau_is_zero():
    assert budget.tracking_lsb(0.7e-9, 1.0e-9, 1.3e-9) == pytest.approx(0.0, abs=1e-12)


def test_tracking_term_grows_as_the_cube_of_the_swing():
    small = budget.tracking_lsb(1.1e-9, 1.0e-9, 1.1e-9, swing_v=0.2)
    large = budget.tracking_lsb(1.1e-9 + 3 * 0.1e-9, 1.0e-9, 1.1e-9 + 3 * 0.1e-9, swing_v=0.4)
    # c is kept equal (the ends move with the square of the swing), so the ratio is 2^3
    assert large / small == pytest.approx(8.0, rel=1e-6)


def test_ktc_of_4_62_pf_at_125_c():
    # sqrt(2 k 398 K / 4.62 pF) = 48.8 uV, 0.0278 LSB
    assert budget.ktc_lsb(4.62e-12) == pytest.approx(48.77e-6 / budget.LSB_V, rel=1e-3)


def test_mismatch_of_a_2_4_um_unit():
    # 1% / 2.4 um = 0.417% a unit, times sqrt(512 / 3)
    assert budget.mismatch_lsb(2.4 ** 2) == pytest.approx(0.01 / 2.4 * math.sqrt(512 / 3))


@pytest.mark.parametrize("values, corner", [({"tt": 1.2, "ss_hot": -1.9}, "ss_hot"),
                                             ({"tt": -1.9, "ss_hot": 1.2}, "tt")])
def test_measured_keeps_the_largest_magnitude_and_its_sign(values, corner):
    term = budget.Measured("adc_dc.gain_error_pct", values)
    assert (term.corner, term.value) == (corner, -1.9)


def test_measured_with_no_corner_fails():
    with pytest.raises(measure.RecordError):
        budget.Measured("comp_noise.noise_uv", {})


def test_array_with_a_unit_missing_fails(tmp_path):
    netlist = tmp_path / "cap_dac.sp"
    netlist.write_text(".subckt cap_dac top b0 bd\nXC0_0 top b0 cap_cmim w=2.4u l=2.4u\n.ends\n")
    with pytest.raises(measure.RecordError):
        budget.array_cap_f(netlist)


def test_array_of_the_project():
    total, count, unit_area = budget.array_cap_f()
    assert count == 512
    assert total == pytest.approx(512 * budget.unit_cap_f(math.sqrt(unit_area)))


def test_budget_without_a_run_fails(tmp_path, capsys):
    assert budget.main(["--run", str(tmp_path / "absent")]) == 1
    assert "can't be read" in capsys.readouterr().err


# switch_track's post script

SWITCH_LOG = ("Doing analysis at TEMP = 125\n"
              "tau_mid_ns = 1.4073000000e+00\n"
              "tau_high_ns = 1.8752000000e+00\n"
              "tau_low_ns = 1.1483000000e+00\n")


def test_switch_post_gives_the_budget_term_of_its_three_taus(tmp_path):
    from ampsar import switch_track_post
    log = tmp_path / "run.log"
    log.write_text(SWITCH_LOG)
    figure = switch_track_post.figures(log)["tracking_lsb"]
    assert figure == pytest.approx(budget.tracking_lsb(1.1483e-9, 1.4073e-9, 1.8752e-9))
    assert figure == pytest.approx(0.05237, rel=1e-3)


@pytest.mark.parametrize("text", [SWITCH_LOG.replace("tau_low_ns", "tau_lo"),
                                  SWITCH_LOG + "tau_mid_ns = 1.4e+00\n",
                                  SWITCH_LOG.replace("1.8752000000e+00", "nan")])
def test_switch_post_fails_on_a_missing_repeated_or_bad_tau(tmp_path, text):
    from ampsar import switch_track_post
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(measure.RecordError):
        switch_track_post.figures(log)
