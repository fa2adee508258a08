#!/usr/bin/env python3
"""Writes the step study's decks: each whole-receiver transient bench as committed, and a copy with its largest step doubled."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

BENCHES = ["ber", "ber150", "powerup", "acquire", "startup", "offset", "ld", "ber63", "ber3"]

TRAN = re.compile(r"^(tran\s+)(\S+)(\s+)(\S+)(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_time(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)s?", text.lower())
    if not match:
        raise ValueError(f"not a time: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def format_time(seconds):
    for suffix in ("u", "n", "p"):
        value = seconds / SCALE[suffix]
        if value >= 1:
            return f"{value:g}{suffix}"
    raise ValueError(f"time too short: {seconds}")


def double_step(line):
    """Returns a tran line with its largest step doubled.

    Without a fourth argument ngspice takes the smaller of the print step and a fiftieth of the
    span, so the doubled step is written out as the fourth argument in that case.
    """
    match = TRAN.match(line)
    if not match:
        return line
    head, step, gap, stop, rest = match.groups()
    fields = rest.split()
    if len(fields) >= 2:
        start, largest = fields[0], fields[1]
        return f"{head}{step}{gap}{stop} {start} {format_time(2 * parse_time(largest))}"
    if fields:
        raise ValueError(f"tran line with a start but no largest step: {line}")
    largest = min(parse_time(step), parse_time(stop) / 50)
    return f"{head}{step}{gap}{stop} 0 {format_time(2 * largest)}"


def doubled_deck(text):
    lines = text.splitlines()
    changed = [double_step(line) for line in lines]
    if changed == lines:
        raise ValueError("no tran line found")
    return "\n".join(changed) + "\n"


def read_deck(revision, bench):
    path = f"benches/{bench}.spice"
    if revision is None:
        return Path(path).read_text()
    return subprocess.run(["git", "show", f"{revision}:{path}"], check=True,
                          capture_output=True, text=True).stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--revision", help="take the decks from this commit, not the working tree")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)

    for step in ("today", "doubled"):
        (args.out / step).mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        text = read_deck(args.revision, bench)
        (args.out / "today" / f"{bench}.spice").write_text(text)
        (args.out / "doubled" / f"{bench}.spice").write_text(doubled_deck(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
