#!/usr/bin/env python3
"""Run benches/blocks/ldet_check.spice at corners, over mismatch or as a transient."""

import argparse
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "tools"))

from corner_header import CORNERS, header  # noqa: E402
from henfiber_meas.data import MeasurementError, read_table  # noqa: E402
from henfiber_meas.thresholds import measure_thresholds  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "ldet_check.spice"
BLOCK = ROOT / "spice" / "rx_ldet.spice"
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_cold"]

ASSERT_MIN_UA = 4.0
ASSERT_MAX_UA = 8.0
HYST_MIN_UA = 1.0
SHARE_MIN = 0.98
SETTLE_MAX_US = 30.0
EN_RISE_US = 2.0

# ngspice keeps going after these, so the log is searched for them
LOG_FAILURES = ("timestep too small", "singular matrix", "no convergence", "error:", "fatal")


def standard_cells():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path


def run_deck(folder, corner, cm, tran=False, mismatch=False, seed=1, light=10e-6, swing=8.2e-6):
    """Simulate one case in its own folder and return the CPU seconds that ngspice used."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ldet_up.txt", "ldet_down.txt", "ldet_tran.txt", "ngspice.log"):
        (folder / name).unlink(missing_ok=True)
    shutil.copy(DECK, folder / DECK.name)
    case = header(corner, mismatch, seed)
    case += f".include {BLOCK}\n.include {standard_cells()}\n"
    case += f".param cm={cm}\n.param run_tran={int(tran)}\n"
    case += f".param light={light:g}\n.param swing={swing:g}\n"
    (folder / "ldet_case.spice").write_text(case)

    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)

    text = (folder / "ngspice.log").read_text(errors="replace")
    lowered = text.lower()
    if process.returncode != 0 or "ldet_done" not in text:
        raise MeasurementError(f"{folder}: ngspice stopped early, see ngspice.log")
    for failure in LOG_FAILURES:
        if failure in lowered:
            raise MeasurementError(f"{folder}: ngspice reports '{failure}', see ngspice.log")
    return usage.ru_utime + usage.ru_stime


def thresholds(folder, corner):
    up = read_table(folder / "ldet_up.txt")
    down = read_table(folder / "ldet_down.txt")
    vdd = CORNERS[corner][3]
    result = measure_thresholds(up.scale, up.column("v(ld)"), down.scale, down.column("v(ld)"), vdd)
    # the up sweep starts in the dark, so its first row is the idle enabled current
    return {
        "assert_ua": result.assert_current * 1e6,
        "release_ua": result.release_current * 1e6,
        "hyst_ua": result.hysteresis * 1e6,
        "idd_dark_ua": up.column("i(vsense)")[0] * 1e6,
        "idd_light_ua": up.column("i(vsense)")[-1] * 1e6,
    }


def meets(figures):
    return (ASSERT_MIN_UA <= figures["assert_ua"] <= ASSERT_MAX_UA
            and figures["hyst_ua"] >= HYST_MIN_UA)


def corner_runs(args):
    failed = False
    print(f"{'corner':<12}{'cm V':>6}{'assert uA':>11}{'release uA':>12}{'hyst uA':>9}"
          f"{'idd uA':>8}{'cpu s':>7}  result")
    for corner in args.corner:
        for cm in args.cm:
            folder = args.workdir / f"dc_{corner}_cm{cm:g}"
            try:
                cpu = run_deck(folder, corner, cm)
                figures = thresholds(folder, corner)
            except MeasurementError as error:
                print(f"{corner:<12}{cm:>6.2f}  FAIL {error}")
                failed = True
                continue
            good = meets(figures)
            failed |= not good
            print(f"{corner:<12}{cm:>6.2f}{figures['assert_ua']:>11.3f}{figures['release_ua']:>12.3f}"
                  f"{figures['hyst_ua']:>9.3f}{figures['idd_dark_ua']:>8.1f}{cpu:>7.2f}  "
                  f"{'pass' if good else 'FAIL'}")
    return failed


def mismatch_sample(args, corner, seed):
    folder = args.workdir / f"mc_{corner}" / f"seed{seed}"
    try:
        cpu = run_deck(folder, corner, args.cm[0], mismatch=True, seed=seed)
        figures = thresholds(folder, corner)
    except MeasurementError as error:
        return seed, None, str(error)
    figures["cpu_s"] = cpu
    return seed, figures, None


def mismatch_runs(args):
    failed = False
    seeds = range(args.first_seed, args.first_seed + args.samples)
    for corner in args.corner:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda seed: mismatch_sample(args, corner, seed), seeds))
        good = [figures for _, figures, _ in results if figures is not None]
        for seed, _, error in results:
            if error:
                print(f"{corner} seed {seed}: FAIL {error}")
        # a sample that could not be measured counts as a miss
        within = sum(meets(figures) for figures in good)
        share = within / len(results)
        failed |= share < SHARE_MIN
        table = args.workdir / f"mc_{corner}.txt"
        with open(table, "w") as out:
            out.write("seed assert_ua release_ua hyst_ua idd_dark_ua cpu_s\n")
            for seed, figures, _ in results:
                if figures is None:
                    out.write(f"{seed} nan nan nan nan nan\n")
                else:
                    out.write(f"{seed} {figures['assert_ua']:.4f} {figures['release_ua']:.4f} "
                              f"{figures['hyst_ua']:.4f} {figures['idd_dark_ua']:.3f} "
                              f"{figures['cpu_s']:.3f}\n")
        if not good:
            print(f"{corner}: no sample could be measured")
            failed = True
            continue
        asserts = np.array([figures["assert_ua"] for figures in good])
        hysts = np.array([figures["hyst_ua"] for figures in good])
        cpus = np.array([figures["cpu_s"] for figures in good])
        print(f"{corner}: {len(results)} samples at cm {args.cm[0]:g} V, seeds {seeds.start} to {seeds.stop - 1}")
        print(f"  assert  mean {asserts.mean():.3f} uA  sigma {asserts.std(ddof=1):.3f} uA  "
              f"min {asserts.min():.3f}  max {asserts.max():.3f}")
        print(f"  hyst    mean {hysts.mean():.3f} uA  sigma {hysts.std(ddof=1):.3f} uA  "
              f"min {hysts.min():.3f}  max {hysts.max():.3f}")
        print(f"  within limits {within} of {len(results)} ({100 * share:.1f} %)  "
              f"{'pass' if share >= SHARE_MIN else 'FAIL'}")
        print(f"  cpu per sample  mean {cpus.mean():.2f} s  max {cpus.max():.2f} s  table {table}")
    return failed


def transient_case(args, corner, light, swing):
    """Figures of one en-rising transient, or a failure text."""
    folder = args.workdir / f"tran_{corner}_cm{args.cm[0]:g}_light{light * 1e6:g}"
    cpu = run_deck(folder, corner, args.cm[0], tran=True, light=light, swing=swing)
    table = read_table(folder / "ldet_tran.txt")
    moment = table.time()
    vdd = CORNERS[corner][3]
    high = table.column("v(ld)") > vdd / 2
    idd = table.column("i(vsense)")
    off = (moment > 0.5e-6) & (moment < 0.95 * EN_RISE_US * 1e-6)
    on = moment > moment[-1] - 5e-6
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    return {
        "cpu_s": cpu,
        "idd_off_ua": np.mean(idd[off]) * 1e6,
        "idd_on_ua": np.mean(idd[on]) * 1e6,
        "settle_us": moment[rises[0]] * 1e6 - EN_RISE_US if len(rises) else None,
        "edges": len(rises) + len(falls),
        "early": bool(np.any(high[moment < EN_RISE_US * 1e-6])),
    }


def transient_runs(args):
    """en rises at 2 us, once with 10 uA and the data square, once in the dark."""
    failed = False
    for corner in args.corner:
        for light, swing in ((10e-6, 8.2e-6), (0.0, 0.0)):
            name = f"{corner} at {light * 1e6:g} uA"
            try:
                figures = transient_case(args, corner, light, swing)
            except MeasurementError as error:
                print(f"{name}: FAIL {error}")
                failed = True
                continue
            if light > 0:
                good = (figures["settle_us"] is not None and figures["settle_us"] <= SETTLE_MAX_US
                        and figures["edges"] == 1 and not figures["early"])
                settle = ("never" if figures["settle_us"] is None
                          else f"{figures['settle_us']:.2f} us after en")
                what = f"ld high {settle}, {figures['edges']} edges"
            else:
                good = figures["edges"] == 0 and not figures["early"]
                what = f"ld stays low: {'yes' if good else 'no'}, {figures['edges']} edges"
            failed |= not good
            print(f"{name}: {what}, idd disabled {figures['idd_off_ua']:.4f} uA, "
                  f"enabled {figures['idd_on_ua']:.2f} uA, cpu {figures['cpu_s']:.1f} s  "
                  f"{'pass' if good else 'FAIL'}")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("corners", "mismatch", "tran"))
    parser.add_argument("--workdir", type=Path, required=True,
                        help="folder for the runs, one subfolder each")
    parser.add_argument("--corner", nargs="+", default=LOCKED, choices=sorted(CORNERS))
    parser.add_argument("--cm", nargs="+", type=float, default=[0.7],
                        help="rfi common mode in V (mismatch and tran use the first)")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    args = parser.parse_args()
    args.workdir = args.workdir.resolve()

    started = time.time()
    failed = {"corners": corner_runs, "mismatch": mismatch_runs, "tran": transient_runs}[args.mode](args)
    print(f"{'FAIL' if failed else 'pass'} after {time.time() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
