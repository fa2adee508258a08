"""Post commands for the receiver testbenches: figures on stdout as `name = number`."""

import argparse
import math
import os
import sys

import numpy as np

from .ac import highpass_corner, loop_margin, magnitude_at, normalise_phase, peaking
from .ber import flag_delay, measure_ber
from .data import MeasurementError, read_bits, read_table, resolve
from .offset import measure_offset
from .settle import parse_trigger, reference_level, settle_time, trigger_instant
from .thresholds import measure_thresholds
from .wake import measure_wake


def figure(name, value):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.6g}")


def note(text):
    print(text, file=sys.stderr)


def supply(args):
    if args.vdd is not None:
        return args.vdd
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise MeasurementError("no --vdd given and SIGNOFF_VDD is not set")


def load_ber(args):
    table = read_table(resolve(args.data))
    time = table.time()
    bits = read_bits(args.bits)
    result = measure_ber(
        time, table.column("v(dout)"), table.column(args.idd), bits,
        args.ui, args.first, args.last, supply(args), args.max_latency_ui, args.t0)
    return table, time, result


def print_ber(result, ui):
    note(f"lag {result.lag} UI, sampling phase {result.centre / ui:.3f} UI")
    if len(result.wrong):
        shown = " ".join(str(k) for k in result.wrong[:20])
        note(f"wrong bits: {shown}{' ...' if len(result.wrong) > 20 else ''}")
    figure("errors", result.errors)
    figure("eye_ui", result.eye_ui)
    figure("idd_ma", result.idd_ma)
    figure("latency_ns", result.latency_ns)
    figure("acquire_ns", result.acquire_ns)


def run_ber(args):
    _, _, result = load_ber(args)
    print_ber(result, args.ui)


def run_wake(args):
    table, time, ber = load_ber(args)
    result = measure_wake(
        time, table.column("v(xdut.sleep)"), table.column("v(dout)"), table.column("v(valid)"),
        table.column(args.idd), supply(args), ber, args.ui, args.sleep_from, args.sleep_to)
    print_ber(ber, args.ui)
    figure("sleep_ua", result.sleep_ua)
    figure("asleep_us", result.asleep_us)
    figure("wake_ns", result.wake_ns)
    figure("dout_edges_asleep", result.dout_edges_asleep)
    figure("valid_asleep_ns", result.valid_asleep_ns)
    figure("valid_low_bits", result.valid_low_bits)


def run_ld_times(args):
    table = read_table(resolve(args.data))
    time = table.time()
    ld = table.column(args.column)
    if not args.on < args.off:
        raise MeasurementError(f"the light goes off at {args.off:.6g} s, before it comes on")
    window = time <= args.off
    assert_s = flag_delay(time[window], ld[window], args.on, supply(args), rising=True)
    release_s = flag_delay(time, ld, args.off, supply(args), rising=False)
    figure("ld_assert_us", assert_s * 1e6)
    figure("ld_release_us", release_s * 1e6)


def run_eye_plot(args):
    from .eyeplot import eye_plot

    table, time, result = load_ber(args)
    out = resolve(args.out)
    eye_plot(time, table.column("v(dout)"), result, args.ui, supply(args), out)
    note(f"eye diagram written to {out}")


def run_offset(args):
    table = read_table(resolve(args.data))
    time = table.time()
    result = measure_offset(
        time, table.column("v(dout)"), supply(args), args.amp, args.period, args.t0)
    note(f"duty {result.duty:.5f} over {result.periods} periods from {result.start:.6g} s")
    figure("offset_ua", result.offset * 1e6)
    figure("within", int(abs(result.offset) <= args.limit))


def split_ramp(table, x_name, y_name):
    """Cut a transient that ramps the current up and then down at its highest point."""
    table.time()
    x = table.column(x_name)
    y = table.column(y_name)
    top = int(np.argmax(x))
    if top == 0 or top == len(x) - 1:
        raise MeasurementError(f"{table.source}: {x_name} does not rise and then fall")
    return x[:top + 1], y[:top + 1], x[top:], y[top:]


def run_thresholds(args):
    result = measure_thresholds(*split_ramp(read_table(resolve(args.ramp)), args.x, args.y),
                                supply(args))
    assert_ua = result.assert_current * 1e6
    hyst_ua = result.hysteresis * 1e6
    figure("assert_ua", assert_ua)
    figure("release_ua", result.release_current * 1e6)
    figure("hyst_ua", hyst_ua)
    if args.assert_window is not None:
        low, high = args.assert_window
        figure("assert_within", int(low <= assert_ua <= high))
    if args.min_hyst is not None:
        figure("hyst_within", int(hyst_ua >= args.min_hyst))


def run_settle(args):
    if len(args.trigger) not in (1, len(args.runs)):
        raise MeasurementError(
            f"{len(args.trigger)} triggers for {len(args.runs)} runs, give one or one per run")
    triggers = [parse_trigger(text) for text in args.trigger]
    if len(triggers) == 1:
        triggers *= len(args.runs)

    ref = read_table(resolve(args.ref))
    reference = reference_level(ref.time(), ref.column(args.signal))
    note(f"reference {args.signal} = {reference:.6g}")

    results = []
    for path, (name, fraction) in zip(args.runs, triggers):
        table = read_table(resolve(path))
        time = table.time()
        start = trigger_instant(time, table.column(name), fraction, f"{path}: {name}")
        result = settle_time(time, table.column(args.signal), reference, args.tol, start)
        if not result.settled:
            note(f"{path}: {args.signal} still outside {args.tol:g} of reference at the end")
        results.append(result)

    figure("bias_us", max(result.settle for result in results) * 1e6)
    figure("unsettled", int(not all(result.settled for result in results)))
    for number, result in enumerate(results, start=1):
        figure(f"settle_us_{number}", result.settle * 1e6)


def measure_loop(args, table=None, mag_name=None, phase_name=None):
    if table is None:
        table = read_table(resolve(args.data))
    mag_name = mag_name or args.gain_mag
    phase_name = phase_name or args.gain_phase
    freq = table.frequency()
    mag = table.column(mag_name)
    phase = table.column(phase_name)
    margin, crossover = loop_margin(freq, mag, phase, args.phase_top, args.wrap)
    if math.isnan(crossover):
        if mag[0] < 1:
            why = f"is {mag[0]:.3g} at {freq[0]:.6g} Hz, below 1 from the start"
        else:
            why = f"never falls through 1 up to {freq[-1]:.6g} Hz, where it is {mag[-1]:.3g}"
        note(f"{args.data}: {mag_name} {why}, so there is no working loop")
        return 0.0, 0.0
    note(f"{args.data}: {phase_name} is {normalise_phase(phase, args.phase_top)[0]:.1f} deg "
         f"at {freq[0]:.6g} Hz")
    return margin, crossover


def run_loop(args):
    margin, crossover = measure_loop(args)

    table = read_table(resolve(args.zt))
    freq = table.frequency()
    mag = table.column(args.zt_mag)
    mid = magnitude_at(freq, mag, args.f_mid, f"{args.zt}: {args.zt_mag}")
    corner = highpass_corner(freq, mag, args.f_mid)
    if corner == 0:
        note(f"{args.zt}: {args.zt_mag} stays above mid-band/sqrt(2) down to {freq[0]:.6g} Hz, "
             "so no low cutoff lies inside the sweep")

    figure("pm_deg", margin)
    figure("fc_khz", crossover / 1e3)
    figure("f_low_khz", corner / 1e3)
    figure("zt_kohm", mid / 1e3)


def worst_loop(margins):
    """Index of the loop with the least phase margin, the first of equals."""
    if not margins:
        raise MeasurementError("no loop to judge")
    return min(range(len(margins)), key=lambda k: (margins[k][0], k))


def run_stability(args):
    if len(args.gain_mag) != len(args.gain_phase):
        raise MeasurementError(
            f"{len(args.gain_mag)} magnitude columns for {len(args.gain_phase)} phase columns")
    table = read_table(resolve(args.data))
    margins = [measure_loop(args, table, mag, phase)
               for mag, phase in zip(args.gain_mag, args.gain_phase)]
    margin, crossover = margins[worst_loop(margins)]
    figure("pm_deg", margin)
    figure("fc_mhz", crossover / 1e6)

    # each loop's own figures, numbered in the order given, when there is more than one
    if len(margins) > 1:
        for number, (margin, crossover) in enumerate(margins, start=1):
            figure(f"pm_deg_{number}", margin)
            figure(f"fc_mhz_{number}", crossover / 1e6)


def run_tia(args):
    table = read_table(resolve(args.data))
    freq = table.frequency()
    mag = table.column(args.mag)
    ref = magnitude_at(freq, mag, args.f_ref, f"{args.data}: {args.mag}")
    peaking_db, bandwidth = peaking(freq, mag, args.f_ref)
    if math.isnan(bandwidth):
        bandwidth = freq[-1]
        note(f"{args.data}: {args.mag} stays above its -3 dB level up to {freq[-1]:.6g} Hz, "
             "so bw_mhz is the top of the sweep")

    figure("peaking_db", peaking_db)
    figure("bw_mhz", bandwidth / 1e6)
    figure("zt_kohm", ref / 1e3)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m henfiber_meas",
        description="Relative data paths are taken inside $SIGNOFF_DIR when it is set.")
    commands = top.add_subparsers(dest="command", required=True)

    def vdd_option(sub):
        sub.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")

    def ber_options(sub, columns="time, v(dout), idd"):
        sub.add_argument("--data", required=True, help=f"wrdata file with {columns}")
        sub.add_argument("--bits", required=True,
                         help="transmitted bits, relative to the working directory")
        sub.add_argument("--ui", type=float, required=True, help="unit interval in seconds")
        sub.add_argument("--first", type=int, default=300)
        sub.add_argument("--last", type=int, default=553)
        sub.add_argument("--max-latency-ui", type=int, default=10)
        sub.add_argument("--t0", type=float, default=0.0,
                         help="time at which bit 0 of the pattern is sent, seconds")
        sub.add_argument("--idd", default="idd", help="supply current column, in amperes")
        vdd_option(sub)

    ber = commands.add_parser("ber", help="bit errors, eye opening, supply current, acquisition")
    ber_options(ber)
    ber.set_defaults(run=run_ber)

    wake = commands.add_parser(
        "wake", help="bit comparison from the light's arrival, sleep current, sleep and wake")
    ber_options(wake, "time, v(dout), v(valid), v(xdut.sleep), idd")
    wake.add_argument("--sleep-from", type=float, required=True,
                      help="start of the sleep-current window, seconds")
    wake.add_argument("--sleep-to", type=float, required=True)
    wake.set_defaults(run=run_wake)

    ld_times = commands.add_parser("ld-times", help="light detect's assert and release times")
    ld_times.add_argument("--data", required=True)
    ld_times.add_argument("--column", default="v(ld)", help="light-detect column")
    ld_times.add_argument("--on", type=float, required=True, help="time the light arrives, s")
    ld_times.add_argument("--off", type=float, required=True, help="time the light goes, s")
    vdd_option(ld_times)
    ld_times.set_defaults(run=run_ld_times)

    plot = commands.add_parser("eye-plot", help="two-UI eye diagram of the compared bits")
    ber_options(plot)
    plot.add_argument("--out", default="eye.png")
    plot.set_defaults(run=run_eye_plot)

    offset = commands.add_parser("offset", help="input offset from the duty cycle of dout")
    offset.add_argument("--data", required=True, help="wrdata file with time, v(dout)")
    offset.add_argument("--amp", type=float, default=3e-6, help="triangle peak, amperes")
    offset.add_argument("--period", type=float, default=50e-9)
    offset.add_argument("--t0", type=float, required=True, help="start of the triangle")
    offset.add_argument("--limit", type=float, default=1e-6, help="amperes")
    vdd_option(offset)
    offset.set_defaults(run=run_offset)

    thresholds = commands.add_parser("thresholds", help="light-detect assert and release")
    thresholds.add_argument("--ramp", required=True,
                            help="one transient with time, the current rising then falling, and ld")
    thresholds.add_argument("--x", required=True, help="swept current column, amperes")
    thresholds.add_argument("--y", default="v(ld)")
    thresholds.add_argument("--assert-window", type=float, nargs=2, metavar=("LO", "HI"),
                            help="microamperes")
    thresholds.add_argument("--min-hyst", type=float, help="microamperes")
    vdd_option(thresholds)
    thresholds.set_defaults(run=run_thresholds)

    settle = commands.add_parser("settle", help="start-up time of a bias current")
    settle.add_argument("--runs", nargs="+", required=True)
    settle.add_argument("--trigger", nargs="+", required=True,
                        help="NAME:LEVEL, one for every run or one per run")
    settle.add_argument("--signal", required=True)
    settle.add_argument("--ref", required=True)
    settle.add_argument("--tol", type=float, default=0.05)
    settle.set_defaults(run=run_settle)

    def gain_options(sub, several=False):
        sub.add_argument("--data", required=True, help="AC wrdata file with the loop gain")
        if several:
            sub.add_argument("--gain-mag", nargs="+", default=["tmag"],
                             help="loop gain magnitude columns, linear, one a loop")
            sub.add_argument("--gain-phase", nargs="+", default=["tphase"],
                             help="loop gain phase columns, continuous, in degrees, one a loop")
        else:
            sub.add_argument("--gain-mag", default="tmag", help="loop gain magnitude column, linear")
            sub.add_argument("--gain-phase", default="tphase",
                             help="loop gain phase column, continuous, in degrees")
        sub.add_argument("--phase-top", type=float, default=0.0,
                         help="highest phase allowed at the lowest frequency, degrees")

    loop = commands.add_parser("loop", help="offset-loop phase margin and low cutoff")
    gain_options(loop)
    loop.add_argument("--zt", required=True,
                      help="AC wrdata file with the closed-loop transimpedance")
    loop.add_argument("--zt-mag", default="ztmag", help="transimpedance magnitude column, ohms")
    loop.add_argument("--f-mid", type=float, required=True, help="mid-band frequency in Hz")
    loop.set_defaults(run=run_loop, wrap=False)

    stability = commands.add_parser("stability", help="phase margin of an amplifier's own loop, or the least of several")
    gain_options(stability, several=True)
    stability.add_argument("--wrap", action="store_true",
                           help="margin as the angle from -1 at the crossover, for an opened loop "
                           "with right-half-plane poles")
    stability.set_defaults(run=run_stability)

    tia = commands.add_parser("tia", help="closed-loop peaking and bandwidth")
    tia.add_argument("--data", required=True, help="AC wrdata file with the transimpedance")
    tia.add_argument("--mag", default="ztmag", help="transimpedance magnitude column, ohms")
    tia.add_argument("--f-ref", type=float, required=True, help="reference frequency in Hz")
    tia.set_defaults(run=run_tia)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except MeasurementError as error:
        print(f"henfiber_meas {args.command}: {error}", file=sys.stderr)
        return 2
    return 0
