import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from crossings_record import RecordError, light_text, read_values, render  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossings" / "values.csv"
CONFIG = ROOT / "design" / "crossings.toml"


def rendered(values):
    return render(CONFIG, values, "signoff sim design/crossings.toml", "commit 0000000",
                  "2000-01-01", "signoff 0")


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_values_are_read_in_order():
    values = read_values(CASE)
    assert len(values) == 18
    assert values[0] == ("loop_pm", "ss_rclow", "", 86.4, "deg")
    assert values[8] == ("loop_flow_light", "ss_hot", "light=0.0", 116.3, "kHz")
    assert values[-1] == ("ld_dark_enable", "ff_cold", "", 0.7, "uV")


@pytest.mark.parametrize("setting, expected", [("light=0.0", "0 uA"), ("light=3u", "3 uA"),
                                               ("light=63u", "63 uA"), ("light=6.3e-05", "63 uA")])
def test_light_text(setting, expected):
    assert light_text(setting) == expected


def test_misses_on_both_sides_and_the_limit_itself():
    text, misses = rendered(read_values(CASE))
    assert row_line(text, "loop_pm") == ("| loop_pm | at least 55 deg | 86.4 | 54.9 (missed) "
                                         "| 55 | no value |")
    assert row_line(text, "loop_flow") == ("| loop_flow | 120 to 300 kHz | 119.5 (missed) "
                                           "| 301.2 (missed) | 192 | 210 |")
    assert "loop_pm at ff_rchigh: 54.9 deg" in misses
    assert "loop_pm at ff_hot_1v62: no value" in misses
    assert "loop_flow at ss_rclow: 119.5 kHz" in misses
    assert not any(miss.startswith("loop_pm at ss_rclow") or miss.startswith("loop_pm at ff_hot:")
                   for miss in misses)


def test_photocurrent_sweep():
    text, misses = rendered(read_values(CASE))
    assert "| loop_flow_light | 120 to 300 kHz | ss_hot | 0 uA | 116.3 | missed |" in text
    assert "| loop_flow_light | 120 to 300 kHz | ff_cold | 63 uA | 310.5 | missed |" in text
    assert "| loop_flow_light | 120 to 300 kHz | ff_cold | 3 uA | 200 | met |" in text
    assert "loop_flow_light at ss_hot, 0 uA: 116.3 kHz" in misses
    assert "loop_pm_light: 0 values of 6" in misses


def test_dark_enable():
    text, misses = rendered(read_values(CASE))
    assert row_line(text, "ld_dark_enable") == ("| ld_dark_enable | at most 810000 uV | 0.68 "
                                                "| 0.5 | 812000 (missed) | 0.7 |")
    assert "ld_dark_enable at ss_hot: 812000 uV" in misses


def test_values_within_the_limits_are_no_misses():
    good = [entry for entry in read_values(CASE)
            if entry[0] == "ld_dark_enable" and entry[3] < 1]
    assert len(good) == 3
    text, misses = rendered(good)
    assert "| ld_dark_enable |" in text
    assert "ld_dark_enable at ss_hot: no value" in misses
    assert [miss for miss in misses if miss.startswith("ld_dark_enable")] == [
        "ld_dark_enable at ss_hot: no value"]


def spoil(path, change):
    lines = path.read_text().splitlines()
    if change == "header":
        lines[0] = "row,corner,value,unit,netlist"
    elif change == "value":
        lines[3] = lines[3].replace("55.0", "55.0.1")
    elif change == "fields":
        lines[3] = lines[3].rsplit(",", 1)[0]
    elif change == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change", ["header", "value", "fields", "empty"])
def test_garbled_values_fail(tmp_path, change):
    path = tmp_path / "values.csv"
    shutil.copy(CASE, path)
    spoil(path, change)
    with pytest.raises(RecordError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_a_row_that_the_configuration_lacks_fails():
    values = read_values(CASE) + [("ber", "tt", "", 0.0, "bits")]
    with pytest.raises(RecordError, match="ber"):
        rendered(values)


def run_command(run, out):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "crossings_record.py"), "--run", str(run),
         "--tree", "commit 0000000", "--date", "2000-01-01", "--version", "signoff 0",
         "--out", str(out)], capture_output=True, text=True, timeout=60, cwd=ROOT)


def case_run(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASE, tmp_path / "spec" / "values.csv")
    return tmp_path


def test_command_fails_without_a_run(tmp_path):
    out = tmp_path / "crossings.md"
    done = run_command(tmp_path, out)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert not out.exists()


def test_record_is_unchanged_from_the_case(tmp_path):
    """The case's crossings.md was written from its values.csv by the writer as it stood before
    it shared the range record's code, so a change to any byte of the text shows here."""
    out = tmp_path / "crossings.md"
    done = run_command(case_run(tmp_path), out)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == (CASE.parent / "crossings.md").read_bytes()


def test_command_writes_the_record(tmp_path):
    out = tmp_path / "crossings.md"
    done = run_command(case_run(tmp_path), out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "(signoff sim design/crossings.toml, signoff 0) made on 2000-01-01" in text
    assert "on the tree of commit 0000000" in text
    assert "54.9 (missed)" in text
