"""The model bench: block runs at the corner, the fitted parameters, the model's figures, and
three short transistor records of its own to hold them against, all in $SIGNOFF_DIR."""

import argparse
import os
import shlex
import tomllib
from pathlib import Path

import numpy as np

from henfiber_meas.cli import load_ber
from henfiber_meas.cli import parser as meas_parser
from henfiber_meas.data import MeasurementError
from henfiber_meas.prbs import PERIOD, prbs7

from . import fit, link, noise
from .decks import run_deck
from .params import ModelError, read_params, write_params
from .predict import (AVERAGE, EDGE, UI, ber_curve, eye_at_dout, levels, predict,
                      record_eye)

CONFIGURATION = "signoff/henfiber_rx.toml"
DRIVE_BITS = 33             # the buffer's drive, 330 ns of the pattern
DRIVE_STEP = UI / 16

# records that start settled: one period of the pattern after 30 bits
SETTLED_FIRST = 30
SETTLED_LAST = 156
NOISY_RECORD = 1.6e-6       # benches/model/noisy.spice's length

# The 100 Mb/s record stands in for the ber bench's window, so it leaves out the loop's first
# 200 bits from its operating point: bits 30 to 156 lost 0.003 to 0.011 UI of eye against the
# window, and bits 60 to 186 still 0.005 at ss_cold.
EYE_FIRST = 200
EYE_LAST = 326
EYE_RECORD = 3.3e-6         # benches/model/eye.spice's length
NOISY_AVERAGE = 3e-6
NOISE_STEP = 1e-9
NOISE_TOLERANCE = 0.02


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ModelError("SIGNOFF_VDD is not set: the model bench runs under signoff")
    return float(value)


def front_end_parameters(run_dir):
    z_table = fit.read(run_dir / "front_z.dat")
    frequency = z_table.frequency()
    z = fit.complex_column(z_table, "z")
    h_table = fit.read(run_dir / "front_h.dat")
    if not np.array_equal(h_table.frequency(), frequency):
        raise ModelError("the two AC runs of the front end have different frequencies")
    h = fit.complex_column(h_table, "h")

    values, misfit = fit.fit_front_end(frequency, z)
    values["pd_pole_hz"] = fit.fit_photodiode_pole(frequency, h / z)

    noise = fit.read(run_dir / "front_noise.dat")
    values["noise_out_v"] = fit.output_noise(noise.frequency(), noise.column("onoise_spectrum"))
    return values, misfit


def write_drive(run_dir, p, settled_v, common_v):
    """The limiter's outputs for the pattern's first bits as the model predicts them."""
    bits = prbs7(PERIOD)
    low, high = levels(AVERAGE)
    time, waveform = link.limiter_waveform(bits, UI, p, low, high, EDGE)
    step = int(round(DRIVE_STEP / (time[1] - time[0])))
    count = DRIVE_BITS * int(round(UI / DRIVE_STEP)) + 1
    time = time[::step][:count]
    differential = settled_v + waveform[::step][:count]

    def source(name, node, sign):
        pairs = " ".join(f"{t:.6g} {common_v + sign * v / 2:.6g}" for t, v in zip(time, differential))
        return f"{name} {node} 0 pwl({pairs})"

    (run_dir / "drive.spice").write_text(
        "* written by the model bench: the limiter's outputs as the model predicts them\n"
        f".param common={common_v:.6g}\n"
        + source("vinp", "inp", 1) + "\n" + source("vinn", "inn", -1) + "\n")


def buffer_parameters(run_dir, vdd):
    sweep = fit.read(run_dir / "threshold.dat")
    threshold = fit.buffer_threshold(sweep.column("threshold"), sweep.column("v(dtrip)"), vdd)
    table = fit.read(run_dir / "buffer.dat")
    rise, fall = fit.buffer_delays(table.time(), table.column("drive"), table.column("v(dout)"),
                                   threshold, vdd, skip=2 * UI)
    return threshold, rise, fall


def post_arguments(root, bench):
    """The ber post of a bench of the sign-off configuration, parsed as henfiber_meas parses it."""
    config = tomllib.loads((root / CONFIGURATION).read_text())
    posts = [entry.get("post", "") for entry in config.get("bench", []) if entry.get("name") == bench]
    if len(posts) != 1:
        raise ModelError(f"{CONFIGURATION} has {len(posts)} benches named {bench}, one expected")
    words = shlex.split(posts[0])
    if words[:4] != ["python3", "-m", "henfiber_meas", "ber"]:
        raise ModelError(f"the {bench} bench's post is not a henfiber_meas ber command")
    return meas_parser().parse_args(words[3:])


def transistor_eye(run_dir, root, vdd, arguments, data, first=None, last=None):
    """measure_ber on a record of the model bench, with a ber post's arguments."""
    arguments = argparse.Namespace(**vars(arguments))
    arguments.data = str(Path(run_dir) / data)
    arguments.bits = str(root / arguments.bits)
    arguments.vdd = vdd
    if first is not None:
        arguments.first, arguments.last = first, last
    try:
        return load_ber(arguments)[2]
    except MeasurementError as error:
        raise ModelError(str(error)) from None


def write_noise(root, run_dir):
    """The noise sequence at the photodiode's terminal, sized from the front end's input-referred
    density, and its rms as the file gives it and as a short run of the source alone gives it."""
    table = fit.read(run_dir / "front_noise.dat")
    count = int(np.ceil(NOISY_RECORD / NOISE_STEP))
    values = noise.noise_sequence(table.frequency(), table.column("inoise_spectrum"),
                                  NOISE_STEP, count)
    noise.write_source(run_dir / "noise.spice", "noise", "inject", values, NOISE_STEP)
    times, amperes = noise.read_source(run_dir / "noise.spice")
    expected = noise.pwl_rms(times, amperes)

    run_deck("noise_check", root, run_dir)
    check = fit.read(run_dir / "noise_check.dat")
    measured = noise.record_rms(check.time(), check.column("injected"), times[0], times[-1])
    if abs(measured / expected - 1) > NOISE_TOLERANCE:
        raise ModelError(f"the injected noise is {measured * 1e6:.4g} uA rms in the short run, "
                         f"against {expected * 1e6:.4g} uA rms in noise.spice")
    return (times, amperes), expected, measured


def comparison(name, model, transistors):
    """The model's eye, the transistors' and the magnitude of their difference."""
    return [(f"{name}_model_ui", model.eye_ui),
            (f"{name}_transistor_ui", transistors.eye_ui),
            (f"{name}_error_ui", abs(model.eye_ui - transistors.eye_ui))]


def worst_error(figures):
    """The largest of the comparisons' eye errors."""
    errors = [value for name, value in figures if name.endswith("_error_ui")]
    if not errors:
        raise ModelError("no eye was compared")
    if not all(np.isfinite(errors)):
        raise ModelError("an eye error is not finite")
    return max(errors)


def run(root, run_dir):
    root = Path(root)
    run_dir = Path(run_dir)
    vdd = supply()

    operating = run_deck("front", root, run_dir)
    for name in ("la_diff_v", "la_common_v"):
        if name not in operating:
            raise ModelError(f"the front-end run printed no {name}")
    values, misfit = front_end_parameters(run_dir)

    first_cut = dict(values, offset_v=0.0, delay_rise_s=0.0, delay_fall_s=0.0, swing_v=0.0)
    write_drive(run_dir, first_cut, operating["la_diff_v"], operating["la_common_v"])
    run_deck("buffer", root, run_dir)
    threshold, rise, fall = buffer_parameters(run_dir, vdd)

    low, high = levels(AVERAGE)
    values.update(
        offset_v=threshold - operating["la_diff_v"],
        delay_rise_s=rise,
        delay_fall_s=fall,
        swing_v=values["z_mid_ohm"] * (high - low),
    )
    params_path = run_dir / "model.params"
    write_params(params_path, values,
                 f"fitted by the model bench at {os.environ.get('SIGNOFF_CORNER', 'its corner')}")
    p = read_params(params_path)
    model = predict(p)
    bits = prbs7(PERIOD)
    injected, sequence_rms, check_rms = write_noise(root, run_dir)

    # 100 Mb/s from a settled start, the model on the same record
    ber = post_arguments(root, "ber")
    record_100 = record_eye(p, bits, UI, AVERAGE, EYE_FIRST, EYE_LAST, vdd, end=EYE_RECORD)
    run_deck("eye", root, run_dir)
    transistors_100 = transistor_eye(run_dir, root, vdd, ber, "eye.dat", EYE_FIRST, EYE_LAST)

    # 150 Mb/s from a settled start, the model on the same record
    ber150 = post_arguments(root, "ber150")
    record_150 = record_eye(p, bits, ber150.ui, AVERAGE, SETTLED_FIRST, SETTLED_LAST, vdd)
    run_deck("eye150", root, run_dir)
    transistors_150 = transistor_eye(run_dir, root, vdd, ber150, "eye150.dat",
                                     SETTLED_FIRST, SETTLED_LAST)

    # 3 uA with the receiver's own noise at its input
    noisy = record_eye(p, bits, UI, NOISY_AVERAGE, SETTLED_FIRST, SETTLED_LAST, vdd,
                       noise=injected, end=NOISY_RECORD)
    run_deck("noisy", root, run_dir)
    record = fit.read(run_dir / "noisy.dat")
    record_rms = noise.record_rms(record.time(), record.column("injected"),
                                  injected[0][0], injected[0][-1])
    if abs(record_rms / sequence_rms - 1) > NOISE_TOLERANCE:
        raise ModelError(f"the receiver's record carries {record_rms * 1e6:.4g} uA rms of noise, "
                         f"against {sequence_rms * 1e6:.4g} uA rms in noise.spice")
    transistors_noisy = transistor_eye(run_dir, root, vdd, ber, "noisy.dat",
                                       SETTLED_FIRST, SETTLED_LAST)

    compared = (comparison("eye_100m", record_100, transistors_100)
                + comparison("eye_150m", record_150, transistors_150)
                + comparison("eye_noisy", noisy, transistors_noisy))
    return compared + [
        ("eye_error_ui", worst_error(compared)),
        ("transistor_errors", transistors_100.errors),
        ("transistor_errors_150m", transistors_150.errors),
        ("eye_100m_ui", model.eye_ui),
        ("eye_150m_ui", eye_at_dout(p, ber150.ui)),
        ("model_errors_noisy", noisy.errors),
        ("transistor_errors_noisy", transistors_noisy.errors),
        ("noise_sequence_ua", sequence_rms * 1e6),
        ("noise_injected_ua", check_rms * 1e6),
        ("noise_record_ua", record_rms * 1e6),
        ("log10_ber_3ua", np.log10(max(ber_curve(p, [NOISY_AVERAGE])[0], 1e-300))),
        ("sens_1e9_ua", model.sens_a * 1e6),
        ("sens_1e9_offset_limit_ua", model.sens_offset_limit_a * 1e6),
        ("log10_ber_10ua", np.log10(max(model.ber_at_average, 1e-300))),
        ("noise_in_ua", model.noise_a * 1e6),
        ("offset_in_ua", model.offset_a * 1e6),
        ("isi_ratio", model.isi),
        ("droop_7_bits", model.droop),
        ("noise_bandwidth_mhz", model.bandwidth_hz / 1e6),
        ("pd_pole_mhz", p["pd_pole_hz"] / 1e6),
        ("z_mid_kohm", p["z_mid_ohm"] / 1e3),
        ("f_low_khz", p["f_low_hz"] / 1e3),
        ("f_natural_mhz", p["f_natural_hz"] / 1e6),
        ("q", p["q"]),
        ("f_pole_mhz", p["f_pole_hz"] / 1e6),
        ("fit_error", misfit),
        ("noise_out_mv", p["noise_out_v"] * 1e3),
        ("offset_mv", p["offset_v"] * 1e3),
        ("delay_rise_ns", p["delay_rise_s"] * 1e9),
        ("delay_fall_ns", p["delay_fall_s"] * 1e9),
        ("swing_v", p["swing_v"]),
    ]
