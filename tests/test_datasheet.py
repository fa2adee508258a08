import csv
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from henfiber_meas.data import write_table

from test_meas_ber import BITS, UI, nrz, uneven_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from datasheet import (DatasheetError, Value, acquisition_table, check_values,  # noqa: E402
                       figure_table, limit_text, lookup, number, offset_conditions, offset_samples,
                       rate_at, read_config, read_pending, read_printed, read_values, render,
                       readme_sleep_tables, source, wake_table, worst_corner)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
VDD = {"tt": 1.8, "ss_cold": 1.62, "ss_hot": 1.62, "ff_cold": 1.98}

# fitted at tt by the model bench
PARAMS = {
    "pd_pole_hz": 112996055, "z_mid_ohm": 43176.4423, "f_low_hz": 201836.55,
    "f_natural_hz": 268202163, "q": 0.994163678, "f_pole_hz": 403827523,
    "noise_out_v": 0.0153383447, "offset_v": 0.000541287661, "delay_rise_s": 1.22209926e-09,
    "delay_fall_s": 1.35893438e-09, "swing_v": 0.706523601,
}


# what the model bench prints at each corner, in part; unequal so that a swapped corner shows
MODEL_PRINTED = {
    corner: (f"eye_100m_model_ui = {0.971 + 0.001 * k}\neye_150m_ui = {0.961 + 0.001 * k}\n"
             f"eye_noisy_transistor_ui = {0.931 + 0.001 * k}\ntransistor_errors_noisy = {k % 2}\n")
    for k, corner in enumerate(CORNERS)}


def write_values(path, lines):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(lines)


def value(row, where, number, unit=""):
    corner, _, rest = where.partition(" ")
    return Value(row, where, corner.rstrip(","), rest, number, unit, "schematic")


# values.csv

def test_values_are_read_with_corner_and_setting(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [["eye", "ss_hot", "0.962734", "UI", "schematic"],
                        ["offset", "ff_cold temp=70 vdd=1.62, mean of 200 samples", "1.0", "",
                         "schematic"],
                        ["dark_sink", "ss_cold, sigma/mean of 200 samples", "0.1645", "",
                         "schematic"]])
    values = read_values(path)
    assert [(v.row, v.corner, v.setting, v.value, v.unit) for v in values] == [
        ("eye", "ss_hot", "", 0.962734, "UI"),
        ("offset", "ff_cold", "temp=70 vdd=1.62", 1.0, ""),
        ("dark_sink", "ss_cold", "", 0.1645, ""),
    ]


@pytest.mark.parametrize("fault", ["missing", "empty", "header", "short line", "garbled", "nan",
                                   "no corner"])
def test_bad_values_fail(tmp_path, fault):
    path = tmp_path / "values.csv"
    line = ["eye", "tt", "0.97", "UI", "schematic"]
    if fault == "short line":
        line = line[:4]
    elif fault == "garbled":
        line[2] = "0.9.7"
    elif fault == "nan":
        line[2] = "nan"
    elif fault == "no corner":
        line[1] = ""
    write_values(path, [line])
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    elif fault == "header":
        path.write_text(path.read_text().replace("netlist", "source"))
    with pytest.raises(DatasheetError):
        read_values(path)


# the configuration's rows against the run's figures

def test_configuration_follows_its_include():
    corners, rows = read_config("signoff/henfiber_rx.toml")
    assert list(corners) == CORNERS
    assert rows["eye"]["min"] == 0.6 and rows["eye"]["unit"] == "UI"
    assert rows["acquire_ber"]["figure"] == "acquire.errors"
    assert rows["model_sensitivity"]["stretch"] is True


def test_sources():
    _, rows = read_config("signoff/henfiber_rx.toml")
    _, core_rows = read_config("signoff/rx_core.toml")
    assert source("henfiber_rx", rows["model_eye"]) == "model"
    assert source("henfiber_rx", rows["model_sensitivity"]) == "model"
    assert source("henfiber_rx", {"figure": "model_noise.noise_ratio"}) == "model"
    assert source("henfiber_rx", {"figure": "modelled.eye_ui"}) == "extracted core + schematic"
    assert source("henfiber_rx", rows["eye"]) == "extracted core + schematic"
    assert source("henfiber_rx", rows["dark_sink"]) == "extracted core + schematic"
    assert source("henfiber_rx", {"figure": "ctl.failures"}) == "controller RTL, Icarus"
    assert source("henfiber_rx", {"figure": "ctl_flow.slack_fast_ns"}) == \
        "controller routed by the stock flow"
    assert source("henfiber_rx", {"figure": "ctl_flowing.x"}) == "extracted core + schematic"
    assert source("rx_core", core_rows["core_peaking"]) == "extracted core"


ROWS = {
    "eye": {"name": "eye", "figure": "ber.eye_ui", "min": 0.6, "unit": "UI"},
    "idd": {"name": "idd", "figure": "ber.idd_ma", "max": 9, "unit": "mA", "corners": ["tt"]},
    "offset": {"name": "offset", "figure": "offset.within", "min": 0.98, "statistic": "mean",
               "samples": 200, "corners": ["ss_cold"], "at": {"vdd": 1.62, "temp": [0, 70]}},
}
CORNER_SET = {"tt": {}, "ss_cold": {}}


def complete():
    return [value("eye", "tt", 0.97, "UI"), value("eye", "ss_cold", 0.96, "UI"),
            value("idd", "tt", 4.0, "mA"),
            value("offset", "ss_cold temp=0 vdd=1.62, mean of 200 samples", 1.0),
            value("offset", "ss_cold temp=70 vdd=1.62, mean of 200 samples", 1.0)]


def test_complete_values_pass():
    check_values(complete(), CORNER_SET, ROWS, "values.csv")


@pytest.mark.parametrize("fault, message", [
    ("missing corner", "no figure for row eye at ss_cold"),
    ("missing setting", "1 figures at ss_cold, not 2"),
    ("unknown row", "not in the configuration"),
    ("wrong unit", "the limit in 'mA'"),
    ("unknown corner", "unknown corner"),
])
def test_incomplete_values_fail(fault, message):
    values = complete()
    if fault == "missing corner":
        del values[1]
    elif fault == "missing setting":
        del values[4]
    elif fault == "unknown row":
        values.append(value("gain", "tt", 3.0))
    elif fault == "wrong unit":
        values[2] = value("idd", "tt", 4.0, "uA")
    elif fault == "unknown corner":
        values.append(value("eye", "ff_hot", 0.9, "UI"))
    with pytest.raises(DatasheetError, match=message):
        check_values(values, CORNER_SET, ROWS, "values.csv")


def test_pending_spec_rows_and_their_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("henfiber_rx:spec:ctl_bench    the controller is not built\n\n"
                    "rx_core:spec:core_peaking  no layout yet\n"
                    "henfiber_rx:faults  a fault is still missing\n")
    assert read_pending(path) == {("henfiber_rx", "ctl_bench"): "the controller is not built",
                                  ("rx_core", "core_peaking"): "no layout yet"}
    path.write_text("")
    assert read_pending(path) == {}


@pytest.mark.parametrize("fault", ["missing", "no reason"])
def test_bad_pending_fails(tmp_path, fault):
    path = tmp_path / "pending"
    if fault == "no reason":
        path.write_text("henfiber_rx:spec:ctl_bench\n")
    with pytest.raises(DatasheetError):
        read_pending(path)


def test_a_pending_row_may_lack_figures_and_says_so():
    rows = dict(ROWS, ctl={"name": "ctl", "figure": "ctl.failures", "max": 0, "corners": ["tt"]})
    check_values(complete(), CORNER_SET, rows, "values.csv", {"ctl"})
    with pytest.raises(DatasheetError, match="no figure for row ctl at tt"):
        check_values(complete(), CORNER_SET, rows, "values.csv")
    lines = figure_table({"henfiber_rx": (CORNER_SET, rows)}, {"henfiber_rx": complete()},
                         {("henfiber_rx", "ctl"): "the controller is not built"})
    assert lines[-1].endswith("| - | - | controller RTL, Icarus | henfiber_rx "
                              "| pending: the controller is not built |")
    assert lines[2].endswith("| met |")


def test_lookup():
    values = complete() + [value("core_peaking", "tt", 0.63), value("core_peaking", "tt", 0.61)]
    assert lookup(values, "eye", "ss_cold") == 0.96
    assert lookup(values, "idd", "tt") == 4.0
    with pytest.raises(DatasheetError, match="no figure"):
        lookup(values, "idd", "ss_cold")
    with pytest.raises(DatasheetError, match="2 figures"):
        lookup(values, "core_peaking", "tt")


@pytest.mark.parametrize("eyes, worst", [((0.97, 0.95, 0.96, 0.98), "ss_cold"),
                                         ((0.95, 0.97, 0.98, 0.96), "tt"),
                                         ((0.98, 0.97, 0.96, 0.95), "ff_cold"),
                                         ((0.96, 0.96, 0.97, 0.97), "tt")])
def test_worst_corner_in_either_order(eyes, worst):
    values = [value("eye", corner, eye, "UI") for corner, eye in zip(CORNERS, eyes)]
    assert worst_corner(values, "eye", CORNERS) == worst
    assert worst_corner(values[::-1], "eye", CORNERS) == worst


def test_limits_and_numbers():
    _, rows = read_config("signoff/henfiber_rx.toml")
    assert limit_text(rows["loop_flow"]) == "120 to 300 kHz"
    assert limit_text(rows["eye"]) == "at least 0.6 UI"
    assert limit_text(rows["idd"]) == "at most 9 mA"
    assert limit_text(rows["offset"]) == "at least 0.98 of 200 samples"
    assert limit_text(rows["dark_sink"]) == "sigma/mean at most 0.2 over 200 samples"
    assert number(0.0) == "0"
    assert number(187.046) == "187"
    assert number(6.2) == "6.20"
    assert number(0.0348375) == "0.0348"
    assert number(1.0, rows["offset"]) == "1.00"


# printed figures

def test_printed_figures_and_notes(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("lag 0 UI, sampling phase 0.877 UI\nerrors = 0\neye_ui = 0.974094\n"
                    "acquire_ns = 1230\n")
    assert read_printed(path) == {"errors": 0, "eye_ui": 0.974094, "acquire_ns": 1230}


@pytest.mark.parametrize("text", ["acquire_ns = 1.2.3\n", "acquire_ns = nan\n",
                                  "acquire ns = 12\n", "acquire_ns = 12 ns\n"])
def test_garbled_printed_figure_fails(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text("errors = 0\n" + text)
    with pytest.raises(DatasheetError):
        read_printed(path)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        read_printed(tmp_path / "post.log")


def write_posts(run, corners, extra=None):
    """Posts of the bit-error benches, each with its acquisition, and an ldtime run beside."""
    extra = extra or {}
    for bench in ("ber", "powerup", "acquire", "ber150", "wake"):
        for corner in corners:
            folder = run / "henfiber_rx" / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            lines = ["lag 0 UI, sampling phase 0.876 UI", "errors = 0", "eye_ui = 0.97",
                     "idd_ma = 4.1", "latency_ns = 3.76"]
            wake = [("sleep_ua", 86.1), ("asleep_us", 3.76), ("wake_ns", 1626),
                    ("dout_edges_asleep", 0), ("valid_low_bits", 0)] if bench == "wake" else []
            figures = dict([("acquire_ns", 640)] + wake + extra.get((bench, corner), []))
            lines += [f"{name} = {number}" for name, number in figures.items()]
            (folder / "post.log").write_text("\n".join(lines) + "\n")
    for corner in corners:
        folder = run / "ldtime" / "spec" / "ldtime" / corner
        folder.mkdir(parents=True, exist_ok=True)
        figures = dict([("ld_assert_us", 5.5), ("ld_release_us", 4.25)]
                       + extra.get(("ldtime", corner), []))
        (folder / "post.log").write_text(
            "".join(f"{name} = {number}\n" for name, number in figures.items()))


def test_acquisition_figures(tmp_path):
    extra = {("ber", "ss_hot"): [("acquire_ns", 1230)],
             ("powerup", "ss_hot"): [("acquire_ns", 80)],
             ("acquire", "ss_hot"): [("acquire_ns", 0)],
             ("wake", "ss_hot"): [("acquire_ns", 2230)],
             ("ldtime", "ss_hot"): [("ld_assert_us", 5.812), ("ld_release_us", 3.9)]}
    write_posts(tmp_path, CORNERS, extra)
    lines = acquisition_table(tmp_path, tmp_path / "ldtime", CORNERS)
    assert lines[2] == "| tt | 640 ns | 640 ns | 640 ns | 640 ns | 5.50 us | 4.25 us |"
    assert lines[4] == "| ss_hot | 1230 ns | 80 ns | 0 ns | 2230 ns | 5.81 us | 3.90 us |"


def test_wake_figures(tmp_path):
    extra = {("wake", "ff_cold"): [("sleep_ua", 110.06), ("wake_ns", 1440),
                                   ("valid_low_bits", 3), ("dout_edges_asleep", 2)],
             ("wake", "tt"): [("asleep_us", 3.1)]}
    write_posts(tmp_path, CORNERS, extra)
    lines = wake_table(tmp_path, CORNERS)
    assert lines[2] == "| tt | 86.1 uA | 3.10 us | 1626 ns | 640 ns | 0 | 0 |"
    assert lines[-1] == "| ff_cold | 110 uA | 3.76 us | 1440 ns | 640 ns | 3 | 2 |"


def test_wake_figure_missing_fails(tmp_path):
    write_posts(tmp_path, CORNERS)
    post = tmp_path / "henfiber_rx" / "spec" / "wake" / "ss_cold" / "post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines()
                            if not line.startswith("sleep_ua")))
    with pytest.raises(DatasheetError, match="no sleep_ua printed"):
        wake_table(tmp_path, CORNERS)


def test_acquisition_without_a_post_fails(tmp_path):
    write_posts(tmp_path, CORNERS)
    (tmp_path / "henfiber_rx" / "spec" / "powerup" / "ff_cold" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="powerup/ff_cold/post.log"):
        acquisition_table(tmp_path, tmp_path / "ldtime", CORNERS)


@pytest.mark.parametrize("bench, name", [("ber", "acquire_ns"), ("ldtime", "ld_release_us")])
def test_acquisition_figure_missing_fails(tmp_path, bench, name):
    write_posts(tmp_path, CORNERS)
    if bench == "ldtime":
        post = tmp_path / "ldtime" / "spec" / "ldtime" / "ss_cold" / "post.log"
    else:
        post = tmp_path / "henfiber_rx" / "spec" / bench / "ss_cold" / "post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines()
                            if not line.startswith(name)))
    with pytest.raises(DatasheetError, match=f"no {name} printed"):
        acquisition_table(tmp_path, tmp_path / "ldtime", CORNERS)


# offset samples

def write_offsets(folder, conditions, samples, skip=None, garble=None):
    rng = np.random.default_rng(3)
    for condition in conditions:
        for k in range(1, samples + 1):
            if (condition, k) == skip:
                continue
            sample = folder / f"{condition}_sample_{k}"
            sample.mkdir(parents=True)
            offset = rng.normal(0, 0.1)
            text = f"duty 0.5 over 2 periods from 1.25e-08 s\noffset_ua = {offset:.6g}\nwithin = 1\n"
            if (condition, k) == garble:
                text = "duty 0.5 over 2 periods from 1.25e-08 s\nwithin = 1\n"
            (sample / "post.log").write_text(text)


CONDITIONS = ["ss_cold_temp_0_vdd_1.62", "ss_cold_temp_70_vdd_1.62", "ff_cold_temp_70_vdd_1.62"]


def test_offset_conditions_from_the_row():
    corners, rows = read_config("signoff/henfiber_rx.toml")
    assert offset_conditions(rows["offset"], corners) == [
        "ss_cold_temp_0_vdd_1.62", "ss_cold_temp_70_vdd_1.62",
        "ff_cold_temp_0_vdd_1.62", "ff_cold_temp_70_vdd_1.62"]


def test_offset_samples_in_the_order_given(tmp_path):
    write_offsets(tmp_path / "offset", CONDITIONS, 12)
    samples = offset_samples(tmp_path / "offset", 12, CONDITIONS[::-1])
    assert list(samples) == CONDITIONS[::-1]
    assert all(len(offsets) == 12 for offsets in samples.values())
    sample_3 = (tmp_path / "offset" / "ss_cold_temp_0_vdd_1.62_sample_3" / "post.log").read_text()
    assert samples["ss_cold_temp_0_vdd_1.62"][2] == pytest.approx(float(sample_3.split()[-4]))


@pytest.mark.parametrize("fault", ["missing sample", "no offset_ua", "no folder",
                                   "missing condition", "stray condition"])
def test_bad_offset_samples_fail(tmp_path, fault):
    skip = (CONDITIONS[1], 5) if fault == "missing sample" else None
    garble = (CONDITIONS[2], 7) if fault == "no offset_ua" else None
    if fault != "no folder":
        write_offsets(tmp_path / "offset", CONDITIONS, 12, skip, garble)
    expected = list(CONDITIONS)
    if fault == "missing condition":
        expected.append("ff_cold_temp_0_vdd_1.62")
    elif fault == "stray condition":
        expected.pop()
    with pytest.raises(DatasheetError):
        offset_samples(tmp_path / "offset", 12, expected)


# a whole run, small

def configuration_values(config, numbers):
    corners, rows = read_config(config)
    lines = []
    for name, row in rows.items():
        for corner in row.get("corners", list(corners)):
            figure = numbers.get((name, corner), numbers.get(name, 0.0))
            unit = row.get("unit", "")
            if "at" in row:
                for temp in row["at"]["temp"]:
                    lines.append([name, f"{corner} temp={temp} vdd=1.62, mean of 200 samples",
                                  figure, unit, "schematic"])
            elif "samples" in row:
                lines.append([name, f"{corner}, {row['statistic']} of 200 samples", figure, unit,
                              "schematic"])
            else:
                lines.append([name, corner, figure, unit, "schematic"])
    return lines


def ber_record(path, vdd, limiter=True, bits=560):
    time = uneven_time(bits * UI, seed=31)
    columns = {"time": time, "v(dout)": nrz(BITS, 2.3 * UI, time) * vdd / 1.8,
               "idd": np.full_like(time, 4e-3)}
    if limiter:
        columns["limiter"] = (nrz(BITS, 2.17 * UI, time) / 1.8 - 0.5) * 0.7
    write_table(path, columns)


def small_run(run, eyes=(0.974, 0.973, 0.963, 0.974)):
    spec = run / "henfiber_rx" / "spec"
    spec.mkdir(parents=True)
    numbers = {"offset": 1.0, "ld_assert_mismatch": 1.0, "ld_hyst_mismatch": 1.0,
               "dark_sink": 0.17, "loop_pm": 86.0, "loop_flow": 187.0, "ld_assert": 6.2,
               "ld_hyst": 1.7, "opamp_pm": 90.0, "ld_loop_pm": 78.0, "model_sensitivity": 2.7,
               "noise": 0.13, "idd": 4.0}
    numbers.update({("eye", corner): eye for corner, eye in zip(CORNERS, eyes)})
    numbers.update({("model_sensitivity", "ff_cold"): 2.94})
    write_values(spec / "values.csv", configuration_values("signoff/henfiber_rx.toml", numbers))
    core = run / "rx_core" / "spec"
    core.mkdir(parents=True)
    core_lines = configuration_values("signoff/rx_core.toml", {"core_peaking": 0.6})
    write_values(core / "values.csv", [line for line in core_lines for _ in range(2)])

    write_posts(run, CORNERS)
    for corner in CORNERS:
        ber_record(spec / "ber" / corner / "ber.dat", VDD[corner])
        model = spec / "model" / corner
        model.mkdir(parents=True)
        frequency = np.logspace(3, 9, 61)
        write_table(model / "front_z.dat", {"frequency": frequency,
                                             "z_re": np.full_like(frequency, 4e4),
                                             "z_im": np.zeros_like(frequency)})
        write_table(model / "front_noise.dat", {"frequency": frequency,
                                                 "onoise_spectrum": np.full_like(frequency, 4e-7),
                                                 "inoise_spectrum": np.full_like(frequency, 1e-11)})
        (model / "model.params").write_text(
            "".join(f"{name} = {number!r}\n" for name, number in PARAMS.items()))
        (model / "command.log").write_text(MODEL_PRINTED[corner])
    conditions = [f"{corner}_temp_{temp}_vdd_1.62" for corner in ("ss_cold", "ff_cold")
                  for temp in (0, 70)]
    write_offsets(spec / "offset", conditions, 200)

    ramp = spec / "ld" / "tt"
    ramp.mkdir(parents=True)
    up = np.linspace(0, 10e-6, 201)
    light = np.concatenate([up, up[::-1][1:]])
    ld = np.concatenate([np.where(up > 6.2e-6, 1.8, 0.0), np.where(up[::-1][1:] > 4.5e-6, 1.8, 0.0)])
    write_table(ramp / "ramp.dat", {"time": np.arange(len(light)) * 1e-6, "v(light)": light,
                                    "v(ld)": ld})
    return spec


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    run = tmp_path_factory.mktemp("run")
    small_run(run)
    out = tmp_path_factory.mktemp("doc")
    render(run, "test run of commit 0000000", run / "ldtime", "test ldtime run", out)
    return out


def test_datasheet_first_line_and_contents(written):
    text = (written / "datasheet.md").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("<!-- written by tools/datasheet.py from test run of commit 0000000")
    assert "make datasheet" in lines[0]
    assert "| eye | horizontal eye opening" in text
    assert "| 0.974 | 0.973 | 0.963 | 0.974 | extracted core + schematic | henfiber_rx | met |" in text
    assert "| model_sensitivity (stretch) |" in text
    assert "| 0.600, 0.600 | 0.600, 0.600 | 0.600, 0.600 | 0.600, 0.600 | extracted core | rx_core |" in text
    assert "highest at ff_cold, 2.94 uA" in text
    assert "The transistor run that bounds this figure is the model bench's record at 3 uA" in text
    assert "| tt | 0.974 UI | 0 UI | 0 of 254 bits | 0.971 UI | 0.961 UI |" in text
    assert "| ss_cold | 0.973 UI | 0 UI | 0 of 254 bits | 0.972 UI | 0.962 UI |" in text
    assert ("| ss_cold | 2.70 uA | 1 of 127 bits wrong, eye 0.932 UI | 0 of 254 bits wrong "
            "| 0 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong "
            "| 0 of 254 bits wrong, eye 0 UI |") in text
    assert "at ss_hot, the corner with the narrowest eye" in text
    assert "| tt | 640 ns | 640 ns | 640 ns | 640 ns | 5.50 us | 4.25 us |" in text
    assert "| tt | 86.1 uA | 3.76 us | 1626 ns | 640 ns | 0 | 0 |" in text
    assert "not in this run" not in text


def test_plots_are_small_pngs(written):
    names = sorted(path.name for path in (written / "plots").iterdir())
    assert names == ["ber.png", "eye.png", "ld.png", "noise.png", "offset.png", "transimpedance.png"]
    for name in names:
        data = (written / "plots" / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (640, 420)
        assert len(data) < 80_000
        assert b"written by tools/datasheet.py" in data


def test_worst_eye_corner_picks_the_plot(tmp_path):
    small_run(tmp_path / "run", eyes=(0.95, 0.97, 0.98, 0.96))
    render(tmp_path / "run", "test run", tmp_path / "run" / "ldtime", "test ldtime run",
           tmp_path / "doc")
    assert "at tt, the corner with the narrowest eye" in (tmp_path / "doc" / "datasheet.md").read_text()


def test_ber_record_without_the_limiter_fails(tmp_path):
    spec = small_run(tmp_path / "run")
    ber_record(spec / "ber" / "ss_hot" / "ber.dat", 1.62, limiter=False)
    with pytest.raises(DatasheetError, match="ss_hot/ber.dat: no column 'limiter'"):
        render(tmp_path / "run", "test run", tmp_path / "run" / "ldtime", "test ldtime run",
               tmp_path / "doc")


@pytest.mark.parametrize("fault, message", [
    ("no rx_core", "rx_core: no such folder"),
    ("no noise", "model/ff_cold/front_noise.dat: no such file"),
    ("no column", "no column 'inoise_spectrum'"),
    ("no params", "no parameter file"),
    ("no figure", "no figure for row noise at ss_hot"),
    ("no name", "needs a name"),
    ("no ldtime", "make ldtime"),
    ("no model log", "model/ff_cold/command.log: no such file"),
    ("no model figure", "model bench at ff_cold: no eye_150m_ui printed"),
])
def test_missing_inputs_fail(tmp_path, fault, message):
    spec = small_run(tmp_path / "run")
    model = spec / "model" / "ff_cold"
    if fault == "no rx_core":
        shutil.rmtree(tmp_path / "run" / "rx_core")
    elif fault == "no noise":
        (model / "front_noise.dat").unlink()
    elif fault == "no column":
        text = (model / "front_noise.dat").read_text()
        (model / "front_noise.dat").write_text(text.replace("inoise_spectrum", "inoise"))
    elif fault == "no params":
        (model / "model.params").unlink()
    elif fault == "no model log":
        (model / "command.log").unlink()
    elif fault == "no model figure":
        text = (model / "command.log").read_text()
        (model / "command.log").write_text(text.replace("eye_150m_ui", "eye_150m"))
    elif fault == "no ldtime":
        shutil.rmtree(tmp_path / "run" / "ldtime")
    elif fault == "no figure":
        text = (spec / "values.csv").read_text().splitlines()
        (spec / "values.csv").write_text(
            "\n".join(line for line in text if not line.startswith("noise,ss_hot,")) + "\n")
    with pytest.raises(DatasheetError, match=message):
        render(tmp_path / "run", "" if fault == "no name" else "test run",
               tmp_path / "run" / "ldtime", "test ldtime run", tmp_path / "doc")
    assert not (tmp_path / "doc" / "datasheet.md").exists()


@pytest.mark.parametrize("missing", ["run", "ldtime"])
def test_command_fails_with_a_message(tmp_path, missing):
    run = tmp_path / "run"
    small_run(run)
    if missing == "run":
        run = tmp_path / "absent"
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), "--run",
                           str(run), "--run-name", "test run",
                           "--ldtime", str(tmp_path / "run" / "ldtime" if missing == "run"
                                           else tmp_path / "absent_ldtime"),
                           "--ldtime-name", "test ldtime run", "--out",
                           str(tmp_path / "doc")], capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert done.stderr.startswith("datasheet: ")
    expected = ("absent/henfiber_rx: no such folder" if missing == "run"
                else "absent_ldtime/spec/ldtime: no such folder (make ldtime)")
    assert expected in done.stderr


def test_transistor_errors_are_reported(tmp_path):
    spec = small_run(tmp_path / "run")
    text = (spec / "values.csv").read_text()
    text = text.replace("\nacquire_ber,ss_cold,0.0,", "\nacquire_ber,ss_cold,3,")
    (spec / "values.csv").write_text(text.replace("\nber,ff_cold,0.0,", "\nber,ff_cold,2,"))
    render(tmp_path / "run", "test run", tmp_path / "run" / "ldtime", "test ldtime run",
           tmp_path / "doc")
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "They made errors in 254 bits (2 in ber at ff_cold, 3 in acquire_ber at ss_cold)" in text
    assert "no error" not in text
    assert ("| ff_cold | 2.94 uA | 1 of 127 bits wrong, eye 0.934 UI | 0 of 254 bits wrong "
            "| 2 of 254 bits wrong | 0 of 254 bits wrong | 0 of 254 bits wrong |") in text
    assert "| acquire_ber | " in text and "| missed at ss_cold |" in text


def test_ramp_rate_is_the_one_across_the_level():
    # ten times as fast below 3.5 uA and above 8.1 uA as between them, as benches/ld.spice runs
    time = np.arange(0.0, 515e-6, 1e-6)
    current = np.interp(time, [0, 35e-6, 495e-6, 514e-6], [0, 3.5e-6, 8.1e-6, 10e-6])
    assert rate_at(time, current, 6.2e-6) == pytest.approx(10.0, rel=1e-9)
    assert rate_at(time, current, 2.0e-6) == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(DatasheetError, match="does not pass 12"):
        rate_at(time, current, 12e-6)


def test_sleep_tables_from_readme(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# x\n\n## Sleep mode\n\n| Mode | On |\n|---|---|\n| off | nothing |\n\n"
                      "text\n\n| Branch | tt |\n|---|---|\n| load | 44.0 |\n\n| third | t |\n"
                      "|---|---|\n\n## Results\n\n| Row | x |\n|---|---|\n")
    modes, branches = readme_sleep_tables(readme)
    assert modes == "| Mode | On |\n|---|---|\n| off | nothing |"
    assert branches == "| Branch | tt |\n|---|---|\n| load | 44.0 |"


@pytest.mark.parametrize("text", ["# x\n\n## Results\n\n| a |\n",
                                  "# x\n\n## Sleep mode\n\n| a |\n|---|\n\n## Results\n"])
def test_sleep_tables_missing_fail(tmp_path, text):
    readme = tmp_path / "README.md"
    readme.write_text(text)
    with pytest.raises(DatasheetError):
        readme_sleep_tables(readme)
