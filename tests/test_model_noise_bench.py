"""The model_noise bench: the band of the noise, the record less its twin, the gain to LA2, the
model's sigma, their ratio, and the bench on synthetic runs."""

import numpy as np
import pytest

from henfiber_model import fit, link, noise, noise_bench
from henfiber_model.params import ModelError

GOOD = {
    "pd_pole_hz": 113e6, "z_mid_ohm": 43e3, "f_low_hz": 200e3, "f_natural_hz": 270e6, "q": 1.0,
    "f_pole_hz": 400e6, "noise_out_v": 15e-3, "offset_v": 0.5e-3, "delay_rise_s": 1.2e-9,
    "delay_fall_s": 1.4e-9, "swing_v": 0.7,
}
LA2_OHM = 12e3
DENSITY_V = 1e-6            # the limiter's output noise, V/sqrt(Hz)
# as the tables print them, so that a table read back gives the same frequencies
FREQUENCY = np.array([float(f"{f:.15g}") for f in np.logspace(3, np.log10(2e9), 254)])
NOISE_FREQUENCY = np.logspace(3, np.log10(2e9), 301)     # .noise takes points of its own


def write_table(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n"
                    + "".join(" ".join(f"{v:.15g}" for v in row) + "\n" for row in rows))


def write_complex(path, name, values):
    write_table(path, {"frequency": FREQUENCY, f"{name}_re": values.real,
                       f"{name}_im": values.imag})


def test_exact_sequence_has_the_density_rms_whatever_the_seed():
    corner, step, count = 100e6, 1e-9, 1000
    frequency = np.logspace(3, 10, 701)
    density = np.where(frequency > corner, 0.0, 20e-12)
    low, _ = noise.sequence_band(step, count)
    times = noise.source_times(count, step)
    expected = 20e-12 * np.sqrt(corner - low)
    for seed in range(1, 6):
        values = noise.noise_sequence(frequency, density, step, count, seed=seed, exact=True)
        rms = noise.pwl_rms(times, np.concatenate([[0.0], values]))
        assert rms == pytest.approx(expected, rel=0.015)
    one = noise.noise_sequence(frequency, density, step, count, seed=1, exact=True)
    two = noise.noise_sequence(frequency, density, step, count, seed=2, exact=True)
    assert not np.allclose(one, two)
    assert np.std(one) == pytest.approx(np.std(two), rel=1e-9)


def test_sequence_band():
    low, high = noise.sequence_band(1e-9, 600)
    assert low == pytest.approx(1 / 600e-9)
    assert high == pytest.approx(500e6)


def test_output_noise_over_a_band():
    # power linear in frequency: the trapezoid and the interpolated ends are exact
    power = 1e-20 * FREQUENCY
    band = (1.234e6, 4.321e8)
    expected = np.sqrt(1e-20 * (band[1] ** 2 - band[0] ** 2) / 2)
    assert fit.output_noise(FREQUENCY, np.sqrt(power), band) == pytest.approx(expected, rel=1e-9)
    flat = np.full(len(FREQUENCY), DENSITY_V)
    assert fit.output_noise(FREQUENCY, flat, band) == pytest.approx(
        DENSITY_V * np.sqrt(band[1] - band[0]), rel=1e-9)


@pytest.mark.parametrize("band", [(1e2, 1e6), (1e6, 3e9), (5e8, 1e6)])
def test_output_noise_band_must_lie_inside_the_sweep(band):
    with pytest.raises(ModelError, match="not inside"):
        fit.output_noise(FREQUENCY, np.full(len(FREQUENCY), DENSITY_V), band)


def test_difference_rms_of_a_known_signal():
    amplitude, frequency = 2e-3, 50e6
    time = np.linspace(0, 600e-9, 24001)
    twin_time = np.linspace(0, 600e-9, 17001)

    def base(t):
        return 0.1 * np.sin(2 * np.pi * 3e6 * t)

    values = base(time) + amplitude * np.sin(2 * np.pi * frequency * time)
    rms = noise_bench.difference_rms(time, values, twin_time, base(twin_time), 100e-9, 500e-9)
    assert rms == pytest.approx(amplitude / np.sqrt(2), rel=1e-3)
    swapped = noise_bench.difference_rms(twin_time, base(twin_time), time, values, 100e-9, 500e-9)
    assert swapped == pytest.approx(amplitude / np.sqrt(2), rel=1e-3)


def test_difference_rms_needs_the_twin_over_the_window():
    time = np.linspace(0, 600e-9, 601)
    with pytest.raises(ModelError, match="does not cover"):
        noise_bench.difference_rms(time, time, time[:400], time[:400], 50e-9, 590e-9)


def test_la2_gain_is_the_fitted_mid_band_value(tmp_path):
    write_complex(tmp_path / "front_la2.dat", "la2",
                  link.front_end(FREQUENCY, dict(GOOD, z_mid_ohm=LA2_OHM)))
    gain, misfit = noise_bench.la2_gain(tmp_path, FREQUENCY)
    assert gain == pytest.approx(LA2_OHM, rel=0.01)
    assert misfit < 1e-3


def test_la2_gain_fails_on_missing_garbled_or_other_frequencies(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        noise_bench.la2_gain(tmp_path, FREQUENCY)
    write_complex(tmp_path / "front_la2.dat", "la2", link.front_end(FREQUENCY, GOOD))
    with pytest.raises(ModelError, match="different frequencies"):
        noise_bench.la2_gain(tmp_path, FREQUENCY[:-1])
    lines = (tmp_path / "front_la2.dat").read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[1], "open")
    (tmp_path / "front_la2.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="not a number"):
        noise_bench.la2_gain(tmp_path, FREQUENCY)


def test_model_sigma_is_the_band_noise_over_the_mid_band_gain():
    band = (1.667e6, 500e6)
    sigma = noise_bench.model_sigma(GOOD, FREQUENCY, np.full(len(FREQUENCY), DENSITY_V), band)
    assert sigma == pytest.approx(DENSITY_V * np.sqrt(band[1] - band[0]) / GOOD["z_mid_ohm"],
                                  rel=1e-9)


@pytest.mark.parametrize("transistors, model, ratio", [(1.1e-7, 1e-7, 1.1), (1e-7, 1.1e-7, 1 / 1.1)])
def test_noise_ratio_in_both_orders(transistors, model, ratio):
    assert noise_bench.noise_ratio(transistors, model) == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("transistors, model", [(0.0, 1e-7), (1e-7, 0.0), (np.nan, 1e-7),
                                                (1e-7, -1e-7)])
def test_noise_ratio_needs_two_positive_figures(transistors, model):
    with pytest.raises(ModelError, match="not a ratio"):
        noise_bench.noise_ratio(transistors, model)


def fake_decks(noise_scale=1.0, twin_noise=0.0):
    """run_deck for the bench's two decks: the front end as GOOD, LA2 a flat LA2_OHM, the limiter's
    output noise DENSITY_V. The record adds LA2_OHM times the injected current to the twin."""
    def run_deck(name, root, run_dir):
        z = link.front_end(FREQUENCY, GOOD)
        if name == "front":
            write_complex(run_dir / "front_z.dat", "z", z)
            write_complex(run_dir / "front_h.dat", "h",
                          link.photodiode_pole(FREQUENCY, GOOD["pd_pole_hz"]) * z)
            write_complex(run_dir / "front_la2.dat", "la2",
                          link.front_end(FREQUENCY, dict(GOOD, z_mid_ohm=LA2_OHM)))
            write_table(run_dir / "front_noise.dat",
                        {"frequency": NOISE_FREQUENCY,
                         "onoise_spectrum": np.full(len(NOISE_FREQUENCY), DENSITY_V),
                         "inoise_spectrum": DENSITY_V / np.abs(link.front_end(NOISE_FREQUENCY,
                                                                              GOOD))})
            return {}
        times, amperes = noise.read_source(run_dir / "noise.spice")
        time = np.linspace(0, noise_bench.RECORD, 12001)
        twin_time = np.linspace(0, noise_bench.RECORD, 9001)
        injected = noise_scale * np.interp(time, times, amperes)
        signal = 0.05 * np.sin(2 * np.pi * 5e6 * time)
        write_table(run_dir / "noise_record.dat",
                    {"time": time, "la2": signal + LA2_OHM * injected, "injected": injected})
        write_table(run_dir / "noise_twin.dat",
                    {"time": twin_time, "la2": 0.05 * np.sin(2 * np.pi * 5e6 * twin_time),
                     "injected": twin_noise * np.interp(twin_time, times, amperes)})
        return {}
    return run_deck


def test_bench_on_synthetic_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_bench, "run_deck", fake_decks())
    figures = dict(noise_bench.run(tmp_path, tmp_path))

    times, amperes = noise.read_source(tmp_path / "noise.spice")
    fine = np.linspace(noise_bench.START, times[-1], 200001)
    injected = np.sqrt(np.mean(np.interp(fine, times, amperes) ** 2))
    assert figures["noise_transistor_ua"] == pytest.approx(injected * 1e6, rel=0.01)
    assert figures["la2_z_mid_kohm"] == pytest.approx(LA2_OHM / 1e3, rel=0.01)

    low, high = noise.sequence_band(noise_bench.STEP, round(noise_bench.RECORD / noise_bench.STEP))
    model = DENSITY_V * np.sqrt(high - low) / GOOD["z_mid_ohm"]
    assert figures["noise_model_ua"] == pytest.approx(model * 1e6, rel=0.01)
    assert figures["noise_ratio"] == pytest.approx(
        figures["noise_transistor_ua"] / figures["noise_model_ua"], rel=1e-6)
    assert figures["noise_twin_ua"] == 0.0


@pytest.mark.parametrize("scale, twin, message", [(0.5, 0.0, "noisy record carries"),
                                                  (1.0, 0.1, "twin carries")])
def test_bench_fails_when_the_records_carry_the_wrong_noise(tmp_path, monkeypatch, scale, twin,
                                                            message):
    monkeypatch.setattr(noise_bench, "run_deck", fake_decks(scale, twin))
    with pytest.raises(ModelError, match=message):
        noise_bench.run(tmp_path, tmp_path)
