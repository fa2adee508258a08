#!/usr/bin/env python3
"""Write doc/range.md from a `signoff sim design/range.toml ber63` run (make range)."""
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from crossings_record import (  # noqa: E402
    RecordError, limit_text, misses_section, number, record_arguments, verdict)

BENCH = "ber63"
HEADER = ("<!-- Written by tools/range_record.py (make range), all but the section Reading, "
          "which is kept from the file it replaces. -->")

# printed by benches/ber63.spice, each over bits 300 to 553 unless it says otherwise
READINGS = [
    ("load_sig_vsd_min", "least V_SD of the signal TIA's load", "V"),
    ("load_ref_vsd_min", "least V_SD of the reference TIA's load", "V"),
    ("pdref_min", "least voltage at pdref, the sink's drain", "V"),
    ("sink_vds_min", "least V_DS of the sink", "V"),
    ("rs_drop_max", "greatest drop across R_S", "V"),
    ("sink_first_ua", "sink current over bits 300 to 319", "uA"),
    ("sink_last_ua", "sink current over bits 534 to 553", "uA"),
    ("pedestal_avg_ua", "pedestal current", "uA"),
    ("ctl_max", "greatest ctl", "V"),
    ("opamp_out_vsd_min", "least V_SD of the op-amp's output device", "V"),
    ("idd_ma", "supply current", "mA"),
]

WANTED = {name for name, _, _ in READINGS} | {"errors", "eye_ui"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)")


def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = [row for row in config.get("spec", []) if row.get("figure", "").startswith(BENCH + ".")]
    if not corners or not rows:
        raise RecordError(f"{path}: no corners or no {BENCH} rows")
    return corners, rows


def read_figures(text, source):
    """{name: value} of the 'name = number' lines, as signoff reads them: the last value wins,
    and a measure that ngspice reports as failed has none."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        if value.lower() == "failed":
            figures[name] = math.nan
        elif re.fullmatch(NUMBER, value):
            figures[name] = float(value)
        elif name in WANTED:
            raise RecordError(f"{source}: {name} = {value!r} is not a number")
    return figures


def read_corner(folder):
    """The figures of one corner's run. A run that ngspice voided has a log and no post log,
    and its figures then read as missing; a folder without the run's log is not a run."""
    log = folder / "run.log"
    if not log.is_file():
        raise RecordError(f"{folder}: no run.log")
    figures = read_figures(log.read_text(errors="replace"), log)
    post = folder / "post.log"
    if post.is_file():
        figures |= read_figures(post.read_text(errors="replace"), post)
    return figures


def read_run(run, corners):
    bench = run / "spec" / BENCH
    if not bench.is_dir():
        raise RecordError(f"{bench}: no such folder")
    runs = {}
    for corner in corners:
        if not (bench / corner).is_dir():
            raise RecordError(f"{bench / corner}: no run at {corner}")
        runs[corner] = read_corner(bench / corner)
    return runs


def found(figures, name):
    value = figures.get(name)
    return None if value is None or math.isnan(value) else value


def row_table(runs, rows, corners):
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    misses = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        cells = []
        for corner in corners:
            value = found(runs[corner], name)
            if value is None:
                cells.append("no value")
                misses.append(f"{row['name']} at {corner}: no value")
            elif verdict(row, value) == "missed":
                cells.append(f"{number(value)} (missed)")
                misses.append(f"{row['name']} at {corner}: {number(value)} "
                              f"{row.get('unit', '')}".rstrip())
            else:
                cells.append(number(value))
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines, misses


def reading_table(runs, corners):
    lines = ["| Figure | Reading | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    missing = []
    for name, words, unit in READINGS:
        cells = []
        for corner in corners:
            value = found(runs[corner], name)
            if value is None:
                cells.append("no value")
                missing.append(f"{name} at {corner}: no value")
            else:
                cells.append(number(value))
        lines.append(f"| {name} | {words} | {unit} | " + " | ".join(cells) + " |")
    return lines, missing


def kept_reading(previous):
    """The section Reading of the record being replaced, heading included, or []."""
    lines = previous.splitlines()
    if "## Reading" not in lines:
        return []
    start = lines.index("## Reading")
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].startswith("## ")), len(lines))
    section = lines[start:end]
    while section and not section[-1].strip():
        section.pop()
    return section + [""]


def render(config_path, runs, run, tree, date, version, previous=""):
    corners, rows = read_config(config_path)
    row_lines, misses = row_table(runs, rows, corners)
    reading_lines, missing = reading_table(runs, corners)
    misses += missing

    text = [
        HEADER,
        "# Receiver at the link's strongest signal",
        "",
        "The strongest signal that the link delivers is 63 uA average, the LED's 0 dBm less "
        "2 dB of connectors at 0.1 A/W. The sink, R_S, the op-amp's output range and the TIAs' "
        "headroom are sized for it (\"henfiber-rx architecture\", section Budgets, Range), "
        "and finding 8 of \"Design review of the henfiber-rx plan\" (row 8 of "
        "doc/design_review.rst) asks whether the TIA's load leaves saturation on a one at "
        "ss_cold. The ber63 "
        "bench is the ber bench with the photodiode's light scaled 6.3 times, so the PRBS7 "
        "pattern swings between 11.3 and 114.7 uA. en rises at 0 with the pattern running, and "
        "the measurement code compares bits 300 to 553 as in the sign-off.",
        "",
        f"Every figure here is from one `make range` run ({run}, {version}) made on {date} on "
        f"the tree of {tree}. The drawn core (rx_core) is simulated as extracted from its layout "
        "and every other block as its schematic. No mismatch samples were drawn, and the "
        "corner crossings were not run.",
        "",
        "## Rows",
        "",
        *row_lines,
        "",
        "## Headroom",
        "",
        "Each TIA's load drains into the core's output port (outs for the signal TIA, outr for "
        "the reference) and has its source on vdd. The extracted netlist keeps both names, so "
        "the bench reads V_SD as v(vdd) less v(xdut.outs) or v(xdut.outr). The sink draws from "
        "pdref through R_S, and its current settles at the average photocurrent plus the "
        "pedestal. The op-amp's output device is read from its source net, which Magic names "
        "xop_s5, to ctl. Each reading is taken over bits 300 to 553 (3.0 to 5.54 us) unless "
        "it names other bits.",
        "",
        *reading_lines,
        "",
        *kept_reading(previous),
        "## Misses",
        "",
    ]
    text += misses_section(misses,
                           "No row of this run misses its limit, and every reading has a value.")
    text += ["", "Written by tools/range_record.py from the logs of the runs; `make range` "
             "rewrites it and keeps the section Reading.", ""]
    return "\n".join(text), misses


def main():
    args = record_arguments(__doc__, ROOT / "design" / "range.toml",
                            ROOT / "doc" / "range.md").parse_args()
    try:
        corners, _ = read_config(args.config)
        runs = read_run(args.run, corners)
        config = args.config.resolve()
        shown = config.relative_to(ROOT) if config.is_relative_to(ROOT) else config
        previous = args.out.read_text() if args.out.is_file() else ""
        text, misses = render(config, runs, f"signoff sim {shown} {BENCH}", args.tree,
                              args.date, args.version, previous)
    except RecordError as error:
        print(f"range_record: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"{args.out}: {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
