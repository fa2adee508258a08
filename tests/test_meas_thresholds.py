import numpy as np
import pytest

from henfiber_meas.data import MeasurementError
from henfiber_meas.thresholds import measure_thresholds

VDD = 1.8


def sweep(low, high, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.01e-6, 0.045e-6, 1000)
    current = low + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(current[current < high], high)


def output(current, edges):
    """ld through linear steps 0.1 uA wide, each centred on its current. edges: (current, new level)."""
    corner_x = [-1.0]
    corner_y = [VDD * (1 - edges[0][1])]
    for centre, level in sorted(edges):
        corner_x += [centre - 0.05e-6, centre + 0.05e-6]
        corner_y += [corner_y[-1], VDD * level]
    corner_x.append(1.0)
    corner_y.append(corner_y[-1])
    return np.interp(current, corner_x, corner_y)


def measure(up_edges, down_edges):
    up = sweep(0.0, 10e-6, 1)
    down = sweep(0.0, 10e-6, 2)[::-1]
    return measure_thresholds(up, output(up, up_edges), down, output(down, down_edges), VDD)


def test_assert_release_and_hysteresis():
    result = measure([(6.0e-6, 1)], [(4.5e-6, 1)])
    assert result.assert_current == pytest.approx(6.0e-6, abs=1e-12)
    assert result.release_current == pytest.approx(4.5e-6, abs=1e-12)
    assert result.hysteresis == pytest.approx(1.5e-6, abs=1e-12)


def test_negative_hysteresis_keeps_its_sign():
    result = measure([(4.5e-6, 1)], [(6.0e-6, 1)])
    assert result.hysteresis == pytest.approx(-1.5e-6, abs=1e-12)


def test_first_crossing_in_sweep_order():
    # the up sweep passes its lower edge first, the down sweep its upper edge
    up_edges = [(5.2e-6, 1), (5.6e-6, 0), (7.0e-6, 1)]
    down_edges = [(3.0e-6, 1), (3.5e-6, 0), (4.5e-6, 1)]
    result = measure(up_edges, down_edges)
    assert result.assert_current == pytest.approx(5.2e-6, abs=1e-12)
    assert result.release_current == pytest.approx(4.5e-6, abs=1e-12)


def test_missing_assert():
    with pytest.raises(MeasurementError, match="up sweep"):
        measure([(12e-6, 1)], [(4.5e-6, 1)])


def test_missing_release():
    with pytest.raises(MeasurementError, match="down sweep"):
        measure([(6e-6, 1)], [(-1e-6, 1)])


def test_inverted_output_has_no_upward_crossing():
    with pytest.raises(MeasurementError):
        measure([(6.0e-6, 0)], [(4.5e-6, 0)])


def test_down_sweep_must_decrease():
    up = sweep(0.0, 10e-6, 1)
    with pytest.raises(MeasurementError, match="decrease"):
        measure_thresholds(up, output(up, [(6e-6, 1)]), up, output(up, [(4.5e-6, 1)]), VDD)


def test_up_sweep_must_increase():
    down = sweep(0.0, 10e-6, 2)[::-1]
    with pytest.raises(MeasurementError, match="increase"):
        measure_thresholds(down, output(down, [(6e-6, 1)]), down, output(down, [(4.5e-6, 1)]), VDD)

