#!/usr/bin/env python3
"""Write doc/range.md from a `signoff sim design/range.toml ber63 ber63_10db` run (make range)."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from record import (  # noqa: E402
    ROOT, RecordError, compose, load_config, number, provenance, row_table, shown_path,
    write_record)

HEADER = ("<!-- Written by tools/range_record.py (make range), all but the section Reading, "
          "which is kept from the file it replaces. -->")

# printed by each bit-error bench of the range, each over bits 300 to 553 unless it says otherwise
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
    """The corners, and each bench that has rows with its rows, in the configuration's order."""
    config = load_config(path)
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = {}
    for bench in config.get("bench", []):
        rows = [row for row in config.get("spec", [])
                if row.get("figure", "").startswith(bench["name"] + ".")]
        if rows:
            benches[bench["name"]] = rows
    if not corners or not benches:
        raise RecordError(f"{path}: no corners or no bench with rows")
    return corners, benches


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


def read_run(run, corners, benches):
    """{bench: {corner: figures}} for each of the benches that the run holds."""
    if not (run / "spec").is_dir():
        raise RecordError(f"{run / 'spec'}: no such folder")
    runs = {}
    for bench in benches:
        folder = run / "spec" / bench
        if not folder.is_dir():
            continue
        runs[bench] = {}
        for corner in corners:
            if not (folder / corner).is_dir():
                raise RecordError(f"{folder / corner}: no run at {corner}")
            runs[bench][corner] = read_corner(folder / corner)
    if not runs:
        raise RecordError(f"{run / 'spec'}: no run of {', '.join(benches)}")
    return runs


def found(figures, name):
    value = figures.get(name)
    return None if value is None or math.isnan(value) else value


def reading_table(runs, corners, label=""):
    """The readings of one bench's runs; label names the bench in its misses when a record
    holds several."""
    lines = ["| Figure | Reading | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    missing = []
    for name, words, unit in READINGS:
        cells = []
        for corner in corners:
            value = found(runs[corner], name)
            if value is None:
                cells.append("no value")
                missing.append(f"{label}{name} at {corner}: no value")
            else:
                cells.append(number(value))
        lines.append(f"| {name} | {words} | {unit} | " + " | ".join(cells) + " |")
    return lines, missing


def kept_reading(previous):
    """The section Reading of the record being replaced, heading included and trailing blank
    lines left out, or []."""
    lines = previous.splitlines()
    if "## Reading" not in lines:
        return []
    start = lines.index("## Reading")
    end = next((number for number in range(start + 1, len(lines))
                if lines[number].startswith("## ")), len(lines))
    section = lines[start:end]
    while section and not section[-1].strip():
        section.pop()
    return section


def render(config_path, runs, run, tree, date, version, previous=""):
    corners, benches = read_config(config_path)
    held = [bench for bench in benches if bench in runs]

    def value_of(row, corner):
        bench, name = row["figure"].split(".", 1)
        return found(runs[bench][corner], name)

    rows = [row for bench in held for row in benches[bench]]
    row_lines, misses = row_table(rows, corners, value_of)
    readings = []
    for bench in held:
        if len(held) > 1:
            readings.append([f"### {bench}"])
        lines, missing = reading_table(runs[bench], corners, f"{bench} " if len(held) > 1 else "")
        readings.append(lines)
        misses += missing
    kept = kept_reading(previous)

    blocks = [
        [HEADER, "# Receiver at the link's strongest signal"],
        ["The strongest signal that the link delivers is 63 uA average, the LED's 0 dBm less "
         "2 dB of connectors at 0.1 A/W. The sink, R_S, the op-amp's output range and the TIAs' "
         "headroom are sized for it (\"henfiber-rx architecture\", section Budgets, Range), "
         "and finding 8 of \"Design review of the henfiber-rx plan\" (row 8 of "
         "doc/design_review.rst) asks whether the TIA's load leaves saturation on a one at "
         "ss_cold. The ber63 bench is the ber bench with the photodiode's light at 63 uA average "
         "and 6 dB of extinction, so the PRBS7 pattern swings between 25.2 and 100.8 uA, and "
         "ber63_10db is the same at 10 dB, between 11.45 and 114.5 uA. en rises at 0 with the "
         "pattern running, and the measurement code compares bits 300 to 553 as in the "
         "sign-off."],
        [provenance("range", run, version, date, tree) + " No mismatch samples were drawn, and "
         "the corner crossings were not run."],
        ["## Rows"],
        row_lines,
        ["## Headroom"],
        ["Each TIA's load drains into the core's output port (outs for the signal TIA, outr for "
         "the reference) and has its source on vdd. The extracted netlist keeps both names, so "
         "the bench reads V_SD as v(vdd) less v(xdut.outs) or v(xdut.outr). The sink draws from "
         "pdref through R_S, and its current settles at the average photocurrent plus the "
         "pedestal. The op-amp's output device is read from its source net, which Magic names "
         "xop_s5, to ctl. Each reading is taken over bits 300 to 553 (3.0 to 5.54 us) unless "
         "it names other bits."],
        *readings,
        *([kept] if kept else []),
    ]
    footer = ("Written by tools/range_record.py from the logs of the runs; `make range` "
              "rewrites it and keeps the section Reading.")
    none_text = "No row of this run misses its limit, and every reading has a value."
    return compose(blocks, misses, none_text, footer), misses


def build(args):
    corners, benches = read_config(args.config)
    runs = read_run(args.run, corners, benches)
    previous = args.out.read_text() if args.out.is_file() else ""
    command = " ".join(["signoff sim", str(shown_path(args.config)), *runs])
    return render(args.config.resolve(), runs, command, args.tree, args.date, args.version,
                  previous)


def main(argv=None):
    return write_record("range_record", __doc__, ROOT / "design" / "range.toml",
                        ROOT / "doc" / "range.md", build, argv)


if __name__ == "__main__":
    sys.exit(main())
