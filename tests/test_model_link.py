"""The link model's equations against known answers."""

import numpy as np
import pytest

from henfiber_meas.prbs import PERIOD, prbs7
from henfiber_model import link
from henfiber_model.params import ModelError
from henfiber_model.predict import decision, eye_at_dout, sensitivity

UI = 10e-9


def single_pole(tau):
    return lambda f: 1 / (1 + 2j * np.pi * f * tau)


@pytest.mark.parametrize("tau_ui", [0.5, 1.0])
def test_single_pole_pulse_isi(tau_ui):
    # one bit through a single pole: the cursors after the peak fall by x = exp(-T/tau) a bit,
    # so the others sum to x / (1 - x) of the main cursor
    time, pulse = link.pulse_response(single_pole(tau_ui * UI), UI, UI / 128)
    x = np.exp(-1 / tau_ui)
    assert link.isi_ratio(time, pulse, UI) == pytest.approx(x / (1 - x), rel=0.02)
    assert pulse.max() == pytest.approx(1 - x, rel=0.01)


def test_isi_ignores_a_high_pass_tail_only_through_band_limit():
    p = wide_channel()
    time, pulse = link.pulse_response(lambda f: link.band_limit(f, p), UI, UI / 128)
    assert link.isi_ratio(time, pulse, UI) < 0.01
    time, pulse = link.pulse_response(lambda f: link.channel(f, p) / p["z_mid_ohm"], UI, UI / 128)
    assert link.isi_ratio(time, pulse, UI) == pytest.approx(1.0, abs=0.02)


def test_gaussian_error_rate_at_q_6():
    sigma = 1e-6
    assert link.error_rate([6e-6, -6e-6], [1, 0], 0.0, sigma) == pytest.approx(9.866e-10, rel=0.01)
    # bits the other way round are nearly always wrong
    assert link.error_rate([6e-6, -6e-6], [0, 1], 0.0, sigma) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("offset, one, zero", [(1e-6, 5, 7), (-1e-6, 7, 5)])
def test_offset_moves_the_threshold_towards_one_level(offset, one, zero):
    rate = link.error_rate([6e-6, -6e-6], [1, 0], offset, 1e-6)
    expected = 0.5 * (link.q_function(one) + link.q_function(zero))
    assert rate == pytest.approx(float(expected), rel=0.01)
    assert rate == pytest.approx(1.43e-7, rel=0.02)


def test_highpass_droop_over_a_run():
    f_low = 1 / (2 * np.pi * 10 * UI)
    assert link.highpass_droop(10, UI, f_low) == pytest.approx(1 - np.exp(-1), rel=1e-9)
    assert link.highpass_droop(7, UI, f_low) == pytest.approx(1 - np.exp(-0.7), rel=1e-9)


@pytest.mark.parametrize("run_bits", [7, 20])
def test_loop_highpass_droops_as_the_formula(run_bits):
    # a square wave of 1000 ones and 1000 zeros: after an up edge the step decays by the droop
    f_low = 200e3
    samples = 16
    bits = np.repeat([1, 0], 1000)
    time, current = link.pattern_current(bits, UI, samples, 0.0, 1.0, 1e-12)
    dt = time[1] - time[0]
    out = link.periodic_response(current, dt, lambda f: link.loop_highpass(f, f_low))
    after = out[1]
    later = out[run_bits * samples + 1]
    assert after > 0.9
    assert 1 - later / after == pytest.approx(link.highpass_droop(run_bits, UI, f_low), rel=0.02)


def test_buffer_edges_delay_each_direction_by_its_own():
    time = np.arange(0, 40e-9, 0.1e-9)
    wave = np.where((time > 10e-9) & (time < 20e-9), 1.0, -1.0)
    # the limiter crosses at 10.05 ns rising and 19.95 ns falling
    edges = link.buffer_edges(time, wave, 0.0, 1e-9, 3e-9)
    assert edges == pytest.approx([11.05e-9, 22.95e-9], abs=0.01e-9)
    edges = link.buffer_edges(time, wave, 0.0, 3e-9, 1e-9)
    assert edges == pytest.approx([13.05e-9, 20.95e-9], abs=0.01e-9)


def test_horizontal_eye_is_one_less_the_crossing_spread():
    # phases 0, 0.2, 0.1, 0.3 and -0.1 ns: 0.4 ns of spread in a 10 ns bit
    edges = np.array([10.0, 20.2, 30.1, 40.3, 49.9]) * 1e-9
    eye, centre = link.horizontal_eye(edges, UI)
    assert eye == pytest.approx(0.96, abs=1e-6)
    assert centre == pytest.approx(5.1e-9, abs=0.05e-9)
    with pytest.raises(ModelError):
        link.horizontal_eye(np.array([1e-9]), UI)


def test_modulation_at_10_db():
    assert link.modulation(10e-6) == pytest.approx(16.36e-6, rel=1e-3)


def wide_channel(**changes):
    """A channel far wider than the bit rate, with 0.2 uA of input noise."""
    p = {
        "pd_pole_hz": 5e9, "z_mid_ohm": 40e3, "f_low_hz": 1.0, "f_natural_hz": 5e9, "q": 0.5,
        "f_pole_hz": 10e9, "noise_out_v": 40e3 * 0.2e-6, "offset_v": 0.0,
        "delay_rise_s": 1e-9, "delay_fall_s": 1e-9, "swing_v": 0.6,
    }
    p.update(changes)
    return p


def test_sensitivity_of_a_wide_channel_is_q_sigma():
    # bits at +-OMA/2, no interference: BER 1e-9 where OMA/2 = 5.998 sigma, shot noise included
    p = wide_channel()
    samples, sent, bandwidth = decision(p)
    found = sensitivity(p, samples, sent, bandwidth)
    q = 5.9978

    def gap(current):
        sigma = link.input_noise(p, current, bandwidth)
        return link.modulation(current) / 2 - q * sigma

    from scipy.optimize import brentq
    expected = brentq(gap, 0.1e-6, 10e-6)
    assert found == pytest.approx(expected, rel=0.01)
    # without shot noise: 2 x 6 x 0.2 uA of modulation, 1.47 uA average
    assert found == pytest.approx(1.467e-6, rel=0.05)


def receiver_like(**changes):
    values = dict(pd_pole_hz=113e6, f_natural_hz=270e6, q=1.0, f_pole_hz=400e6, f_low_hz=200e3)
    values.update(changes)
    return wide_channel(**values)


def test_eye_of_a_wide_channel_is_open_and_band_limit_and_fast_loop_close_it():
    assert eye_at_dout(wide_channel()) > 0.95
    base = eye_at_dout(receiver_like())
    assert 0.9 < base < eye_at_dout(wide_channel()) - 0.01
    assert eye_at_dout(receiver_like(f_low_hz=2e6)) < base - 0.05


def test_unequal_buffer_delays_close_the_eye_by_their_difference():
    open_eye = eye_at_dout(wide_channel())
    for rise, fall in [(1e-9, 2e-9), (2e-9, 1e-9)]:
        eye = eye_at_dout(wide_channel(delay_rise_s=rise, delay_fall_s=fall))
        assert open_eye - eye == pytest.approx(0.1, abs=0.01)


def test_pattern_current_levels_and_period():
    bits = prbs7(PERIOD)
    time, current = link.pattern_current(bits, UI, 8, 1.8e-6, 18.2e-6, 0.5e-9)
    assert len(time) == PERIOD * 8
    assert current[4] == pytest.approx(18.2e-6)
    assert np.mean(current) == pytest.approx((64 * 18.2 + 63 * 1.8) / 127 * 1e-6, rel=1e-3)


def test_offset_at_the_limit_costs_sensitivity_by_its_size():
    # with 1 uA of offset, the ones need OMA/2 - 1 uA = 6 sigma: about 1 uA more modulation
    p = wide_channel(noise_out_v=40e3 * 0.1e-6)
    samples, sent, bandwidth = decision(p)
    plain = sensitivity(p, samples, sent, bandwidth)
    shifted = sensitivity(p, samples, sent, bandwidth, offset_a=1e-6)
    assert link.modulation(shifted) - link.modulation(plain) == pytest.approx(2e-6, rel=0.1)
    # PRBS7 has 64 ones and 63 zeros, so about its mean the two levels differ by 1 part in 127
    assert sensitivity(p, samples, sent, bandwidth, offset_a=-1e-6) == pytest.approx(shifted,
                                                                                     rel=0.03)
