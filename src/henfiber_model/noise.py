"""A seeded noise current with the receiver's input-referred density, as a PWL source that the
transistors and the model both read."""

import re
from pathlib import Path

import numpy as np

from .params import ModelError

SEED = 1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SOURCE = re.compile(rf"^v(\w+)\s+(\w+)\s+0\s+pwl\((.*)\)\s*$", re.IGNORECASE)


def noise_sequence(frequency, density, step, count, seed=SEED, exact=False):
    """count samples, step seconds apart, whose linear interpolation is Gaussian noise with the
    one-sided density density(frequency) in A/sqrt(Hz) up to the Nyquist frequency, without DC.

    With exact, every bin takes its expected amplitude and only its phase is random, so the
    sequence's rms and its rms through any filter carry no sampling spread."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise ModelError("the noise density needs at least two frequencies, one value each")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise density's frequencies do not increase")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the noise density has negative or non-finite points")
    if step <= 0 or count < 16:
        raise ModelError(f"{count} noise samples {step} s apart are not a sequence")

    # white, unit variance per sample, is 2 step per Hz one-sided
    generator = np.random.default_rng(seed)
    if exact:
        white = np.sqrt(count) * np.exp(2j * np.pi * generator.random(count // 2 + 1))
        if count % 2 == 0:
            white[-1] = np.sqrt(count)
    else:
        white = np.fft.rfft(generator.standard_normal(count))
    bins = np.fft.rfftfreq(count, step)
    gain = np.sqrt(np.interp(bins, frequency, density ** 2) / (2 * step))
    gain[0] = 0.0

    # The PWL source interpolates linearly between samples, which filters them by sinc^2, so
    # lift each bin by as much to keep the density up to the Nyquist frequency.
    gain /= np.sinc(bins * step) ** 2
    return np.fft.irfft(white * gain, count)


def sequence_band(step, count):
    """The frequencies that a sequence of count samples step seconds apart carries: its first
    bin above DC to the Nyquist frequency."""
    return 1 / (count * step), 1 / (2 * step)


def source_times(count, step):
    """A first point at zero, then one sample a step from a quarter step on. The quarter step
    keeps the source's breakpoints off the pattern's, which sit on whole nanoseconds."""
    return np.concatenate([[0.0], step / 4 + step * np.arange(count)])


def write_source(path, name, node, values, step):
    """A PWL voltage source whose volts are the noise current in amperes, from zero at t = 0."""
    times = source_times(len(values), step)
    volts = np.concatenate([[0.0], values])
    pairs = [f"{t:.9g} {v:.6g}" for t, v in zip(times, volts)]
    lines = [" ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    Path(path).write_text(
        f"* noise current in amperes as volts, seed {SEED}, a sample every {step:g} s\n"
        f"v{name} {node} 0 pwl(" + "\n+ ".join(lines) + ")\n")


def read_source(path):
    """The (time, amperes) points of a source that write_source wrote."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no noise source {path}")
    body = "".join(line[1:] if line.startswith("+") else "\n" + line
                   for line in path.read_text().splitlines() if not line.startswith("*"))
    match = SOURCE.match(body.strip())
    if not match:
        raise ModelError(f"{path}: not one PWL voltage source")
    fields = match.group(3).split()
    if len(fields) < 4 or len(fields) % 2 or not all(re.fullmatch(NUMBER, f) for f in fields):
        raise ModelError(f"{path}: the PWL points are not pairs of numbers")
    points = np.array(fields, dtype=float).reshape(-1, 2)
    if np.any(np.diff(points[:, 0]) <= 0):
        raise ModelError(f"{path}: the PWL times do not increase")
    return points[:, 0], points[:, 1]


def pwl_rms(times, values):
    """rms of the piecewise-linear waveform through the points, from the first to the last."""
    a, b = values[:-1], values[1:]
    energy = np.sum((a * a + a * b + b * b) / 3 * np.diff(times))
    return float(np.sqrt(energy / (times[-1] - times[0])))


def record_rms(time, values, start, end):
    """rms of a simulated record from start to end, by the trapezoid rule."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"the record holds no span from {start:g} to {end:g} s")
    t = time[inside]
    return float(np.sqrt(np.trapezoid(values[inside] ** 2, t) / (t[-1] - t[0])))
