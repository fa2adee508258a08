"""The link's equations, one effect a function.

The channel is linear from the photocurrent to the limiter's differential output: the photodiode's
pole, the front end's transimpedance (a complex pole pair and two real poles) and the offset loop's
first-order high-pass. The output buffer slices that voltage at its threshold and adds one delay to
rising and another to falling edges. Noise and the residual offset are referred to the same node.
"""

import numpy as np
from scipy.special import erfc

from henfiber_meas.ber import circular_mean_phase
from henfiber_meas.waveform import crossings

from .params import ModelError

CHARGE = 1.602176634e-19
EXTINCTION = 10.0           # 10 dB, ratio of the one level to the zero level


# frequency response

def photodiode_pole(frequency, pd_pole_hz):
    return 1 / (1 + 1j * frequency / pd_pole_hz)


def loop_highpass(frequency, f_low_hz):
    """The offset loop nulls the average: a first-order high-pass at f_L."""
    s = 1j * frequency / f_low_hz
    return s / (1 + s)


def front_end_lowpass(frequency, f_natural_hz, q, f_pole_hz):
    pair = 1 + 1j * frequency / (f_natural_hz * q) - (frequency / f_natural_hz) ** 2
    real = (1 + 1j * frequency / f_pole_hz) ** 2
    return 1 / (pair * real)


def front_end(frequency, p):
    """Transimpedance from the photodiode's terminal to the limiter output, in Ohm."""
    return (p["z_mid_ohm"] * loop_highpass(frequency, p["f_low_hz"])
            * front_end_lowpass(frequency, p["f_natural_hz"], p["q"], p["f_pole_hz"]))


def channel(frequency, p):
    """Light's photocurrent to the limiter output, in Ohm."""
    return photodiode_pole(frequency, p["pd_pole_hz"]) * front_end(frequency, p)


def band_limit(frequency, p):
    """The channel's low-pass alone, unity at DC: the photodiode and the front end's poles."""
    return (photodiode_pole(frequency, p["pd_pole_hz"])
            * front_end_lowpass(frequency, p["f_natural_hz"], p["q"], p["f_pole_hz"]))


# waveforms

def pattern_current(bits, ui, samples_per_ui, low, high, edge):
    """Photocurrent of a repeating pattern, with linear edges of `edge` at each bit boundary."""
    dt = ui / samples_per_ui
    time = np.arange(len(bits) * samples_per_ui) * dt
    position = time / ui
    index = np.floor(position).astype(int)
    level = np.where(np.asarray(bits)[index] > 0, high, low)
    previous = np.where(np.asarray(bits)[index - 1] > 0, high, low)
    into = (position - index) * ui
    ramp = np.clip(into / edge, 0, 1)
    return time, previous + (level - previous) * ramp


def gains(frequency, transfer):
    """transfer(frequency) on an FFT's bins, its DC value taken just above zero."""
    gain = np.zeros(len(frequency), dtype=complex)
    gain[1:] = transfer(frequency[1:])
    gain[0] = transfer(np.array([1e-30]))[0].real
    return gain


def periodic_response(signal, dt, transfer):
    """Steady-state response of a repeating signal through transfer(frequency)."""
    frequency = np.fft.rfftfreq(len(signal), dt)
    return np.fft.irfft(np.fft.rfft(signal) * gains(frequency, transfer), len(signal))


def causal_response(signal, dt, transfer, settle):
    """Response of a signal that is zero before its first sample, from rest.

    The record is padded with `settle` seconds of zeros so that the response's tail does not wrap
    round onto its start."""
    total = 1 << int(np.ceil(np.log2(len(signal) + settle / dt)))
    frequency = np.fft.rfftfreq(total, dt)
    return np.fft.irfft(np.fft.rfft(signal, total) * gains(frequency, transfer), total)[:len(signal)]


def limiter_waveform(bits, ui, p, low, high, edge, samples_per_ui=128):
    """Limiter output for the repeating pattern, in volts about its settled value."""
    time, current = pattern_current(bits, ui, samples_per_ui, low, high, edge)
    dt = time[1] - time[0]
    return time, periodic_response(current, dt, lambda f: channel(f, p))


# intersymbol interference and baseline wander

def pulse_response(transfer, ui, dt, span_ui=64):
    """Response to one bit of unit current, starting at t = 0, on a record of span_ui."""
    count = int(round(span_ui * ui / dt))
    time = np.arange(count) * dt
    pulse = (time < ui).astype(float)
    return time, periodic_response(pulse, dt, transfer)


def isi_ratio(time, response, ui):
    """Sum of the other cursors' magnitudes over the main cursor, sampled one ui apart.

    Take it through the band limit alone: behind a high-pass the cursors sum to zero, so the
    baseline's long tail would read as a ratio of 1."""
    main = int(np.argmax(response))
    step = int(round(ui / (time[1] - time[0])))
    cursors = response[main % step::step]
    others = np.sum(np.abs(cursors)) - abs(response[main])
    return float(others / abs(response[main]))


def highpass_droop(run_bits, ui, f_low_hz):
    """Share of a step lost by a first-order high-pass over a run of equal bits."""
    return 1 - np.exp(-2 * np.pi * f_low_hz * run_bits * ui)


# output buffer and the horizontal eye

def buffer_output(time, waveform, threshold, delay_rise_s, delay_fall_s):
    """dout's edges and their directions: the limiter's crossings of the threshold, each delayed
    by its edge. A pulse shorter than the two delays' difference is swallowed, as in the buffer."""
    times, directions = crossings(time, waveform, threshold)
    delayed = times + np.where(directions > 0, delay_rise_s, delay_fall_s)
    kept = []
    for when, direction in zip(delayed, directions):
        if kept and when <= kept[-1][0]:
            kept.pop()
            continue
        kept.append((when, direction))
    if not kept:
        return np.array([]), np.array([], dtype=int)
    edges, senses = zip(*kept)
    return np.array(edges), np.array(senses, dtype=int)


def buffer_edges(time, waveform, threshold, delay_rise_s, delay_fall_s):
    return buffer_output(time, waveform, threshold, delay_rise_s, delay_fall_s)[0]


def logic_waveform(edges, directions, start_high, end, vdd, rise=1e-12):
    """A CMOS output that switches at each edge, as (time, volts) that cross vdd/2 exactly there."""
    times = [0.0]
    volts = [vdd if start_high else 0.0]
    for when, direction in zip(edges, directions):
        before = 0.0 if direction > 0 else vdd
        times += [when - rise / 2, when + rise / 2]
        volts += [before, vdd - before]
    times.append(max(end, times[-1] + rise))
    volts.append(volts[-1])
    return np.array(times), np.array(volts)


def horizontal_eye(edge_times, ui):
    """1 UI less the spread of the crossing phases, as the transistor benches measure it."""
    if len(edge_times) < 2:
        raise ModelError("fewer than two crossings: the pattern does not toggle the output")
    centre = np.mod(circular_mean_phase(edge_times, ui) + ui / 2, ui)
    phases = np.mod(edge_times - centre, ui) - ui / 2
    return max(0.0, 1.0 - (phases.max() - phases.min()) / ui), centre


# noise, offset and error rate

def noise_bandwidth(frequency, p):
    """Equivalent noise bandwidth of the channel, normalised to its mid-band transimpedance."""
    gain = np.abs(channel(frequency, p) / p["z_mid_ohm"]) ** 2
    return float(np.trapezoid(gain, frequency))


def input_noise(p, average_a, bandwidth_hz):
    """Input-referred noise current: the front end's own, with the photocurrent's shot noise."""
    circuit = p["noise_out_v"] / p["z_mid_ohm"]
    shot = np.sqrt(2 * CHARGE * average_a * bandwidth_hz)
    return float(np.hypot(circuit, shot))


def input_offset(p):
    """Residual offset referred to the input: the buffer's threshold against the loop's null."""
    return p["offset_v"] / p["z_mid_ohm"]


def modulation(average_a, extinction=EXTINCTION):
    """Optical modulation amplitude, one level less zero level, for an average photocurrent."""
    return 2 * average_a * (extinction - 1) / (extinction + 1)


def q_function(x):
    return 0.5 * erfc(np.asarray(x) / np.sqrt(2))


def error_rate(samples_a, bits, offset_a, sigma_a):
    """Mean error probability of bits sampled at samples_a (input-referred, about the null)."""
    sign = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    return float(np.mean(q_function(sign * (np.asarray(samples_a) - offset_a) / sigma_a)))
