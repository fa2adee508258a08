"""The model_noise bench: the transistors' input-referred noise at LA2 against the model's sigma
over the same band, in $SIGNOFF_DIR."""

from pathlib import Path

import numpy as np

from . import fit, link, noise
from .bench import NOISE_TOLERANCE, front_end_parameters
from .decks import run_deck
from .params import ModelError

RECORD = 0.6e-6             # benches/model/noise_record.spice's length
STEP = 1e-9
START = 50e-9               # the front end's response to the noise's onset is left out
QUIET = 0.01                # the twin's sensed current, at most, as a share of the noise


def la2_gain(run_dir, frequency):
    """Mid-band transimpedance from the photodiode's terminal to LA2's output, fitted as the
    limiter's is."""
    table = fit.read(Path(run_dir) / "front_la2.dat")
    if not np.array_equal(table.frequency(), frequency):
        raise ModelError("the AC runs to LA2 and to the limiter have different frequencies")
    values, misfit = fit.fit_front_end(frequency, fit.complex_column(table, "la2"))
    return values["z_mid_ohm"], misfit


def difference_rms(time, values, twin_time, twin_values, start, end):
    """rms from start to end of a record less its twin, the twin interpolated onto the record's
    time points."""
    if twin_time[0] > start or twin_time[-1] < end:
        raise ModelError(f"the twin does not cover {start:g} to {end:g} s")
    difference = values - np.interp(time, twin_time, twin_values)
    return noise.record_rms(time, difference, start, end)


def model_sigma(p, frequency, density, band):
    """The input-referred noise that the model's error rate takes, with the limiter's output
    noise density (V/sqrt(Hz)) integrated over band. The photocurrent's shot noise is left out,
    because the transistor records carry none."""
    banded = dict(p, noise_out_v=fit.output_noise(frequency, density, band))
    return link.input_noise(banded, 0.0, 1.0)


def noise_ratio(transistors_a, model_a):
    """The transistors' input-referred noise over the model's."""
    if not (np.isfinite(transistors_a) and np.isfinite(model_a)) or transistors_a <= 0 or model_a <= 0:
        raise ModelError(f"noise of {transistors_a:g} A against {model_a:g} A is not a ratio")
    return float(transistors_a / model_a)


def run(root, run_dir):
    root = Path(root)
    run_dir = Path(run_dir)

    run_deck("front", root, run_dir)
    values, misfit = front_end_parameters(run_dir)
    z_la2, la2_misfit = la2_gain(run_dir, fit.read(run_dir / "front_z.dat").frequency())
    density = fit.read(run_dir / "front_noise.dat")
    frequency = density.frequency()

    # the injected noise, every bin at its expected amplitude
    count = int(round(RECORD / STEP))
    sequence = noise.noise_sequence(frequency, density.column("inoise_spectrum"), STEP, count,
                                    exact=True)
    noise.write_source(run_dir / "noise.spice", "noise", "inject", sequence, STEP)
    times, amperes = noise.read_source(run_dir / "noise.spice")
    sequence_rms = noise.pwl_rms(times, amperes)

    # the noisy record and its noiseless twin
    run_deck("noise_record", root, run_dir)
    record = fit.read(run_dir / "noise_record.dat")
    twin = fit.read(run_dir / "noise_twin.dat")
    record_rms = noise.record_rms(record.time(), record.column("injected"), times[0], times[-1])
    if abs(record_rms / sequence_rms - 1) > NOISE_TOLERANCE:
        raise ModelError(f"the noisy record carries {record_rms * 1e6:.4g} uA rms of noise, "
                         f"against {sequence_rms * 1e6:.4g} uA rms in noise.spice")
    twin_rms = noise.record_rms(twin.time(), twin.column("injected"), times[0], times[-1])
    if twin_rms > QUIET * sequence_rms:
        raise ModelError(f"the noiseless twin carries {twin_rms * 1e6:.4g} uA rms of noise")
    la2_rms = difference_rms(record.time(), record.column("la2"), twin.time(), twin.column("la2"),
                             START, times[-1])

    band = noise.sequence_band(STEP, count)
    transistors = la2_rms / z_la2
    model = model_sigma(values, frequency, density.column("onoise_spectrum"), band)
    return [
        ("noise_ratio", noise_ratio(transistors, model)),
        ("noise_transistor_ua", transistors * 1e6),
        ("noise_model_ua", model * 1e6),
        ("noise_model_wide_ua", link.input_noise(values, 0.0, 1.0) * 1e6),
        ("la2_noise_mv", la2_rms * 1e3),
        ("la2_z_mid_kohm", z_la2 / 1e3),
        ("la2_fit_error", la2_misfit),
        ("z_mid_kohm", values["z_mid_ohm"] / 1e3),
        ("fit_error", misfit),
        ("band_low_mhz", band[0] / 1e6),
        ("band_high_mhz", band[1] / 1e6),
        ("noise_sequence_ua", sequence_rms * 1e6),
        ("noise_record_ua", record_rms * 1e6),
        ("noise_twin_ua", twin_rms * 1e6),
    ]
