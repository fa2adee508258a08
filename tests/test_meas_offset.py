import numpy as np
import pytest

from henfiber_meas.data import MeasurementError
from henfiber_meas.offset import measure_offset

VDD = 1.62
AMP = 3e-6
PERIOD = 50e-9
T0 = 1e-6
EDGE = 0.2e-9


def comparator(threshold, start=0.0, periods=7.3, seed=1):
    """dout of an ideal comparator with finite edges under the triangle.

    The triangle sits at +0.6 A at t0 and falls first. dout is sampled four times
    as densely while high, so a plain sample mean of it would be far off.
    """
    end = T0 + periods * PERIOD
    width = (1 + threshold / AMP) / 4
    level = 1.0 if 0.6 * AMP > threshold else 0.0
    corner_time = [start]
    corner_level = [level]
    if abs(threshold) < AMP:
        for k in range(-1, int(periods) + 2):
            for phase, new in ((0.5 - width, 0.0), (0.5 + width, 1.0)):
                centre = T0 + (k + phase - 0.1) * PERIOD
                if start < centre - EDGE and centre + EDGE < end:
                    corner_time += [centre - EDGE / 2, centre + EDGE / 2]
                    corner_level += [1.0 - new, new]
    corner_time.append(end + 1)
    corner_level.append(corner_level[-1])

    rng = np.random.default_rng(seed)
    coarse = start + np.cumsum(rng.uniform(0.03e-9, 0.08e-9, int((end - start) / 0.03e-9)))
    coarse = np.concatenate(([start], coarse[coarse < end], [end]))
    dense = rng.uniform(start, end, 4 * len(coarse))
    dense = dense[np.interp(dense, corner_time, corner_level) > 0.99]
    time = np.unique(np.concatenate((coarse, dense)))
    return time, VDD * np.interp(time, corner_time, corner_level)


@pytest.mark.parametrize("threshold", [0.4e-6, -0.7e-6, 1.3e-6])
def test_threshold_from_duty(threshold):
    time, dout = comparator(threshold, start=T0)
    result = measure_offset(time, dout, VDD, AMP, PERIOD, T0)
    assert result.offset == pytest.approx(threshold, abs=1e-10)
    assert result.periods == 7


def test_plain_sample_mean_would_be_wrong():
    time, dout = comparator(0.4e-6, start=T0)
    duty = np.mean(dout > VDD / 2)
    assert abs(AMP * (1 - 2 * duty) - 0.4e-6) > 0.5e-6


def test_data_before_t0_is_ignored():
    time, dout = comparator(0.4e-6, start=0.0)
    dout[time < T0 - EDGE] = VDD
    result = measure_offset(time, dout, VDD, AMP, PERIOD, T0)
    assert result.offset == pytest.approx(0.4e-6, abs=1e-10)


def test_first_point_just_after_t0():
    time, dout = comparator(-0.7e-6, start=T0 + 0.05e-9)
    result = measure_offset(time, dout, VDD, AMP, PERIOD, T0)
    assert result.offset == pytest.approx(-0.7e-6, abs=2e-9)


@pytest.mark.parametrize("level, expected", [(VDD, -AMP), (0.0, AMP)], ids=["high", "low"])
def test_stuck_output_is_full_amplitude(level, expected):
    time = np.linspace(T0, T0 + 3 * PERIOD, 500)
    result = measure_offset(time, np.full_like(time, level), VDD, AMP, PERIOD, T0)
    assert result.offset == pytest.approx(expected)


def test_less_than_one_period():
    time, dout = comparator(0.4e-6, start=T0, periods=0.9)
    with pytest.raises(MeasurementError, match="no whole"):
        measure_offset(time, dout, VDD, AMP, PERIOD, T0)


def test_data_starting_late():
    time, dout = comparator(0.4e-6, start=T0 + 2 * PERIOD)
    with pytest.raises(MeasurementError, match="after t0"):
        measure_offset(time, dout, VDD, AMP, PERIOD, T0)
