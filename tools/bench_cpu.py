#!/usr/bin/env python3
"""Print the CPU seconds of each bench's runs in a finished `signoff run` or `signoff sim` folder.

signoff keeps no times: report.json holds figures and checks only. A deck's run logs to run.log
and a command bench's run to command.log, and each run's time is taken, in this order of
preference, from
  - ngspice's own report, where a deck prints one with `rusage totalcputime`;
  - the wall time from the creation of the log, which signoff opens as it launches the run, to
    its last write;
  - the wall time from the log's .cmd file to its last write, where the file system keeps no
    creation time. signoff writes the .cmd file before it waits for a free core, so this can
    include that wait.
A wall time equals the CPU time of a run's one ngspice thread only on a machine that is not
oversubscribed. The post scripts and signoff's own work are not counted.
"""
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# the file that marks a run folder, and the log of its run
LOGS = {"run.sp": "run.log", "header.spice": "command.log"}

# ngspice 45 prints "Total CPU time (seconds) = 12.345"; older releases "Total CPU time: 12.345 seconds."
REPORT = re.compile(r"^Total CPU time(?: \(seconds\) = (\S+)|: (\S+) seconds\.)\s*$", re.M)


class CpuError(Exception):
    pass


@dataclass
class Run:
    bench: str
    name: str
    seconds: float
    source: str


def creation_times(paths):
    """{path: creation time} where the file system keeps one, from GNU stat."""
    if not paths:
        return {}
    done = subprocess.run(["stat", "--format=%.9W", "--", *map(str, paths)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CpuError(f"stat failed: {done.stderr.strip()}")
    times = {}
    for path, text in zip(paths, done.stdout.split()):
        value = float(text)
        if value > 0:
            times[path] = value
    return times


def reported_seconds(log):
    found = REPORT.findall(log.read_text(errors="replace"))
    if not found:
        return None
    text = "".join(found[-1])
    try:
        return float(text)
    except ValueError:
        raise CpuError(f"{log}: CPU time {text!r} is not a number") from None


def run_seconds(log, created):
    """Seconds of one run, and what they were measured by."""
    reported = reported_seconds(log)
    if reported is not None:
        return reported, "ngspice"

    # A copy made with preserved times has its log created after its last write.
    end = log.stat().st_mtime
    if created is not None and created <= end:
        start, source = created, "log"
    else:
        command = log.with_name(log.name + ".cmd")
        if not command.is_file():
            raise CpuError(f"{log.parent}: no creation time for {log.name} and no {command.name}")
        start, source = command.stat().st_mtime, "cmd"
    if end <= start:
        raise CpuError(f"{log.parent}: {log.name} was last written {start - end:.3f} s before "
                       "the run began, so its times are not those of the run")
    return end - start, source


def bench_label(folder, bench_folder):
    """The bench's name, behind the path to its spec folder where that is not the top one."""
    parts = bench_folder.relative_to(folder).parts
    return "/".join(parts[:-2] + parts[-1:])


def find_runs(folder):
    if not folder.is_dir():
        raise CpuError(f"{folder}: no such folder")
    logs = sorted({path.parent / name for marker, name in LOGS.items()
                   for path in folder.rglob(marker) if path.parent.parent.parent.name == "spec"})
    if not logs:
        raise CpuError(f"{folder}: no spec/BENCH/RUN folder with a run.sp or a header.spice")
    missing = [log for log in logs if not log.is_file()]
    if missing:
        raise CpuError(f"{missing[0].parent}: no {missing[0].name}, so the run never started")
    created = creation_times(logs)
    runs = []
    for log in logs:
        seconds, source = run_seconds(log, created.get(log))
        runs.append(Run(bench_label(folder, log.parent.parent), log.parent.name, seconds, source))
    return runs


def bench_table(runs):
    benches = {}
    for run in runs:
        benches.setdefault(run.bench, []).append(run)
    lines = ["| Bench | Runs | CPU s | Longest run s | Measured by |", "|---|---|---|---|---|"]
    for bench in sorted(benches):
        group = benches[bench]
        sources = ", ".join(sorted({run.source for run in group}))
        lines.append(f"| {bench} | {len(group)} | {sum(run.seconds for run in group):.0f} "
                     f"| {max(run.seconds for run in group):.0f} | {sources} |")
    total = sum(run.seconds for run in runs)
    lines.append(f"| all | {len(runs)} | {total:.0f} | {max(run.seconds for run in runs):.0f} | |")
    return lines


def run_table(runs):
    lines = ["| Bench | Run | CPU s | Measured by |", "|---|---|---|---|"]
    for run in sorted(runs, key=lambda run: (run.bench, run.name)):
        lines.append(f"| {run.bench} | {run.name} | {run.seconds:.1f} | {run.source} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="a `signoff run` or `signoff sim` output folder")
    parser.add_argument("--each", action="store_true", help="one line a run, not a bench")
    args = parser.parse_args(argv)
    try:
        runs = find_runs(args.folder)
    except CpuError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    print("\n".join(run_table(runs) if args.each else bench_table(runs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
