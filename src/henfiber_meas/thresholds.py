"""Light-detect assert and release currents from DC sweeps."""

from dataclasses import dataclass

import numpy as np

from .data import MeasurementError
from .waveform import crossings


@dataclass
class ThresholdResult:
    assert_current: float
    release_current: float

    @property
    def hysteresis(self):
        return self.assert_current - self.release_current


def first_crossing(sweep, output, level, direction, what):
    """Sweep value at the first crossing of level in file order."""
    steps = np.diff(sweep)
    rising_sweep = direction > 0
    if rising_sweep and np.any(steps <= 0):
        raise MeasurementError(f"{what}: swept value does not increase at every row")
    if not rising_sweep and np.any(steps >= 0):
        raise MeasurementError(f"{what}: swept value does not decrease at every row")

    # crossings() interpolates along its first argument, which here is the sweep
    found, _ = crossings(sweep, output, level, direction)
    if len(found) == 0:
        edge = "upward" if direction > 0 else "downward"
        raise MeasurementError(
            f"{what}: output never crosses {level:.6g} V {edge} "
            f"(it runs from {output[0]:.6g} to {output[-1]:.6g} V)")
    return float(found[0])


def measure_thresholds(up_sweep, up_output, down_sweep, down_output, vdd):
    level = vdd / 2
    return ThresholdResult(
        assert_current=first_crossing(up_sweep, up_output, level, +1, "up sweep"),
        release_current=first_crossing(down_sweep, down_output, level, -1, "down sweep"),
    )
