#!/usr/bin/env python3
"""Run the rx_obuf block check at the corners and over mismatch samples."""
import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from corner_header import CORNERS, header  # noqa: E402

BENCH = os.path.join(ROOT, "benches", "blocks", "obuf_check.spice")
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_cold"]

# budgets held by this check
OFFSET_SIGMA_MV = 3.0
DUTY_ERROR_NS = 0.5
DELAY_SPREAD_NS = 0.5
IDD_TT_UA = 500.0
IDD_OFF_UA = 0.1

# edges before this are start-up, and an output edge must follow its input edge within the window
SETTLE_S = 40e-9
WINDOW_S = 5e-9


class CheckError(Exception):
    pass


def make_deck(corner, full=True, seed=None):
    with open(BENCH) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CheckError(f"{BENCH}: no title line")
    body = []
    switched = False
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not match.group(1).startswith(("/", "$")):
            line = ".include " + os.path.normpath(os.path.join(os.path.dirname(BENCH), match.group(1)))
        if line.strip() == ".csparam full=1":
            line = f".csparam full={1 if full else 0}"
            switched = True
        body.append(line)
    if not switched:
        raise CheckError(f"{BENCH}: no '.csparam full=1' line")
    head = header(corner, mismatch=seed is not None, seed=seed if seed is not None else 1)
    return "\n".join([lines[0], head.rstrip("\n")] + body) + "\n"


def run_deck(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "obuf_check.spice"), "w") as handle:
        handle.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "obuf_check.spice"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice failed in {folder}:\n{log[-2000:]}")
    for bad in ("Transient op started", "simulation(s) aborted", "Error:", "failed!"):
        if bad in log:
            raise CheckError(f"{folder}: '{bad}' in the log")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return log, cpu


def read_value(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise CheckError(f"no value for {name} in the log")
    # ac vectors print as "real,imag"
    text = match.group(1).split(",")[0]
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{name} is not a number: {text}") from None


def read_table(path):
    if not os.path.exists(path):
        raise CheckError(f"{path} is missing")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError:
            raise CheckError(f"{path} is garbled") from None
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise CheckError(f"{path} is garbled")
    return {name: data[:, i] for i, name in enumerate(names)}


def crossings(time, value, level):
    side = value > level
    index = np.nonzero(side[1:] != side[:-1])[0]
    times = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    rising = value[index + 1] > value[index]
    return times, rising


def edge_delays(table, vdd):
    """Delay of each dout edge after its input crossing, split into rising and falling."""
    time = table["time"]
    in_times, in_rising = crossings(time, table["vdiff"], 0.0)
    out_times, out_rising = crossings(time, table["v(dout)"], vdd / 2)
    keep = (in_times > SETTLE_S) & (in_times < time[-1] - WINDOW_S)
    in_times, in_rising = in_times[keep], in_rising[keep]
    if len(in_times) < 20:
        raise CheckError("too few input edges in the pattern")
    keep = (out_times > in_times[0]) & (out_times < in_times[-1] + WINDOW_S)
    out_times, out_rising = out_times[keep], out_rising[keep]
    if len(out_times) != len(in_times):
        raise CheckError(f"{len(in_times)} input edges but {len(out_times)} output edges")
    delay = out_times - in_times
    if np.any(out_rising != in_rising) or np.any(delay <= 0) or np.any(delay > WINDOW_S):
        raise CheckError("an output edge is missing, reversed or late")
    return delay[in_rising], delay[~in_rising]


def run_corner(corner, work):
    vdd = CORNERS[corner][3]
    folder = os.path.join(work, corner)
    log, cpu = run_deck(folder, make_deck(corner))
    result = {"corner": corner, "cpu_s": cpu}
    for name in ("trip", "trip_cm_low", "trip_cm_high"):
        result[name] = read_value(log, name) * 1e3
    result["idd_op_ua"] = read_value(log, "-i(vdd)") * 1e6
    result["cin_diff_ff"] = read_value(log, "cin_diff") * 1e15
    result["cin_single_ff"] = read_value(log, "cin_single") * 1e15
    for label in ("30mv", "600mv"):
        table = read_table(os.path.join(folder, f"tran_{label}.txt"))
        rise, fall = edge_delays(table, vdd)
        result[f"rise_{label}"] = rise * 1e9
        result[f"fall_{label}"] = fall * 1e9
        result[f"delay_{label}"] = float(np.mean(np.concatenate([rise, fall]))) * 1e9
        # change of the high pulse width, which is twice the usual duty-cycle distortion
        result[f"duty_{label}"] = float(np.mean(fall) - np.mean(rise)) * 1e9
        busy = table["time"] > SETTLE_S
        result[f"idd_{label}_ua"] = float(np.mean(table["idd"][busy])) * 1e6
    every = np.concatenate([result[k] for k in ("rise_30mv", "fall_30mv", "rise_600mv", "fall_600mv")])
    result["spread"] = float(every.max() - every.min())
    off = read_table(os.path.join(folder, "tran_off.txt"))
    late = off["time"] > 200e-9
    result["idd_off_ua"] = float(np.mean(off["idd"][late])) * 1e6
    result["dout_off"] = float(np.max(off["v(dout)"][late]))
    return result


def corner_report(results):
    failures = []
    print("| corner | trip mV (cm -0.45/-0.3/-0.2 V) | delay 30/600 mV ns | spread ns | duty 30/600 mV ns "
          "| idd op/30/600 uA | idd off uA | cin diff/single fF |")
    print("|---|---|---|---|---|---|---|---|")
    for r in results:
        print(f"| {r['corner']} | {r['trip_cm_low']:+.2f} / {r['trip']:+.2f} / {r['trip_cm_high']:+.2f} "
              f"| {r['delay_30mv']:.2f} / {r['delay_600mv']:.2f} | {r['spread']:.2f} "
              f"| {r['duty_30mv']:+.3f} / {r['duty_600mv']:+.3f} "
              f"| {r['idd_op_ua']:.0f} / {r['idd_30mv_ua']:.0f} / {r['idd_600mv_ua']:.0f} "
              f"| {r['idd_off_ua']:.4f} | {r['cin_diff_ff']:.0f} / {r['cin_single_ff']:.0f} |")
        if max(abs(r["duty_30mv"]), abs(r["duty_600mv"])) > DUTY_ERROR_NS:
            failures.append(f"{r['corner']}: duty-cycle error over {DUTY_ERROR_NS} ns")
        if r["spread"] > DELAY_SPREAD_NS:
            failures.append(f"{r['corner']}: delay spread over {DELAY_SPREAD_NS} ns")
        if r["idd_off_ua"] > IDD_OFF_UA:
            failures.append(f"{r['corner']}: disabled current over {IDD_OFF_UA} uA")
        if r["dout_off"] > 0.1 * CORNERS[r["corner"]][3]:
            failures.append(f"{r['corner']}: dout not low while disabled")
        if r["corner"] == "tt" and max(r["idd_op_ua"], r["idd_30mv_ua"], r["idd_600mv_ua"]) > IDD_TT_UA:
            failures.append(f"tt: supply current over {IDD_TT_UA} uA")
    return failures


def run_sample(corner, seed, work):
    folder = os.path.join(work, f"mc_{corner}", f"seed_{seed}")
    log, cpu = run_deck(folder, make_deck(corner, full=False, seed=seed))
    return read_value(log, "trip") * 1e3, cpu


def mismatch_report(corner, samples):
    trips = np.array([s[0] for s in samples])
    cpu = np.array([s[1] for s in samples])
    sigma = float(np.std(trips, ddof=1))
    print(f"| {corner} | {len(trips)} | {np.mean(trips):+.2f} | {sigma:.2f} | {trips.min():+.2f} | "
          f"{trips.max():+.2f} | {np.median(cpu):.2f} / {cpu.max():.2f} |")
    failures = []
    if sigma > OFFSET_SIGMA_MV:
        failures.append(f"{corner}: offset sigma {sigma:.2f} mV over {OFFSET_SIGMA_MV} mV")
    # the worst sample swings with the load on the machine, so the median is held
    if np.median(cpu) > 2.0:
        failures.append(f"{corner}: mismatch samples take {np.median(cpu):.2f} CPU-s")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", default=LOCKED, choices=sorted(CORNERS))
    parser.add_argument("--mismatch", nargs="*", default=["tt"], choices=sorted(CORNERS),
                        help="corners for the mismatch samples")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=1, choices=[1, 2])
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "blocks", "obuf"))
    args = parser.parse_args()

    failures = []
    try:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            if args.corners:
                results = list(pool.map(lambda c: run_corner(c, args.work), args.corners))
                failures += corner_report(results)
            if args.mismatch and args.samples:
                print()
                print("| corner | samples | mean mV | sigma mV | min mV | max mV | CPU s median / worst |")
                print("|---|---|---|---|---|---|---|")
                for corner in args.mismatch:
                    seeds = range(1, args.samples + 1)
                    samples = list(pool.map(lambda s, c=corner: run_sample(c, s, args.work), seeds))
                    failures += mismatch_report(corner, samples)
    except CheckError as error:
        print(f"FAIL: {error}")
        return 1
    print()
    for failure in failures:
        print(f"FAIL: {failure}")
    if not failures:
        print("PASS")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
