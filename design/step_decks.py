#!/usr/bin/env python3
"""Writes the step study's decks: each whole-receiver transient bench as committed, and its variants."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

BENCHES = ["ber", "ber150", "powerup", "acquire", "startup", "offset", "ld", "ber63", "ber3"]

TRAN = re.compile(r"^(tran\s+)(\S+)(\s+)(\S+)(.*)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# offset's triangle: the first peak and one period, as in benches/offset.spice and its post
OFFSET_START = 12.5e-9
OFFSET_PERIOD = 50e-9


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


def change_step(line, change):
    """Returns a tran line whose largest step is change(largest), with its print step kept.

    Without a fourth argument ngspice takes the smaller of the print step and a fiftieth of the
    span, so the new step is written out as the fourth argument in that case.
    """
    match = TRAN.match(line)
    if not match:
        return line
    head, step, gap, stop, rest = match.groups()
    fields = rest.split()
    if len(fields) >= 2:
        start, largest = fields[0], parse_time(fields[1])
    elif fields:
        raise ValueError(f"tran line with a start but no largest step: {line}")
    else:
        start, largest = "0", min(parse_time(step), parse_time(stop) / 50)
    return f"{head}{step}{gap}{stop} {start} {format_time(change(largest))}"


def double_step(line):
    return change_step(line, lambda largest: 2 * largest)


def set_step(line, seconds):
    return change_step(line, lambda largest: seconds)


def stop_at(line, stop):
    """Returns a tran line that ends at stop, with its print step and any further fields kept.

    A tran line without a largest step would take a fiftieth of the new span, so the old
    default is written out to keep the step as it was.
    """
    match = TRAN.match(line)
    if not match:
        return line
    head, step, gap, old_stop, rest = match.groups()
    if not rest.split():
        largest = min(parse_time(step), parse_time(old_stop) / 50)
        rest = f" 0 {format_time(largest)}"
    return f"{head}{step}{gap}{format_time(stop)}{rest}"


def each_tran_line(text, change):
    lines = text.splitlines()
    if not any(TRAN.match(line) for line in lines):
        raise ValueError("no tran line found")
    return "\n".join(change(line) for line in lines) + "\n"


def doubled_deck(text):
    return each_tran_line(text, double_step)


def step_deck(seconds):
    return lambda text: each_tran_line(text, lambda line: set_step(line, seconds))


def one_period_deck(text):
    return each_tran_line(text, lambda line: stop_at(line, OFFSET_START + OFFSET_PERIOD))


def klu_deck(text):
    """Adds `.option klu` ahead of the control block.

    KLU breaks .noise in this ngspice, so a deck with a noise analysis is refused.
    """
    lines = text.splitlines()
    if any(re.match(r"^\.?noise\b", line.strip(), re.I) for line in lines):
        raise ValueError("KLU breaks .noise, and this deck has a noise analysis")
    if not any(re.match(r"^\.?tran\b", line.strip(), re.I) for line in lines):
        raise ValueError("no tran line found")
    for number, line in enumerate(lines):
        if line.strip().lower() in (".control", ".end"):
            return "\n".join(lines[:number] + [".option klu"] + lines[number:]) + "\n"
    raise ValueError("no .control or .end line found")


# the bit-error benches on KLU whose step is tried at 150 and 125 ps, their own KLU line kept
LONGER_STEP = ["ber", "powerup", "acquire", "ber63"]

# every variant a set of decks of its own, written for the benches it names
VARIANTS = {
    "today": ([], BENCHES),
    "doubled": ([doubled_deck], BENCHES),
    "klu": ([klu_deck], BENCHES),
    "doubled_klu": ([doubled_deck, klu_deck], BENCHES),
    "one_period": ([one_period_deck], ["offset"]),
    "one_period_klu": ([one_period_deck, klu_deck], ["offset"]),
    "step150": ([step_deck(150e-12)], LONGER_STEP),
    "step125": ([step_deck(125e-12)], LONGER_STEP),
}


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

    decks = {bench: read_deck(args.revision, bench) for bench in BENCHES}
    for variant, (changes, benches) in VARIANTS.items():
        (args.out / variant).mkdir(parents=True, exist_ok=True)
        for bench in benches:
            text = decks[bench]
            for change in changes:
                text = change(text)
            (args.out / variant / f"{bench}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
