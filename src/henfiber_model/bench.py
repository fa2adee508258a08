"""The model bench: block runs at the corner, the fitted parameters, the model's figures, and the
transistors' eye on a shorter record, all in $SIGNOFF_DIR."""

import os
from pathlib import Path

import numpy as np

from henfiber_meas.ber import measure_ber
from henfiber_meas.data import MeasurementError, read_bits
from henfiber_meas.prbs import PERIOD, prbs7

from . import fit, link
from .decks import run_deck
from .params import ModelError, read_params, write_params
from .predict import AVERAGE, EDGE, UI, levels, predict

DRIVE_BITS = 33             # the buffer's drive, 330 ns of the pattern
DRIVE_STEP = UI / 16
EYE_FIRST = 30              # the transistors' eye: one period of the pattern, from a record
EYE_LAST = 156              # that starts settled at 10 uA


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


def transistor_eye(run_dir, root, vdd):
    table = fit.read(run_dir / "eye.dat")
    bits = read_bits(Path(root) / "tests" / "cases" / "prbs7.bits")
    try:
        result = measure_ber(table.time(), table.column("v(dout)"), table.column("idd"), bits,
                             UI, EYE_FIRST, EYE_LAST, vdd)
    except MeasurementError as error:
        raise ModelError(str(error)) from None
    return result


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

    run_deck("eye", root, run_dir)
    transistors = transistor_eye(run_dir, root, vdd)

    return [
        ("eye_ui", model.eye_ui),
        ("eye_transistor_ui", transistors.eye_ui),
        ("eye_error_ui", abs(model.eye_ui - transistors.eye_ui)),
        ("transistor_errors", transistors.errors),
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
