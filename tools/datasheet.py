#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a sign-off run folder (make datasheet)."""
import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

from henfiber_meas.ber import measure_ber  # noqa: E402
from henfiber_meas.data import MeasurementError, read_bits, read_table  # noqa: E402

CONFIGS = {"henfiber_rx": "signoff/henfiber_rx.toml", "rx_core": "signoff/rx_core.toml"}
HEADER = ["row", "where", "value", "unit", "netlist"]

UI = 10e-9
BER_WINDOW = (300, 553)         # as in the ber bench's post
NOISY_WINDOW = (30, 156)        # the model bench's noisy record at 3 uA
OFFSET_LIMIT_UA = 1.0
PLOT_SIZE = (6.4, 4.2)          # 640 by 420 px at 100 dpi
PLOT_BYTES = 80_000

# acquisition benches: the moment that bit 0 of the pattern is sent
ACQUISITION = [
    ("ber", "after en rises", "en rises at 0 with the light already on"),
    ("powerup", "after power-up", "the supply reaches 90 % of its 1 us ramp with en tied high"),
    ("acquire", "after light arrives", "the light arrives at 4.2 us on a receiver enabled at 0 and "
     "settled in the dark, its clock held low so that it stays awake"),
    ("wake", "after light wakes it", "the light arrives at 9 us on a receiver that fell asleep "
     "after the dwell"),
]

# rows whose bench prints more than one figure at a corner
SEVERAL = {"core_peaking": "signal TIA, then reference TIA"}


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    row: str
    where: str
    corner: str
    setting: str
    value: float
    unit: str
    netlist: str


# configurations

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(path, root=ROOT):
    """Corners and rows of a configuration and the file it includes, in file order."""
    path = Path(root) / path
    config = read_toml(path)
    corners, rows = [], []
    if "include" in config:
        included = read_toml(Path(root) / config["include"])
        corners += included.get("corner", [])
        rows += included.get("spec", [])
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"{path}: a row has no {key}")
    return {corner["name"]: corner for corner in corners}, {row["name"]: row for row in rows}


def row_corners(row, corners):
    return row.get("corners", list(corners))


# benches whose figures hold the link model against the transistors
MODEL_BENCHES = ("model", "model_noise")
LOGIC_BENCHES = {"ctl": "controller RTL, Icarus", "ctl_flow": "controller routed by the stock flow"}


def source(config_name, row):
    if config_name == "rx_core":
        return "extracted core"
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    return "extracted core + schematic"


# values.csv

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(
            f"{path}: header is {lines[0] if lines else 'missing'}, expected {','.join(HEADER)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}: line {line_number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        place = where.split(",")[0].split()
        if not row or not place:
            raise DatasheetError(f"{path}: line {line_number} names no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {line_number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {line_number}: value is {text}")
        values.append(Value(row, where, place[0], " ".join(place[1:]), value, unit, netlist))
    return values


def read_pending(path):
    """{(configuration, row): reason} of the spec rows in signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{line_number}: {key} has no reason")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            pending[parts[0], parts[2]] = reason.strip()
    return pending


def check_values(values, corners, rows, path, pending=()):
    """Every row of the configuration at every one of its corners, and nothing else. A pending
    row may have no figure at all."""
    for entry in values:
        if entry.row not in rows:
            raise DatasheetError(f"{path}: row {entry.row} is not in the configuration")
        unit = rows[entry.row].get("unit", "")
        if entry.unit != unit:
            raise DatasheetError(
                f"{path}: row {entry.row} at {entry.where} is in {entry.unit!r}, the limit in {unit!r}")
        if entry.corner not in corners:
            raise DatasheetError(f"{path}: row {entry.row} at unknown corner {entry.corner}")
    for name, row in rows.items():
        if name in pending and not any(entry.row == name for entry in values):
            continue
        settings = 1
        for choices in row.get("at", {}).values():
            settings *= len(choices) if isinstance(choices, list) else 1
        for corner in row_corners(row, corners):
            found = [entry for entry in values if entry.row == name and entry.corner == corner]
            if not found:
                raise DatasheetError(f"{path}: no figure for row {name} at {corner}")
            if "at" in row and len(found) != settings:
                raise DatasheetError(
                    f"{path}: row {name} has {len(found)} figures at {corner}, not {settings}")


def lookup(values, row, corner):
    """The one figure of a row at a corner."""
    found = [entry.value for entry in values if entry.row == row and entry.corner == corner]
    if not found:
        raise DatasheetError(f"no figure for row {row} at {corner}")
    if len(found) > 1:
        raise DatasheetError(f"row {row} has {len(found)} figures at {corner}, expected one")
    return found[0]


def worst_corner(values, row, corners):
    """The corner with the least figure of row; the first of equals in corner order."""
    return min(corners, key=lambda corner: (lookup(values, row, corner), corners.index(corner)))


def row_for_figure(rows, figure):
    names = [name for name, row in rows.items() if row["figure"] == figure]
    if not names:
        raise DatasheetError(f"no row judges the figure {figure}")
    return names[0]


# printed figures

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def read_printed(path):
    """The `name = number` lines of a post's output; any other line is a note."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    found = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if " = " not in line:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{line_number}: not a figure line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    return found


def offset_conditions(row, corners):
    """Folder names of the offset row's conditions, as signoff writes them."""
    settings = row.get("at", {})
    temps = settings.get("temp", [None])
    vdds = settings.get("vdd", [None])
    temps = temps if isinstance(temps, list) else [temps]
    vdds = vdds if isinstance(vdds, list) else [vdds]
    names = []
    for corner in row_corners(row, corners):
        for temp in temps:
            for vdd in vdds:
                name = corner
                if temp is not None:
                    name += f"_temp_{temp:g}"
                if vdd is not None:
                    name += f"_vdd_{vdd:g}"
                names.append(name)
    return names


def offset_samples(offset_dir, samples, conditions):
    """offset_ua of every sample of every condition, in the order given."""
    offset_dir = Path(offset_dir)
    if not offset_dir.is_dir():
        raise DatasheetError(f"{offset_dir}: no such folder")
    found = {condition: {} for condition in conditions}
    for folder in sorted(offset_dir.iterdir()):
        match = re.fullmatch(r"(.+)_sample_(\d+)", folder.name)
        if not match or match.group(1) not in found:
            raise DatasheetError(f"{folder}: not a sample folder of {', '.join(conditions)}")
        printed = read_printed(folder / "post.log")
        if "offset_ua" not in printed:
            raise DatasheetError(f"{folder / 'post.log'}: no offset_ua")
        found[match.group(1)][int(match.group(2))] = printed["offset_ua"]
    for condition, by_sample in found.items():
        if sorted(by_sample) != list(range(1, samples + 1)):
            raise DatasheetError(
                f"{offset_dir}: {condition} has {len(by_sample)} samples, not 1 to {samples}")
    return {condition: np.array([by_sample[k] for k in range(1, samples + 1)])
            for condition, by_sample in found.items()}


def condition_text(condition):
    """'ss_cold_temp_0_vdd_1.62' reads 'ss_cold, 0 C, 1.62 V'."""
    match = re.fullmatch(r"(.+)_temp_(-?[\d.]+)_vdd_([\d.]+)", condition)
    if not match:
        return condition
    return f"{match.group(1)}, {match.group(2)} C, {match.group(3)} V"


# README parts

def readme_parts(path):
    """The block diagram and the port table."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()
    diagram = re.search(r"^```\n(.*?)^```$", text, re.S | re.M)
    if not diagram:
        raise DatasheetError(f"{path}: no block diagram")
    ports = re.search(r"^## Ports\n\n((?:\|.*\n)+)", text, re.M)
    if not ports:
        raise DatasheetError(f"{path}: no port table under '## Ports'")
    return diagram.group(1).rstrip("\n"), ports.group(1).rstrip("\n")


def readme_sleep_tables(path):
    """The modes table and the branch-by-branch sleep current, the first two tables under
    '## Sleep mode', each with the paragraph just above it."""
    text = Path(path).read_text()
    section = re.search(r"^## Sleep mode\n(.*?)(?=^## )", text, re.S | re.M)
    if not section:
        raise DatasheetError(f"{path}: no section '## Sleep mode'")
    tables = re.findall(r"((?:^\|.*\n)+)", section.group(1), re.M)
    if len(tables) < 2:
        raise DatasheetError(f"{path}: fewer than two tables under '## Sleep mode'")
    return [table.rstrip("\n") for table in tables[:2]]


# numbers and limits

def number(value, row=None):
    if row is not None and row.get("statistic") == "mean":
        return f"{value:.2f}"
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    statistic = row.get("statistic")
    if statistic == "mean":
        return f"at least {low:g} of {row['samples']} samples"
    if low is not None and high is not None:
        bound = f"{low:g} to {high:g} {unit}".strip()
    elif low is not None:
        bound = f"at least {low:g} {unit}".strip()
    else:
        bound = f"at most {high:g} {unit}".strip()
    if statistic:
        bound = f"{statistic} {bound} over {row['samples']} samples"
    return bound


def within(row, value):
    low, high = row.get("min"), row.get("max")
    return not ((low is not None and value < low) or (high is not None and value > high))


def setting_text(setting):
    words = []
    for part in setting.split():
        name, _, text = part.partition("=")
        words.append({"temp": f"{text} C", "vdd": f"{text} V"}.get(name, f"{name} {text}"))
    return ", ".join(words)


def corner_cell(entries, row):
    if not entries:
        return "-"
    if len(entries) == 1:
        return number(entries[0].value, row)
    cells = []
    for entry in entries:
        text = number(entry.value, row)
        if entry.setting:
            text += f" ({setting_text(entry.setting)})"
        cells.append(text)
    return ", ".join(cells)


# plots

def plotting():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path, stamp):
    plt = plotting()
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": stamp})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than {PLOT_BYTES}")


def eye_traces(table, vdd, window):
    """dout and, where the table holds it, the limiter output, each folded over 2 UI.

    The bit comparison of dout gives the latency, and each trace is centred on its own crossings,
    because dout lags the limiter by the output buffer's delay."""
    from henfiber_meas.ber import circular_mean_phase
    from henfiber_meas.eyeplot import fold
    from henfiber_meas.waveform import crossings

    time = table.time()
    bits = read_bits(ROOT / "tests" / "cases" / "prbs7.bits")
    result = measure_ber(time, table.column("v(dout)"), table.column("idd"), bits, UI,
                         window[0], window[1], vdd)
    traces = {"v(dout)": fold(time, table.column("v(dout)"), result, UI)}
    if "limiter" in table.names:
        limiter = table.column("limiter")
        edges, _ = crossings(time, limiter, 0.0)
        start = result.t0 + window[0] * UI
        seen = edges[(edges >= start) & (edges < start + (window[1] - window[0] + 1) * UI)]
        phase = circular_mean_phase(seen - result.t0, UI)
        if phase is None:
            raise DatasheetError(f"{table.source}: the limiter output never crosses 0 V")
        centred = replace(result, centre=float(np.mod(phase + UI / 2, UI)))
        traces["limiter"] = fold(time, limiter, centred, UI)
    return result, traces


def plot_eye(run, corner, vdd, out, stamp):
    from matplotlib.collections import LineCollection

    table = read_table(run / "henfiber_rx" / "spec" / "ber" / corner / "ber.dat")
    result, traces = eye_traces(table, vdd, BER_WINDOW)
    if "limiter" not in traces:
        raise DatasheetError(f"{table.source}: no column 'limiter'")
    limiter = traces["limiter"]
    limiter_source = (f"the same record (henfiber_rx/spec/ber/{corner}/ber.dat), "
                      f"bits {BER_WINDOW[0]} to {BER_WINDOW[1]}")

    plt = plotting()
    figure, (left, right) = plt.subplots(1, 2, figsize=PLOT_SIZE)
    left.add_collection(LineCollection(traces["v(dout)"], linewidths=0.5, colors="tab:blue",
                                       alpha=0.3))
    left.axhline(vdd / 2, color="grey", linewidth=0.8, linestyle="--")
    left.set_ylim(-0.1 * vdd, 1.1 * vdd)
    left.set_ylabel("v(dout) (V)")
    left.set_title(f"dout, eye {result.eye_ui:.3f} UI", fontsize=10)
    millivolts = [trace * [1, 1e3] for trace in limiter]
    swing = max(np.abs(trace[:, 1]).max() for trace in millivolts)
    right.add_collection(LineCollection(millivolts, linewidths=0.5, colors="tab:green", alpha=0.3))
    right.axhline(0, color="grey", linewidth=0.8, linestyle="--")
    right.set_ylim(-1.15 * swing, 1.15 * swing)
    right.set_ylabel("limiter output, differential (mV)")
    right.set_title("limiter output", fontsize=10)
    for axes in (left, right):
        axes.axvline(1.0, color="grey", linewidth=0.8, linestyle=":")
        axes.set_xlim(0, 2)
        axes.set_xlabel("time (UI)")
    figure.suptitle(f"Eye at {corner}, extracted core", fontsize=11)
    save(figure, out, stamp)
    return result, limiter_source


def model_table(run, corner, name):
    return read_table(run / "henfiber_rx" / "spec" / "model" / corner / name)


def plot_transimpedance(run, corners, out, stamp):
    plt = plotting()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in corners:
        table = model_table(run, corner, "front_z.dat")
        magnitude = np.hypot(table.column("z_re"), table.column("z_im"))
        axes.loglog(table.frequency(), magnitude / 1e3, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z| (kOhm)")
    axes.set_title("Transimpedance, photodiode terminal to limiter output, 10 uA", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, out, stamp)


def plot_noise(run, corners, out, stamp):
    plt = plotting()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner in corners:
        table = model_table(run, corner, "front_noise.dat")
        axes.loglog(table.frequency(), table.column("inoise_spectrum") * 1e12, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.set_title("Input-referred noise density at the photodiode terminal, 10 uA", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, out, stamp)


def ber_curves(run, corners, currents):
    from henfiber_model.params import ModelError, read_params
    from henfiber_model.predict import ber_curve

    curves = {}
    for corner in corners:
        try:
            params = read_params(run / "henfiber_rx" / "spec" / "model" / corner / "model.params")
            curves[corner] = ber_curve(params, currents)
        except ModelError as error:
            raise DatasheetError(str(error)) from None
    return curves


def plot_ber(run, corners, out, stamp, points):
    """points: (average photocurrent in uA, bits compared, run, {corner: wrong bits}) of each
    transistor run; a run with no error at any corner is drawn as a bound at one bit."""
    currents = np.logspace(np.log10(0.5e-6), np.log10(10e-6), 80)
    plt = plotting()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner, rates in ber_curves(run, corners, currents).items():
        axes.semilogy(currents * 1e6, np.maximum(rates, 1e-300), label=f"model, {corner}")
    axes.axhline(1e-9, color="grey", linewidth=0.8, linestyle="--")
    for (current, bits, name, errors), marker in zip(points, "v^<>"):
        if not any(errors.values()):
            axes.plot([current], [1 / bits], marker=marker, markersize=9, color="black",
                      linestyle="none", label=f"{name}, 0 in {bits} bits (bound)")
            continue
        for corner, count in errors.items():
            axes.plot([current], [max(count, 0.5) / bits], marker="o", linestyle="none",
                      label=f"{name}, {corner}, {number(count)} in {bits} bits")
    axes.set_ylim(1e-15, 1)
    axes.set_xlim(0.5, 10.5)
    axes.set_xlabel("average photocurrent (uA)")
    axes.set_ylabel("bit error rate")
    axes.set_title("Bit error rate at 100 Mb/s, PRBS7, 10 dB extinction", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="center right")
    save(figure, out, stamp)


def plot_offset(samples, out, stamp):
    plt = plotting()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    everything = np.concatenate(list(samples.values()))
    reach = max(1.2 * OFFSET_LIMIT_UA, np.abs(everything).max() * 1.05)
    bins = np.linspace(-reach, reach, 49)
    for condition, offsets in samples.items():
        axes.hist(offsets, bins=bins, histtype="step", linewidth=1.2,
                  label=condition_text(condition))
    for side in (-1, 1):
        axes.axvline(side * OFFSET_LIMIT_UA, color="red", linewidth=1, linestyle="--")
    axes.set_xlabel("residual input offset (uA)")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset over {len(everything) // len(samples)} mismatch samples, "
                   f"limit {OFFSET_LIMIT_UA:g} uA", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, out, stamp)


def split_ramp(table):
    from henfiber_meas.cli import split_ramp as split

    try:
        return split(table, "v(light)", "v(ld)")
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def rate_at(time, current, level):
    """The ramp's rate in nA/us between the two points on either side of level, on the way up."""
    index = int(np.searchsorted(current, level))
    if index == 0 or index == len(current):
        raise DatasheetError(f"the ramp does not pass {level * 1e6:.3g} uA on its way up")
    return (current[index] - current[index - 1]) / (time[index] - time[index - 1]) * 1e3


def plot_ld(run, vdd, assert_ua, release_ua, out, stamp):
    """The ramp's top in uA and its rate across the assert in nA/us come back for the text."""
    table = read_table(run / "henfiber_rx" / "spec" / "ld" / "tt" / "ramp.dat")
    up_x, up_y, down_x, down_y = split_ramp(table)
    time = table.time()
    plt = plotting()
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    axes.plot(up_x * 1e6, up_y, label="light rising")
    axes.plot(down_x * 1e6, down_y, linestyle="--", label="light falling")
    axes.axhline(vdd / 2, color="grey", linewidth=0.8, linestyle=":")
    for level, name in ((assert_ua, "assert"), (release_ua, "release")):
        axes.axvline(level, color="grey", linewidth=0.8)
        axes.annotate(f"{name} {level:.2f} uA", (level, 0.55 * vdd), rotation=90,
                      ha="right", va="center", fontsize=8)
    axes.set_xlabel("average photocurrent (uA)")
    axes.set_ylabel("v(ld) (V)")
    axes.set_title("Light detect over a slow ramp, tt", fontsize=10)
    axes.legend(loc="center right")
    save(figure, out, stamp)
    return up_x[-1] * 1e6, rate_at(time[:len(up_x)], up_x, assert_ua * 1e-6)


def model_printed(run, corner):
    """The figures that the model bench printed at a corner."""
    return read_printed(run / "henfiber_rx" / "spec" / "model" / corner / "command.log")


def printed(figures, name, where):
    if name not in figures:
        raise DatasheetError(f"{where}: no {name} printed")
    return figures[name]


def rate_table(receiver, model, corners):
    """The same circuit at both data rates, on transistors and in the model."""
    lines = ["| Corner | Eye at 100 Mb/s | Eye at 150 Mb/s | Errors at 150 Mb/s "
             "| Model's eye at 100 Mb/s | Model's eye at 150 Mb/s |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        where = f"model bench at {corner}"
        lines.append(
            f"| {corner} | {number(lookup(receiver, 'eye', corner))} UI "
            f"| {number(lookup(receiver, 'eye150', corner))} UI "
            f"| {number(lookup(receiver, 'ber150_corners', corner))} of 254 bits "
            f"| {number(printed(model[corner], 'eye_100m_model_ui', where))} UI "
            f"| {number(printed(model[corner], 'eye_150m_ui', where))} UI |")
    return lines


def range_table(receiver, model, sensitivity, corners, compared):
    """Bit errors on transistors from 3 to 63 uA average, against the model's sensitivity."""
    noisy_bits = NOISY_WINDOW[1] - NOISY_WINDOW[0] + 1
    lines = ["| Corner | Model, error rate of 1e-9 at | 3 uA with the input noise, model bench "
             "| 3 uA, ber3 | 10 uA, ber | 10 uA, powerup_ber | 10 uA, acquire_ber "
             "| 63 uA at 6 dB, ber63 |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        where = f"model bench at {corner}"
        noisy = printed(model[corner], "transistor_errors_noisy", where)
        cells = [f"{number(sensitivity[corner])} uA",
                 f"{number(noisy)} of {noisy_bits} bits wrong, eye "
                 f"{number(printed(model[corner], 'eye_noisy_transistor_ui', where))} UI"]
        cells += [f"{number(lookup(receiver, name, corner))} of {compared} bits wrong"
                  for name in ("ber3", "ber", "powerup_ber", "acquire_ber")]
        cells.append(f"{number(lookup(receiver, 'ber63', corner))} of {compared} bits wrong, eye "
                     f"{number(lookup(receiver, 'eye63', corner))} UI")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


# the document

def figure_table(configs, values, pending=None):
    """The electrical characteristics, one line a row, one column a corner."""
    pending = pending or {}
    corner_names = list(configs["henfiber_rx"][0])
    lines = ["| Row | Parameter | Limit | " + " | ".join(corner_names) + " | Source | Run | Status |",
             "|---|---|---|" + "---|" * len(corner_names) + "---|---|---|"]
    for config_name, (corners, rows) in configs.items():
        for name, row in rows.items():
            entries = [entry for entry in values[config_name] if entry.row == name]
            cells = [corner_cell([entry for entry in entries if entry.corner == corner], row)
                     for corner in corner_names]
            missed = sorted({entry.corner for entry in entries if not within(row, entry.value)},
                            key=corner_names.index)
            status = "met" if not missed else "missed at " + ", ".join(missed)
            if (config_name, name) in pending:
                status = f"pending: {pending[config_name, name]}"
            label = f"{name} (stretch)" if row.get("stretch") else name
            lines.append(f"| {label} | {row.get('about', '')} | {limit_text(row)} | "
                         + " | ".join(cells)
                         + f" | {source(config_name, row)} | {config_name} | {status} |")
    return lines


def corner_table(corners):
    lines = ["| Corner | Process | Resistors and capacitors | Supply | Temperature |",
             "|---|---|---|---|---|"]
    for name, corner in corners.items():
        lines.append(f"| {name} | {corner['process']} | {corner.get('res', 'typical')} "
                     f"| {corner['vdd']:g} V | {corner['temp']:g} C |")
    return lines


def printed_figure(path, name):
    printed = read_printed(path)
    if name not in printed:
        raise DatasheetError(f"{path}: no {name} printed")
    return printed[name]


def acquisition_table(run, ldtime_run, corners):
    """Acquisition from the sign-off run's posts, light detect's times from the ldtime run."""
    lines = ["| Corner | " + " | ".join(label[0].upper() + label[1:] for _, label, _ in ACQUISITION)
             + " | ld asserted after light arrives | ld released after light goes |",
             "|---|" + "---|" * (len(ACQUISITION) + 2)]
    for corner in corners:
        cells = []
        for bench, _, _ in ACQUISITION:
            post = run / "henfiber_rx" / "spec" / bench / corner / "post.log"
            cells.append(f"{number(printed_figure(post, 'acquire_ns'))} ns")
        post = ldtime_run / "spec" / "ldtime" / corner / "post.log"
        cells.append(f"{number(printed_figure(post, 'ld_assert_us'))} us")
        cells.append(f"{number(printed_figure(post, 'ld_release_us'))} us")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def wake_table(run, corners):
    """Sleep current, time asleep, wake time and valid from the wake bench's posts."""
    lines = ["| Corner | Supply current asleep | Asleep before the light | Wake | First right bit "
             "| Bits with valid low | dout edges asleep |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        post = run / "henfiber_rx" / "spec" / "wake" / corner / "post.log"
        lines.append(
            f"| {corner} | {number(printed_figure(post, 'sleep_ua'))} uA "
            f"| {number(printed_figure(post, 'asleep_us'))} us "
            f"| {number(printed_figure(post, 'wake_ns'))} ns "
            f"| {number(printed_figure(post, 'acquire_ns'))} ns "
            f"| {number(printed_figure(post, 'valid_low_bits'))} "
            f"| {number(printed_figure(post, 'dout_edges_asleep'))} |")
    return lines


def offset_table(samples, limit):
    lines = [f"| Condition | Least | Greatest | Sigma | Within {limit:g} uA |", "|---|---|---|---|---|"]
    for condition, offsets in samples.items():
        inside = int(np.count_nonzero(np.abs(offsets) <= limit))
        lines.append(f"| {condition_text(condition)} | {offsets.min():.2f} uA | "
                     f"{offsets.max():.2f} uA | {offsets.std(ddof=1):.3f} uA | {inside} of {len(offsets)} |")
    return lines


def render(run, run_name, ldtime_run, ldtime_name, out_dir, root=ROOT):
    try:
        write_datasheet(Path(run), run_name, Path(ldtime_run), ldtime_name, Path(out_dir), root)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def write_datasheet(run, run_name, ldtime_run, ldtime_name, out_dir, root):
    run = Path(run)
    out_dir = Path(out_dir)
    if not run_name.strip():
        raise DatasheetError("the run needs a name (RUN_NAME), so that every figure can cite it")
    if not ldtime_name.strip():
        raise DatasheetError("the light-detect timing run needs a name (LDTIME_NAME)")
    for config_name in CONFIGS:
        if not (run / config_name).is_dir():
            raise DatasheetError(f"{run / config_name}: no such folder")
    if not (ldtime_run / "spec" / "ldtime").is_dir():
        raise DatasheetError(f"{ldtime_run / 'spec' / 'ldtime'}: no such folder (make ldtime)")

    configs = {name: read_config(path, root) for name, path in CONFIGS.items()}
    pending = read_pending(Path(root) / "signoff" / "pending")
    values = {}
    for name, (corners, rows) in configs.items():
        path = run / name / "spec" / "values.csv"
        values[name] = read_values(path)
        check_values(values[name], corners, rows, path,
                     {row for config, row in pending if config == name})
    diagram, ports = readme_parts(Path(root) / "README.md")
    modes, sleep_branches = readme_sleep_tables(Path(root) / "README.md")

    corners, rows = configs["henfiber_rx"]
    corner_names = list(corners)
    receiver = values["henfiber_rx"]
    rerun = 'Rerun make datasheet RUN=FOLDER RUN_NAME="NAME" to rewrite it.'
    stamp = f"written by tools/datasheet.py from {run_name}. {rerun}"
    plots = out_dir / "plots"
    plots.mkdir(parents=True, exist_ok=True)

    # figures from the run
    worst = worst_corner(receiver, "eye", corner_names)
    eye_result, limiter_source = plot_eye(run, worst, corners[worst]["vdd"], plots / "eye.png", stamp)
    plot_transimpedance(run, corner_names, plots / "transimpedance.png", stamp)
    plot_noise(run, corner_names, plots / "noise.png", stamp)
    compared = BER_WINDOW[1] - BER_WINDOW[0] + 1
    transistor_rows = ["ber3", "ber", "powerup_ber", "acquire_ber", "ber63"]
    errors = {(name, corner): lookup(receiver, name, corner)
              for name in transistor_rows for corner in corner_names}
    wrong = [f"{number(count)} in {name} at {corner}"
             for (name, corner), count in errors.items() if count]
    offset_row = rows["offset"]
    samples = offset_samples(run / "henfiber_rx" / "spec" / "offset", offset_row["samples"],
                             offset_conditions(offset_row, corners))
    ld_assert = lookup(receiver, "ld_assert", "tt")
    ld_release = ld_assert - lookup(receiver, "ld_hyst", "tt")
    ramp_top, ramp_rate = plot_ld(run, corners["tt"]["vdd"], ld_assert, ld_release,
                                  plots / "ld.png", stamp)
    plot_offset(samples, plots / "offset.png", stamp)

    sensitivity_row = row_for_figure(rows, "model.sens_1e9_ua")
    sensitivity = {corner: lookup(receiver, sensitivity_row, corner) for corner in corner_names}
    weakest = max(corner_names, key=lambda corner: (sensitivity[corner], -corner_names.index(corner)))
    acquisition_lines = acquisition_table(run, ldtime_run, corner_names)
    model = {corner: model_printed(run, corner) for corner in corner_names}
    rate_lines = rate_table(receiver, model, corner_names)
    range_lines = range_table(receiver, model, sensitivity, corner_names, compared)
    noisy_bits = NOISY_WINDOW[1] - NOISY_WINDOW[0] + 1
    plot_ber(run, corner_names, plots / "ber.png", stamp, [
        (3, noisy_bits, "3 uA with input noise",
         {corner: printed(model[corner], "transistor_errors_noisy", f"model bench at {corner}")
          for corner in corner_names}),
        (3, compared, "ber3, noiseless", {corner: errors["ber3", corner] for corner in corner_names}),
        (10, compared, "ber, noiseless", {corner: errors["ber", corner] for corner in corner_names}),
    ])
    text = [
        f"<!-- {stamp} -->",
        "# henfiber-rx datasheet",
        "",
        "henfiber-rx is a 100 Mb/s receiver front end for plastic optical fibre in SKY130. The "
        "current of an N-well/P-substrate photodiode goes in, and a CMOS data bit (dout) and a "
        "light-detect flag (ld) come out. Two matched shunt-feedback TIAs see the photodiode and "
        "a dark dummy, three resistively loaded limiter stages amplify their difference, and an "
        "offset loop steers a sink at the reference input so that both inputs carry the average "
        "photocurrent. Light detect weighs the average photocurrent against the idet reference. "
        "While no light arrives the receiver sleeps with light detect alive, under a small "
        "controller clocked by the host, and light wakes it within the same 300-bit window as en.",
        "",
        "```",
        diagram,
        "```",
        "",
        "## Pins",
        "",
        ports,
        "",
        "## Operating conditions",
        "",
        "The testbenches apply these conditions, and a row or plot that departs from them "
        "says so.",
        "",
        "| Parameter | Value |",
        "|---|---|",
        "| Supply | 1.62 to 1.98 V, 1.8 V typical |",
        "| Temperature | 0 to 70 C |",
        "| Data | PRBS7 at 100 Mb/s, NRZ, 0.5 ns optical edges (150 Mb/s in the ber150 bench) |",
        "| Photocurrent | 10 uA average at 10 dB extinction (18.2 uA for a one, 1.8 uA for a zero) |",
        "| Photodiode | bench model of 7.6 pF, 0.1 A/W and a 113 MHz pole, with a matched dark dummy at pdref |",
        "| ibias | 20 uA into the pin, from a source with 10 MOhm and 1 pF to ground |",
        "| idet | 6 uA into the pin, from a source with 10 MOhm and 1 pF to ground |",
        "| Loads | dout, ld and valid each drive a sky130_fd_sc_hd__buf_2 input and 20 fF |",
        "| clk | 25 MHz with 1 ns edges through 50 Ohm; held low in the acquire and ber3 benches |",
        "| Supply and ground | through 1 Ohm each in the bit-error testbenches |",
        "",
        "The corners move the resistors and capacitors with the transistors, slow with high "
        "values and fast with low ones.",
        "",
        *corner_table(corners),
        "",
        "## Electrical characteristics",
        "",
        f"Every figure in this table is from {run_name}. The Run column names the configuration, "
        "signoff/henfiber_rx.toml or signoff/rx_core.toml, whose run in that folder made it, "
        "and each row's limit and unit are that configuration's. The Source column says what "
        "was simulated. \"model\" is the link model fitted to the front end's own runs at the "
        "corner, \"extracted core\" is the drawn core alone (both TIAs, their bias and the offset "
        "op-amp) as extracted from its layout, and \"extracted core + schematic\" is the whole "
        "receiver with that extracted core, its parallel fingers merged, and every other block as "
        "its schematic, with junction areas and estimated wire loads. signoff labels all of the "
        "whole-receiver rows \"schematic\" in its netlist column, because not every block is "
        "drawn. The sleep controller's rows come from its RTL in Icarus and from its layout as "
        "the kit's stock OpenROAD flow routed it. A dash is a corner that the row does not name, "
        "and a stretch row gates nothing.",
        "",
        *figure_table(configs, values, pending),
        "",
        "Where a corner holds two figures, they are in the order that the bench prints them "
        "(" + ", ".join(f"{name}: {order}" for name, order in SEVERAL.items()) + "). The offset "
        "figure is the share of samples within its limit at each temperature.",
        "",
        "## Data rates",
        "",
        "The same circuit carries 100 and 150 Mb/s, with no rate pin. The ber150 bench is the "
        "ber bench with the pattern at 150 Mb/s, and both compare bits "
        f"{BER_WINDOW[0]} to {BER_WINDOW[1]} after en rises. The model's eyes are its periodic "
        "predictions at each rate from the parameters that the model bench fitted at the corner. "
        f"Every figure is from {run_name}.",
        "",
        *rate_lines,
        "",
        "## Photocurrent range",
        "",
        f"The low end of the range is where the model predicts a bit error rate of 1e-9. It is "
        f"highest at {weakest}, {number(sensitivity[weakest])} uA, against the specification's "
        f"stretch goal of at most {rows[sensitivity_row]['max']:g} uA. The transistor run that "
        "bounds this figure is the model bench's record at 3 uA average with the receiver's own "
        "input-referred noise injected at pd as a seeded current, sized from the front end's "
        f".noise at the corner. It compares bits {NOISY_WINDOW[0]} to {NOISY_WINDOW[1]}, so it "
        "can only show that the error rate at 3 uA is not far above 1e-2, and the model's 1e-9 "
        "rests on the model's noise. The ber3, ber, powerup and acquire benches run noiseless "
        "devices at 3 and 10 uA, and ber63 runs the link's strongest signal, 63 uA at 6 dB "
        "extinction (25.2 and 100.8 uA). "
        + (f"None of them made an error in {compared} bits at any corner. " if not wrong else
           f"They made errors in {compared} bits ({', '.join(wrong)}). ")
        + "The same 63 uA at 10 dB extinction is recorded outside CI in doc/range.md "
        "(\"Receiver at the link's strongest signal\"), with the tree that it names.",
        "",
        *range_lines,
        "",
        "## Acquisition and light detect",
        "",
        "Each bit-error bench sends the pattern's bit 0 at a known moment (t0) and counts errors "
        f"in bits {BER_WINDOW[0]} to {BER_WINDOW[1]}. Acquisition is the time from t0 to the end "
        "of the last wrong bit, when every bit from bit 0 on is decided at the latency and "
        "sampling phase that the compared window found. It is 0 when no bit is wrong, and a "
        "whole number of UI otherwise. Bit 0 is sent at these moments:",
        "",
        *[f"- in the {bench} bench, when {about}" for bench, _, about in ACQUISITION],
        "",
        "Light detect's times come from another run, " + ldtime_name + ", of the bench ldtime "
        "(design/range.toml, `make ldtime`). en rises at 0 in the dark with the clock running, "
        "the receiver falls asleep after the dwell, 10 uA of light arrives at 9 us and goes at "
        "39 us, and each time runs from the light's step to ld's crossing of half the supply, "
        "so the assert is read asleep and the release awake. The light is the pattern's average "
        "without the pattern, since light detect reads the average through its taps.",
        "",
        *acquisition_lines,
        "",
        "## Sleep and wake",
        "",
        "The receiver has three modes, which the controller sets from en, the power-on reset, ld "
        "and the host clock:",
        "",
        modes,
        "",
        "Asleep in the dark, its supply current from vdd divides as follows (in uA, from an "
        "operating point of the analog level with the schematic core, `signoff sim "
        "design/sleep.toml sleep_op`, the run that README.md names, with the reference pins' own "
        "currents apart):",
        "",
        sleep_branches,
        "",
        "The wake bench enables the receiver at 0 in the dark with the clock running, and the "
        "dwell puts it to sleep. Its supply current is read asleep over 8.5 to 9 us, and at 9 us "
        "PRBS7 at 10 uA arrives. The wake time runs from the light's arrival to the sleep line's "
        f"fall, and the valid column counts the compared bits {BER_WINDOW[0]} to "
        f"{BER_WINDOW[1]} during which valid was low. Every figure is from {run_name}.",
        "",
        *wake_table(run, corner_names),
        "",
        "## Plots",
        "",
        "### Eye",
        "",
        "![eye at dout and at the limiter output](plots/eye.png)",
        "",
        f"Both panels are from {run_name}, at {worst}, the corner with the narrowest eye at dout "
        f"({number(eye_result.eye_ui)} UI over bits {BER_WINDOW[0]} to {BER_WINDOW[1]}). dout "
        f"is from the ber bench, and the limiter's differential output is from {limiter_source}. "
        "Each panel is centred on its own crossings, since dout lags the limiter by the output "
        "buffer's delay.",
        "",
        "### Transimpedance",
        "",
        "![transimpedance against frequency](plots/transimpedance.png)",
        "",
        "The model bench made these curves at every corner (front_z.dat) in "
        f"{run_name}. They run from the photodiode's terminal to the limiter output, with the "
        "offset loop closed at 10 uA.",
        "",
        "### Input noise",
        "",
        "![input-referred noise density](plots/noise.png)",
        "",
        "The model bench made these densities at every corner (front_noise.dat) in "
        f"{run_name}. They are referred to the photodiode's terminal.",
        "",
        "### Bit error rate",
        "",
        "![bit error rate against average photocurrent](plots/ber.png)",
        "",
        "The curves are the model's at each corner, from the parameters that the model bench "
        f"fitted (model.params) in {run_name}. The markers are transistor runs of the same "
        "run: the model bench's 3 uA record with the input noise injected "
        f"({noisy_bits} bits), and the noiseless ber3 and ber benches ({compared} bits). A run "
        "with no wrong bit at any corner is drawn at one bit as an upper bound, not a measured "
        "rate, and a corner with errors is drawn at its count.",
        "",
        "### Offset",
        "",
        "![residual input offset over mismatch](plots/offset.png)",
        "",
        f"The offset bench made these {offset_row['samples']} mismatch samples at each "
        f"condition in {run_name}. The dashed lines are the limit of {OFFSET_LIMIT_UA:g} uA.",
        "",
        *offset_table(samples, OFFSET_LIMIT_UA),
        "",
        "### Light detect",
        "",
        "![ld against the average photocurrent, up and down](plots/ld.png)",
        "",
        f"The ld bench made this ramp at tt in {run_name}, from 0 to {ramp_top:g} uA and back, "
        f"at {ramp_rate:.3g} nA/us across the thresholds. ld asserts at {ld_assert:.2f} uA and releases at "
        f"{ld_release:.2f} uA.",
        "",
        "### Layout",
        "",
        "![rx_core layout](rx_core_layout.png)",
        "",
        "The drawn core is the picture that tools/layout_png.py made from build/layout/rx_core.gds "
        "(make layout-png), not a part of the run above.",
        "",
        "## Not measured",
        "",
        "- Bit errors of the whole receiver at average photocurrents other than 3, 10 and 63 uA, "
        "and at 10 dB extinction above 10 uA, in this run.",
        f"- Bit error rates below 1/{compared} on transistors, whose devices are silent in transient.",
    ]
    (out_dir / "datasheet.md").write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff",
                        help="sign-off run folder holding henfiber_rx/ and rx_core/")
    parser.add_argument("--run-name", required=True, help='the run, e.g. "CI run of commit 3ff25c4"')
    parser.add_argument("--ldtime", type=Path, default=ROOT / "build" / "ldtime",
                        help="the ldtime run's folder (make ldtime)")
    parser.add_argument("--ldtime-name", required=True, help="the ldtime run, as cited")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    try:
        render(args.run, args.run_name, args.ldtime, args.ldtime_name, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.out / 'datasheet.md'} and {args.out / 'plots'}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
