"""The writer behind the records that `make crossings` and `make range` keep in doc/."""
import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RecordError(Exception):
    pass


def load_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None


def shown_path(path):
    """The configuration as the record names it, relative to the project where it can be."""
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def verdict(limits, value):
    low, high = limits.get("min"), limits.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(limits):
    low, high = limits.get("min"), limits.get("max")
    unit = limits.get("unit", "")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    return f"at most {high:g} {unit}".strip()


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def miss_text(name, where, value, unit):
    return f"{name} at {where}: {number(value)} {unit}".rstrip()


def row_table(rows, corners, value_of):
    """One line a row, one column a corner, each figure against its row's limit.

    value_of(row, corner) gives the figure, or None where the run left none.
    """
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    misses = []
    for row in rows:
        cells = []
        for corner in corners:
            value = value_of(row, corner)
            if value is None:
                cells.append("no value")
                misses.append(f"{row['name']} at {corner}: no value")
            elif verdict(row, value) == "missed":
                cells.append(f"{number(value)} (missed)")
                misses.append(miss_text(row["name"], corner, value, row.get("unit", "")))
            else:
                cells.append(number(value))
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + " |")
    return lines, misses


def misses_section(misses, none_text):
    """The body of a record's Misses section."""
    if not misses:
        return [none_text]
    return ["Each of these misses its row's limit, or gave no value, in this run:", "",
            *[f"- {miss}" for miss in misses]]


def compose(blocks, misses, none_text, footer):
    """The record's text: its blocks of lines, then the Misses section and the footer, each
    followed by one blank line."""
    blocks = [*blocks, ["## Misses"], misses_section(misses, none_text), [footer]]
    return "\n".join(line for block in blocks for line in (*block, ""))


def provenance(target, run, version, date, tree):
    return (f"Every figure here is from one `make {target}` run ({run}, {version}) made on "
            f"{date} on the tree of {tree}. The drawn core (rx_core) is simulated as extracted "
            "from its layout and every other block as its schematic.")


def record_arguments(description, config, out):
    """The command line that `make crossings` and `make range` give their records."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", type=Path, required=True, help="the sim's --out folder")
    parser.add_argument("--config", type=Path, default=config)
    parser.add_argument("--tree", required=True, help="the tree that was run, e.g. a commit")
    parser.add_argument("--date", required=True)
    parser.add_argument("--version", required=True, help="the signoff version")
    parser.add_argument("--out", type=Path, default=out)
    return parser


def write_record(name, description, config, out, build, argv=None):
    """Parses the command line, builds the record with build(args) -> (text, misses) and writes it.
    A record that cannot be built leaves the old file as it was and exits 1."""
    args = record_arguments(description, config, out).parse_args(argv)
    try:
        text, misses = build(args)
    except RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"{args.out}: {len(misses)} misses")
    return 0
