#!/usr/bin/env python3
"""Write doc/crossings.md from a `signoff sim design/crossings.toml` run (make crossings)."""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from record import (  # noqa: E402
    ROOT, RecordError, compose, limit_text, load_config, miss_text, number, provenance,
    row_table, shown_path, verdict, write_record)

CROSSINGS = ["ss_rclow", "ff_rchigh", "ff_hot", "ff_hot_1v62"]


def read_config(path):
    config = load_config(path)
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    rows = {row["name"]: row for row in config.get("spec", [])}
    if not corners or not rows:
        raise RecordError(f"{path}: no corners or no rows")
    return corners, rows


def read_values(path):
    """Rows of values.csv as (row, corner, setting, value, unit), in file order."""
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:4] != ["row", "where", "value", "unit"]:
        raise RecordError(f"{path}: not a values.csv (header {lines[0] if lines else 'missing'})")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(lines[0]):
            raise RecordError(f"{path}: line {number} has {len(fields)} fields")
        row, where, value, unit = fields[:4]
        place = where.split()
        if not row or not place:
            raise RecordError(f"{path}: line {number} names no row or no corner")
        try:
            number_value = float(value)
        except ValueError:
            raise RecordError(f"{path}: line {number}: {value!r} is not a number") from None
        values.append((row, place[0], " ".join(place[1:]), number_value, unit))
    return values


def light_text(setting):
    """'light=3u' reads '3 uA'; the sweep's 0 comes back as 0.0."""
    name, _, text = setting.partition("=")
    if name != "light":
        raise RecordError(f"unexpected setting {setting!r}")
    scale = {"u": 1.0, "n": 1e-3}
    if text and text[-1] in scale:
        return f"{float(text[:-1]) * scale[text[-1]]:g} uA"
    return f"{float(text) * 1e6:g} uA"


def table_by_corner(values, rows, names, corners):
    """One line a row, one column a corner; a corner with no value reads 'no value'."""
    found = {(row, corner): value for row, corner, _, value, _ in values}
    return row_table([rows[name] for name in names], corners,
                     lambda row, corner: found.get((row["name"], corner)))


def table_by_light(values, rows, names):
    lines = ["| Row | Limit | Corner | Photocurrent | Figure | Status |", "|---|---|---|---|---|---|"]
    misses = []
    for name in names:
        entries = [entry for entry in values if entry[0] == name]
        corners = rows[name].get("corners", [])
        lights = rows[name].get("at", {}).get("light", [])
        if len(entries) != len(corners) * len(lights):
            misses.append(f"{name}: {len(entries)} values of {len(corners) * len(lights)}")
        for _, corner, setting, value, _ in entries:
            state = verdict(rows[name], value)
            lines.append(f"| {name} | {limit_text(rows[name])} | {corner} | {light_text(setting)} "
                         f"| {number(value)} | {state} |")
            if state == "missed":
                misses.append(miss_text(name, f"{corner}, {light_text(setting)}", value,
                                        rows[name].get("unit", "")))
    return lines, misses


def corner_table(corners, names):
    lines = ["| Corner | Process | Resistors and capacitors | Supply | Temperature |",
             "|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        passives = corner.get("res", "typical")
        lines.append(f"| {name} | {corner['process']} | {passives} | {corner['vdd']:g} V "
                     f"| {corner['temp']:g} C |")
    return lines


def render(config_path, values, run, tree, date, version):
    corners, rows = read_config(config_path)
    crossing_rows = [name for name, row in rows.items()
                     if row.get("corners") == CROSSINGS and "at" not in row]
    light_rows = [name for name, row in rows.items() if "light" in row.get("at", {})]
    enable_rows = [name for name, row in rows.items() if row["figure"].startswith("ldenable.")]
    known = set(crossing_rows) | set(light_rows) | set(enable_rows)
    strays = sorted({entry[0] for entry in values} - known)
    if strays:
        raise RecordError(f"values for rows that the configuration does not hold: {strays}")

    crossing_lines, crossing_misses = table_by_corner(values, rows, crossing_rows, CROSSINGS)
    light_lines, light_misses = table_by_light(values, rows, light_rows)
    enable_corners = rows[enable_rows[0]]["corners"] if enable_rows else []
    enable_lines, enable_misses = table_by_corner(values, rows, enable_rows, enable_corners)
    misses = crossing_misses + light_misses + enable_misses

    blocks = [
        ["# Corner crossings"],
        ["The sign-off corners move the passives with the transistors (slow with high resistance "
         "and capacitance) and pair fast with cold and the high supply. The crossings below take "
         "the other combinations that the specification's ranges allow, and each block's "
         "shortest bench runs there once, outside CI, against the specification's limits."],
        corner_table(corners, CROSSINGS),
        [provenance("crossings", run, version, date, tree) + " The benches are those of "
         "signoff/henfiber_rx.toml (loop, tia, opamp, noise, startup, ld, ldloop) on the same "
         "deck files, and ldenable is run here alone. No mismatch samples were drawn, and the "
         "whole-receiver bit-error benches were not run at the crossings."],
        ["## Rows at the crossings"],
        crossing_lines,
        ["## Offset loop over the photocurrent"],
        ["The sink's gm follows its current, so the low cutoff moves with the average "
         "photocurrent. The loop bench sets the light with its `light` parameter (10 uA in the "
         "sign-off), swept here at the sign-off's slow-hot and fast-cold corners."],
        light_lines,
        ["## Light detect while en rises in the dark"],
        ["The ldenable bench raises en at 1 us with the supply on and no light, and reports the "
         "peak of ld over the next 39 us. The specification sets no limit here, so half the "
         "lowest supply (0.81 V) stands in for a false assertion."],
        enable_lines,
    ]
    footer = ("Written by tools/crossings_record.py from the run's spec/values.csv; "
              "`make crossings` rewrites it.")
    return compose(blocks, misses, "No figure of this run misses its row's limit.", footer), misses


def build(args):
    values = read_values(args.run / "spec" / "values.csv")
    return render(args.config.resolve(), values, f"signoff sim {shown_path(args.config)}",
                  args.tree, args.date, args.version)


def main(argv=None):
    return write_record("crossings_record", __doc__, ROOT / "design" / "crossings.toml",
                        ROOT / "doc" / "crossings.md", build, argv)


if __name__ == "__main__":
    sys.exit(main())
