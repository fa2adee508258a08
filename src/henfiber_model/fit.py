"""Parameters of the link model from the model bench's own runs."""

import numpy as np
from scipy.optimize import least_squares

from henfiber_meas.data import MeasurementError, read_table
from henfiber_meas.waveform import crossings

from .link import front_end_lowpass, loop_highpass, photodiode_pole
from .params import ModelError


def complex_column(table, name):
    return table.column(f"{name}_re") + 1j * table.column(f"{name}_im")


def fit_photodiode_pole(frequency, ratio):
    """Single pole through the ratio of the response from light to that from the terminal."""
    band = (frequency >= 1e6) & (frequency <= 1e9)
    if np.count_nonzero(band) < 4:
        raise ModelError("the photodiode's response has too few points from 1 MHz to 1 GHz")

    def misfit(log_pole):
        error = photodiode_pole(frequency[band], 10 ** log_pole[0]) - ratio[band]
        return np.concatenate([error.real, error.imag])

    solution = least_squares(misfit, [8.0])
    return float(10 ** solution.x[0])


def fit_front_end(frequency, z):
    """z_mid, f_L, the complex pair and the real poles, fitted to the complex transimpedance."""
    magnitude = np.abs(z)
    peak = magnitude.max()
    if not np.isfinite(peak) or peak <= 0:
        raise ModelError("the front end's transimpedance is zero or not finite")
    passband = np.flatnonzero(magnitude > peak / np.sqrt(2))
    if len(passband) < 4 or passband[0] == 0 or passband[-1] == len(frequency) - 1:
        raise ModelError("the front end's passband is not inside the swept frequencies")
    f_low = frequency[passband[0]]
    f_high = frequency[passband[-1]]
    start = np.log10([peak, f_low, f_high, 1.0, 2 * f_high])

    band = (frequency > f_low / 20) & (frequency < 5 * f_high)
    weight = 1 / (magnitude[band] + 0.05 * peak)

    def model(log_values, f):
        z_mid, f_low_hz, f_natural, q, f_pole = 10 ** log_values
        return (z_mid * loop_highpass(f, f_low_hz)
                * front_end_lowpass(f, f_natural, q, f_pole))

    def misfit(log_values):
        error = (model(log_values, frequency[band]) - z[band]) * weight
        return np.concatenate([error.real, error.imag])

    solution = least_squares(misfit, start)
    z_mid, f_low_hz, f_natural, q, f_pole = (float(v) for v in 10 ** solution.x)

    # largest error inside the passband, relative to the mid-band value
    inside = (frequency >= f_low) & (frequency <= f_high)
    worst = np.max(np.abs(model(solution.x, frequency[inside]) - z[inside])) / z_mid
    return {
        "z_mid_ohm": z_mid,
        "f_low_hz": f_low_hz,
        "f_natural_hz": f_natural,
        "q": q,
        "f_pole_hz": f_pole,
    }, float(worst)


def output_noise(frequency, density, band=None):
    """rms of a noise density in V/sqrt(Hz) over the swept band, or over band = (low, high)
    inside it, the squared density interpolated linearly at the two ends."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if np.any(~np.isfinite(power)) or np.any(np.asarray(density) < 0):
        raise ModelError("the noise density has negative or non-finite points")
    if band is not None:
        low, high = band
        if not frequency[0] <= low < high <= frequency[-1]:
            raise ModelError(f"the band from {low:g} to {high:g} Hz is not inside the swept "
                             f"{frequency[0]:g} to {frequency[-1]:g} Hz")
        inside = (frequency > low) & (frequency < high)
        power = np.concatenate([[np.interp(low, frequency, power)], power[inside],
                                [np.interp(high, frequency, power)]])
        frequency = np.concatenate([[low], frequency[inside], [high]])
    return float(np.sqrt(np.trapezoid(power, frequency)))


def buffer_threshold(sweep, output, vdd):
    """Differential input at which the buffer's output passes vdd/2, from a rising sweep."""
    times, _ = crossings(sweep, output, vdd / 2)
    if len(times) != 1:
        raise ModelError(f"the buffer's output crosses {vdd / 2:.3g} V {len(times)} times "
                         "over the threshold sweep, once expected")
    return float(times[0])


def buffer_delays(time, drive, dout, threshold, vdd, skip):
    """Mean delay from the input's crossing of the threshold to dout's crossing of vdd/2,
    for rising and for falling dout. Crossings before skip seconds are left out."""
    into, into_direction = crossings(time, drive, threshold)
    out, out_direction = crossings(time, dout, vdd / 2)
    delays = {1: [], -1: []}
    for when, direction in zip(out, out_direction):
        if when < skip:
            continue
        before = into[(into < when) & (into_direction == direction)]
        if len(before) == 0:
            raise ModelError(f"dout crosses at {when:.4g} s with no input crossing before it")
        delays[direction].append(when - before[-1])
    if not delays[1] or not delays[-1]:
        raise ModelError("the buffer's output did not both rise and fall after the start")
    return float(np.mean(delays[1])), float(np.mean(delays[-1]))


def read(path, min_rows=2):
    try:
        return read_table(path, min_rows)
    except MeasurementError as error:
        raise ModelError(str(error)) from None
