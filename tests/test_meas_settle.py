import math

import numpy as np
import pytest

from henfiber_meas.data import MeasurementError
from henfiber_meas.settle import parse_trigger, reference_level, settle_time, trigger_instant

BIAS = 40e-6
TAU = 0.2e-6


def uneven_time(end, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-9, 4e-9, int(end / 0.5e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def supply_ramp_run(end=3e-6, seed=1):
    """vdd ramps over 1 us, the bias rises from 0.5 us with TAU."""
    time = uneven_time(end, seed)
    vdd = np.interp(time, [0, 1e-6], [0, 1.8])
    bias = np.where(time > 0.5e-6, BIAS * (1 - np.exp(-(time - 0.5e-6) / TAU)), 0.0)
    return time, vdd, bias


def enable_run(overshoot, end=4e-6, seed=2):
    """en rises at 2 us over 10 ns, the bias jumps to (1 + overshoot) and decays with TAU."""
    time = uneven_time(end, seed)
    en = np.interp(time, [0, 2e-6, 2.01e-6], [0, 0, 1.8])
    decay = np.exp(-np.clip(time - 2.005e-6, 0, None) / TAU)
    bias = np.where(time > 2.005e-6, BIAS * (1 + overshoot * decay), 0.0)
    return time, en, bias


def test_supply_ramp_rise():
    time, vdd, bias = supply_ramp_run()
    start = trigger_instant(time, vdd, 0.9)
    assert start == pytest.approx(0.9e-6, rel=1e-9)
    result = settle_time(time, bias, BIAS, 0.05, start)
    expected = 0.5e-6 + TAU * math.log(20) - 0.9e-6
    assert result.settled
    assert result.settle == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("overshoot", [0.5, -0.5])
def test_overshoot_from_either_side(overshoot):
    time, en, bias = enable_run(overshoot)
    start = trigger_instant(time, en, 0.5)
    assert start == pytest.approx(2.005e-6, rel=1e-9)
    result = settle_time(time, bias, BIAS, 0.05, start)
    assert result.settle == pytest.approx(TAU * math.log(10), abs=2e-9)


def test_tolerance_is_relative():
    time, en, bias = enable_run(0.5)
    start = trigger_instant(time, en, 0.5)
    result = settle_time(time, bias, BIAS, 0.10, start)
    assert result.settle == pytest.approx(TAU * math.log(5), abs=2e-9)


def test_unsettled_run_takes_the_whole_span():
    time, en, bias = enable_run(0.5)
    start = trigger_instant(time, en, 0.5)
    result = settle_time(time, bias, 1.3 * BIAS, 0.05, start)
    assert not result.settled
    assert result.settle == pytest.approx(time[-1] - start)


def test_reference_is_time_weighted_over_the_last_tenth():
    # the last tenth ripples 10 % about BIAS in 40 ns periods, sampled densely on the high half
    shape_phase = [0, 0.01, 0.49, 0.51, 0.99, 1.0]
    shape_level = [0, 1, 1, -1, -1, 0]
    periods = np.arange(45, 50)
    corners = ((periods[:, None] + np.array(shape_phase)[None, :]) * 40e-9).ravel()
    dense = ((periods[:, None] + np.linspace(0.02, 0.48, 200)[None, :]) * 40e-9).ravel()
    time = np.unique(np.concatenate((np.linspace(0, 2e-6, 101), corners, dense)))
    ripple = np.interp(np.mod(time, 40e-9) / 40e-9, shape_phase, shape_level)
    signal = np.where(time < 1.8e-6, 5 * BIAS, BIAS * (1 + 0.1 * ripple))

    assert reference_level(time, signal) == pytest.approx(BIAS, rel=1e-9)
    assert np.mean(signal[time >= 1.8e-6]) > 1.05 * BIAS


def test_zero_reference_is_refused():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError):
        reference_level(time, np.zeros_like(time))


def test_trigger_needs_a_crossing():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError, match="first sample"):
        trigger_instant(time, np.full_like(time, 1.8), 0.5)
    with pytest.raises(MeasurementError, match="ends at zero"):
        trigger_instant(time, np.zeros_like(time), 0.5)


def test_trigger_picks_the_first_crossing():
    time = np.linspace(0, 4e-6, 4001)
    vdd = np.interp(time, [0, 1e-6, 1.5e-6, 2e-6, 3e-6], [0, 1.8, 0.5, 0.5, 1.8])
    assert trigger_instant(time, vdd, 0.9) == pytest.approx(0.9e-6, rel=1e-9)


@pytest.mark.parametrize("text, expected", [("v(vdd):0.9", ("v(vdd)", 0.9)),
                                            ("v(x:y):0.5", ("v(x:y)", 0.5))])
def test_parse_trigger(text, expected):
    assert parse_trigger(text) == expected


@pytest.mark.parametrize("text", ["v(vdd)", ":0.5", "v(en):half", "v(en):1.5"])
def test_parse_trigger_rejects(text):
    with pytest.raises(MeasurementError):
        parse_trigger(text)
