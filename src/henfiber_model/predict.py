"""The model's figures: the horizontal eye at dout, and the error rate against photocurrent."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from henfiber_meas.ber import measure_ber
from henfiber_meas.data import MeasurementError
from henfiber_meas.prbs import PERIOD, prbs7

from . import link
from .params import ModelError

UI = 10e-9
EDGE = 0.5e-9               # the bench's optical edges
AVERAGE = 10e-6
TARGET = 1e-9
SEARCH = (0.05e-6, 200e-6)  # photocurrents searched for the target error rate
LONGEST_RUN = 7             # PRBS7's longest run of equal bits
OFFSET_LIMIT = 1e-6         # the offset row's limit, for the sensitivity of a die that meets it only just


@dataclass
class Prediction:
    eye_ui: float
    ber_at_average: float
    sens_a: float
    sens_offset_limit_a: float
    noise_a: float
    offset_a: float
    isi: float
    droop: float
    bandwidth_hz: float


def levels(average_a, extinction=link.EXTINCTION):
    low = 2 * average_a / (extinction + 1)
    return low, low * extinction


def sampled_bits(time, waveform, bits, ui, centre):
    """Limiter samples at the eye centre, each paired with its bit after the channel's latency."""
    samples_per_ui = int(round(ui / (time[1] - time[0])))
    offset = int(round(centre / (time[1] - time[0])))
    values = waveform[offset::samples_per_ui][:len(bits)]
    best = None
    for lag in range(len(bits)):
        sent = np.roll(bits, lag)
        wrong = np.count_nonzero((values > 0) != (sent > 0))
        if best is None or wrong < best[0]:
            best = (wrong, sent)
    return values, best[1]


def decision(p, ui=UI):
    """Input-referred limiter samples at the eye centre for 10 uA, their bits, and the channel's
    noise bandwidth. The eye centre is the limiter's own, since dout's delays do not move it."""
    bits = prbs7(PERIOD)
    low, high = levels(AVERAGE)
    time, waveform = link.limiter_waveform(bits, ui, p, low, high, EDGE)
    _, centre = link.horizontal_eye(link.buffer_edges(time, waveform, p["offset_v"], 0, 0), ui)
    values, sent = sampled_bits(time, waveform, bits, ui, centre)
    bandwidth = link.noise_bandwidth(np.logspace(3, 10, 20001), p)
    return values / p["z_mid_ohm"], sent, bandwidth


def error_rate_at(p, current_a, samples_a, sent, bandwidth, offset_a=None):
    """Samples scale with the modulation, linearly, from the 10 uA at which they were taken.
    offset_a replaces the model's own residual offset, for a die at the offset row's limit."""
    scale = link.modulation(current_a) / link.modulation(AVERAGE)
    sigma = link.input_noise(p, current_a, bandwidth)
    offset = link.input_offset(p) if offset_a is None else offset_a
    return link.error_rate(samples_a * scale, sent, offset, sigma)


def eye_at_dout(p, ui=UI):
    """The buffer slices at the residual offset and delays each edge."""
    bits = prbs7(PERIOD)
    low, high = levels(AVERAGE)
    time, waveform = link.limiter_waveform(bits, ui, p, low, high, EDGE)
    edges = link.buffer_edges(time, waveform, p["offset_v"], p["delay_rise_s"], p["delay_fall_s"])
    return link.horizontal_eye(edges, ui)[0]


def sensitivity(p, samples_a, sent, bandwidth, target=TARGET, offset_a=None):
    """Average photocurrent at which the error rate falls to target."""
    def distance(log_current):
        rate = error_rate_at(p, 10 ** log_current, samples_a, sent, bandwidth, offset_a)
        return np.log10(max(rate, 1e-300)) - np.log10(target)

    low_end, high_end = np.log10(SEARCH)
    if distance(high_end) > 0:
        raise ModelError(f"the error rate stays above {target:g} up to {SEARCH[1] * 1e6:g} uA")
    if distance(low_end) < 0:
        raise ModelError(f"the error rate is below {target:g} already at {SEARCH[0] * 1e6:g} uA")
    return 10 ** brentq(distance, low_end, high_end, xtol=1e-6)


def predict(p, ui=UI):
    samples_a, sent, bandwidth = decision(p, ui)
    pulse_time, pulse = link.pulse_response(lambda f: link.band_limit(f, p), ui, ui / 128)
    return Prediction(
        eye_ui=eye_at_dout(p, ui),
        ber_at_average=error_rate_at(p, AVERAGE, samples_a, sent, bandwidth),
        sens_a=sensitivity(p, samples_a, sent, bandwidth),
        sens_offset_limit_a=sensitivity(p, samples_a, sent, bandwidth, offset_a=OFFSET_LIMIT),
        noise_a=link.input_noise(p, AVERAGE, bandwidth),
        offset_a=link.input_offset(p),
        isi=link.isi_ratio(pulse_time, pulse, ui),
        droop=float(link.highpass_droop(LONGEST_RUN, ui, p["f_low_hz"])),
        bandwidth_hz=bandwidth,
    )


def ber_curve(p, currents_a, ui=UI):
    """Error rate at each average photocurrent, for the datasheet's plot."""
    samples_a, sent, bandwidth = decision(p, ui)
    return np.array([error_rate_at(p, current, samples_a, sent, bandwidth)
                     for current in currents_a])


def record_waveform(p, bits, ui, average_a, end, noise=None, samples_per_ui=128):
    """Limiter output about its settled value for a record that starts settled at average_a, as
    the transistor records do, with a noise current (times, amperes) at the photodiode's
    terminal. The pattern goes through the whole channel and the noise through the front end."""
    low, high = levels(average_a)
    count = int(np.ceil(end / ui))
    sent = np.resize(np.asarray(bits), count)
    time, current = link.pattern_current(sent, ui, samples_per_ui, low, high, EDGE)
    dt = time[1] - time[0]
    settle = min(20 / (2 * np.pi * p["f_low_hz"]), 50 * end)
    waveform = link.causal_response(current - average_a, dt, lambda f: link.channel(f, p), settle)
    if noise is not None:
        injected = np.interp(time, *noise)
        waveform = waveform + link.causal_response(injected, dt,
                                                   lambda f: link.front_end(f, p), settle)
    return time, waveform


def record_eye(p, bits, ui, average_a, first, last, vdd, noise=None, end=None):
    """The model's dout for such a record, measured as the transistors' dout is: bits first to
    last, the errors, and the eye, which is zero where there are errors."""
    end = (last + 12) * ui if end is None else end
    time, waveform = record_waveform(p, bits, ui, average_a, end, noise)
    edges, directions = link.buffer_output(time, waveform, p["offset_v"], p["delay_rise_s"],
                                           p["delay_fall_s"])
    out_time, dout = link.logic_waveform(edges, directions, waveform[0] > p["offset_v"],
                                         time[-1], vdd)
    try:
        return measure_ber(out_time, dout, np.ones_like(dout), np.resize(bits, int(np.ceil(end / ui))),
                           ui, first, last, vdd)
    except MeasurementError as error:
        raise ModelError(str(error)) from None
