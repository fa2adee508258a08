"""The model on a transistor record's terms: a record from a settled start, with noise."""

import numpy as np
import pytest

from henfiber_meas.prbs import PERIOD, prbs7
from henfiber_model import link
from henfiber_model.params import ModelError
from henfiber_model.predict import UI, levels, record_eye, record_waveform

BITS = prbs7(PERIOD)
AVERAGE = 3e-6
RECORD = 1.6e-6


def known_channel(**changes):
    """Far wider than the bit rate, with equal buffer delays and a slow loop."""
    p = {
        "pd_pole_hz": 5e9, "z_mid_ohm": 40e3, "f_low_hz": 20e3, "f_natural_hz": 5e9, "q": 0.5,
        "f_pole_hz": 10e9, "noise_out_v": 8e-3, "offset_v": 0.0,
        "delay_rise_s": 1e-9, "delay_fall_s": 1e-9, "swing_v": 0.6,
    }
    p.update(changes)
    return p


def pulse(start, stop, amperes):
    times = np.array([0, start, start + 1e-12, stop, stop + 1e-12, 2e-6])
    return times, np.array([0, 0, amperes, amperes, 0, 0])


def eye(p, noise=None):
    return record_eye(p, BITS, UI, AVERAGE, 30, 156, 1.8, noise=noise, end=RECORD)


# bit 62 is a one after a zero
RISING = 62


def test_noiseless_record_of_a_wide_channel_is_open():
    result = eye(known_channel())
    assert result.errors == 0
    assert result.eye_ui > 0.995


@pytest.mark.parametrize("share", [0.2, 0.4])
def test_noise_on_a_rising_edge_moves_it_by_its_share_of_the_edge(share):
    # the 0.5 ns optical edge crosses share of the modulation earlier: share x 0.05 UI
    low, high = levels(AVERAGE)
    assert BITS[RISING] == 1 and BITS[RISING - 1] == 0
    noise = pulse(RISING * UI - 2e-9, RISING * UI + 3e-9, share * (high - low))
    result = eye(known_channel(), noise)
    assert eye(known_channel()).eye_ui - result.eye_ui == pytest.approx(share * 0.05, abs=0.002)


def test_noise_across_a_one_makes_exactly_that_error():
    low, high = levels(AVERAGE)
    noise = pulse(RISING * UI + 3e-9, RISING * UI + 7e-9, -(high - low))
    result = eye(known_channel(), noise)
    assert result.errors == 1
    assert list(result.wrong) == [RISING]
    assert result.eye_ui == 0


def test_noise_skips_the_photodiode_pole():
    # a slow photodiode filters the light, and the noise current enters after it
    p = known_channel(pd_pole_hz=10e6)
    quiet_time, quiet = record_waveform(p, BITS, UI, AVERAGE, RECORD)
    time, noisy = record_waveform(p, BITS, UI, AVERAGE, RECORD, pulse(400e-9, 500e-9, 1e-6))
    after = np.searchsorted(time, 410e-9)
    assert (noisy - quiet)[after] == pytest.approx(p["z_mid_ohm"] * 1e-6, rel=0.02)
    assert np.max(np.abs(noisy - quiet)[time < 399e-9]) < 1e-3 * p["z_mid_ohm"] * 1e-6


def test_record_starts_from_rest_at_the_average():
    time, waveform = record_waveform(known_channel(), BITS, UI, AVERAGE, RECORD)
    assert abs(waveform[0]) < 0.02 * np.max(np.abs(waveform))
    low, high = levels(AVERAGE)
    # the first bit is a one: +OMA/2 through the wide channel
    assert waveform[64] == pytest.approx(40e3 * (high - AVERAGE), rel=0.02)


def test_a_pulse_shorter_than_the_delays_differ_is_swallowed():
    time = np.arange(0, 60e-9, 0.1e-9)
    wave = np.where((time > 10e-9) & (time < 10.5e-9), 1.0, -1.0)
    wave = np.where((time > 30e-9) & (time < 40e-9), 1.0, wave)
    for rise, fall in [(2e-9, 1e-9), (1e-9, 2e-9)]:
        edges, directions = link.buffer_output(time, wave, 0.0, rise, fall)
        if rise > fall:
            assert edges == pytest.approx([29.95e-9 + rise, 39.95e-9 + fall], abs=0.01e-9)
        else:
            assert len(edges) == 4
        assert list(directions[-2:]) == [1, -1]


def test_logic_waveform_crosses_half_supply_at_each_edge():
    from henfiber_meas.waveform import crossings
    time, volts = link.logic_waveform(np.array([5e-9, 12e-9]), np.array([1, -1]), False,
                                      20e-9, 1.8)
    times, directions = crossings(time, volts, 0.9)
    assert times == pytest.approx([5e-9, 12e-9], abs=1e-15)
    assert list(directions) == [1, -1]


def test_record_needs_its_bits_inside():
    with pytest.raises(ModelError):
        record_eye(known_channel(), BITS, UI, AVERAGE, 156, 30, 1.8, end=RECORD)
