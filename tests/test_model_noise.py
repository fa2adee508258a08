"""The injected noise: its sequence, its PWL source and its rms."""

import numpy as np
import pytest
from scipy.signal import welch

from henfiber_model import noise
from henfiber_model.params import ModelError

STEP = 1e-9
DENSITY = 20e-12            # A/sqrt(Hz)


def flat(corner=None):
    frequency = np.logspace(3, 10, 701)
    density = np.full(len(frequency), DENSITY)
    if corner is not None:
        density[frequency > corner] = 0.0
    return frequency, density


def interpolated(values, step, fine=8):
    """The PWL source's waveform, sampled fine enough to see its spectrum past Nyquist."""
    times = noise.source_times(len(values), step)
    time = np.arange(0, times[-1], step / fine)
    return time, np.interp(time, times, np.concatenate([[0.0], values]))


def test_flat_density_keeps_its_level_up_to_nyquist():
    values = noise.noise_sequence(*flat(), STEP, 1 << 16)
    time, waveform = interpolated(values, STEP)
    frequency, density = welch(waveform, fs=1 / (time[1] - time[0]), nperseg=4096)
    band = (frequency > 20e6) & (frequency < 480e6)
    assert np.mean(density[band]) == pytest.approx(DENSITY ** 2, rel=0.08)
    lower = (frequency > 20e6) & (frequency < 100e6)
    upper = (frequency > 400e6) & (frequency < 480e6)
    assert np.mean(density[upper]) == pytest.approx(np.mean(density[lower]), rel=0.15)


def test_band_limited_density_gives_its_rms_and_bandwidth():
    corner = 100e6
    values = noise.noise_sequence(*flat(corner), STEP, 1 << 16)
    times = noise.source_times(len(values), STEP)
    rms = noise.pwl_rms(times, np.concatenate([[0.0], values]))
    assert rms == pytest.approx(DENSITY * np.sqrt(corner), rel=0.03)

    time, waveform = interpolated(values, STEP)
    frequency, density = welch(waveform, fs=1 / (time[1] - time[0]), nperseg=4096)
    assert np.mean(density[(frequency > 20e6) & (frequency < 90e6)]) == pytest.approx(
        DENSITY ** 2, rel=0.1)
    assert np.max(density[(frequency > 150e6) & (frequency < 480e6)]) < 0.02 * DENSITY ** 2


def test_the_seed_fixes_the_sequence():
    first = noise.noise_sequence(*flat(), STEP, 4096)
    assert np.array_equal(first, noise.noise_sequence(*flat(), STEP, 4096))
    assert not np.allclose(first, noise.noise_sequence(*flat(), STEP, 4096, seed=noise.SEED + 1))
    assert abs(np.mean(first)) < 0.01 * np.std(first)


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e9], [1e-12, -1e-12]),
    ([1e3, 1e9], [1e-12, np.nan]),
    ([1e9, 1e3], [1e-12, 1e-12]),
    ([1e3], [1e-12]),
])
def test_garbled_density_fails(frequency, density):
    with pytest.raises(ModelError):
        noise.noise_sequence(frequency, density, STEP, 1024)


def test_source_round_trip(tmp_path):
    values = noise.noise_sequence(*flat(), STEP, 100)
    path = tmp_path / "noise.spice"
    noise.write_source(path, "noise", "inject", values, STEP)
    assert path.read_text().splitlines()[1].startswith("vnoise inject 0 pwl(0 0 2.5e-10 ")
    times, amperes = noise.read_source(path)
    assert times[0] == 0 and amperes[0] == 0
    assert times[1:] == pytest.approx(0.25e-9 + 1e-9 * np.arange(100), abs=1e-15)
    assert amperes[1:] == pytest.approx(values, rel=1e-5, abs=1e-18)


def test_missing_source_fails(tmp_path):
    with pytest.raises(ModelError, match="no noise source"):
        noise.read_source(tmp_path / "noise.spice")


@pytest.mark.parametrize("text", [
    "vnoise inject 0 pwl(0 0 1n 2e-7)\n",
    "vnoise inject 0 pwl(0 0 1e-9)\n",
    "vnoise inject 0 pwl(0 0 1e-9 2e-7 5e-10 1e-7)\n",
    "vnoise inject 0 pwl(0 0 1e-9 2e-7)\nvother a 0 pwl(0 0 1e-9 1)\n",
    "inoise inject 0 pwl(0 0 1e-9 2e-7)\n",
    "",
])
def test_garbled_source_fails(tmp_path, text):
    path = tmp_path / "noise.spice"
    path.write_text("* noise\n" + text)
    with pytest.raises(ModelError):
        noise.read_source(path)


def test_pwl_rms_of_a_triangle_and_record_rms_of_a_sine():
    assert noise.pwl_rms(np.array([0.0, 1.0, 2.0]), np.array([0.0, 3.0, 0.0])) == pytest.approx(
        np.sqrt(3.0))
    time = np.linspace(0, 1e-6, 100001)
    sine = 2e-6 * np.sin(2 * np.pi * 10e6 * time)
    assert noise.record_rms(time, sine, 0, 1e-6) == pytest.approx(2e-6 / np.sqrt(2), rel=1e-4)
    with pytest.raises(ModelError):
        noise.record_rms(time, sine, 2e-6, 3e-6)
