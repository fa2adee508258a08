import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from range_record import (  # noqa: E402
    READINGS, RecordError, kept_reading, read_config, read_figures, read_run, render)

CONFIG = ROOT / "design" / "range.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CASES = ROOT / "tests" / "cases" / "range"
CASE_CONFIG = CASES / "range.toml"


def readings(offset):
    """Every reading, set apart by corner so that a swapped column shows."""
    return {name: round(0.1 * (number + 1) + offset, 6) for number, (name, _, _) in
            enumerate(READINGS) if name != "idd_ma"}


def write_corner(folder, figures, post):
    folder.mkdir(parents=True)
    log = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 114638"]
    log += [f"{name:<20}=  {value:.6e} at=  5.000000e-06" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    if post is not None:
        lines = ["lag 0 UI, sampling phase 0.875 UI"]
        lines += [f"{name} = {value}" for name, value in post.items()]
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def make_run(tmp_path, posts=None):
    posts = posts or {}
    for number, corner in enumerate(CORNERS):
        post = posts.get(corner, {"errors": 0, "eye_ui": 0.75, "idd_ma": 4.0 + number})
        write_corner(tmp_path / "spec" / "ber63" / corner, readings(number), post)
    return tmp_path


def read(run, config=CONFIG):
    corners, benches = read_config(config)
    return read_run(run, corners, benches)


def rendered(runs, previous="", config=CONFIG):
    return render(config, runs, "signoff sim design/range.toml ber63", "commit 0000000",
                  "2000-01-01", "signoff 0", previous)


def row_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_figures_as_signoff_reads_them():
    text = "\n".join([
        "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000",
        "load_sig_vsd_min    =  1.918000e-01 at=  5.527925e-06",
        "sink_first_ua       =  3.440000e+01 from=  3.000000e-06 to=  3.200000e-06",
        "ctl_max = 0.9",
        "ctl_max = 1.01",
        "pdref_min = failed",
    ])
    figures = read_figures(text, "run.log")
    assert figures["load_sig_vsd_min"] == 0.1918
    assert figures["sink_first_ua"] == 34.4
    assert figures["ctl_max"] == 1.01
    assert math.isnan(figures["pdref_min"])
    assert "doing" not in figures


def test_run_is_read_by_corner(tmp_path):
    runs = read(make_run(tmp_path))
    assert list(runs) == ["ber63"]
    assert runs["ber63"]["tt"]["load_sig_vsd_min"] == 0.1
    assert runs["ber63"]["ss_cold"]["load_sig_vsd_min"] == 1.1
    assert runs["ber63"]["ff_cold"]["errors"] == 0
    assert runs["ber63"]["ss_hot"]["idd_ma"] == 6.0


def test_readings_land_in_their_columns(tmp_path):
    text, misses = rendered(read(make_run(tmp_path)))
    assert row_line(text, "load_sig_vsd_min") == (
        "| load_sig_vsd_min | least V_SD of the signal TIA's load | V | 0.1 | 1.1 | 2.1 | 3.1 |")
    assert row_line(text, "idd_ma") == "| idd_ma | supply current | mA | 4 | 5 | 6 | 7 |"
    assert misses == []
    assert "No row of this run misses its limit" in text


def test_misses_on_both_rows_and_the_limit_itself(tmp_path):
    posts = {"tt": {"errors": 0, "eye_ui": 0.6, "idd_ma": 4},
             "ss_cold": {"errors": 2, "eye_ui": 0.59, "idd_ma": 4},
             "ss_hot": {"errors": 0, "eye_ui": 0.61, "idd_ma": 4},
             "ff_cold": {"errors": 1, "eye_ui": 0.97, "idd_ma": 4}}
    text, misses = rendered(read(make_run(tmp_path, posts)))
    assert row_line(text, "ber63") == ("| ber63 | at most 0 bits | 0 | 2 (missed) | 0 "
                                       "| 1 (missed) |")
    assert row_line(text, "eye63") == ("| eye63 | at least 0.6 UI | 0.6 | 0.59 (missed) | 0.61 "
                                       "| 0.97 |")
    assert misses == ["ber63 at ss_cold: 2 bits", "ber63 at ff_cold: 1 bits",
                      "eye63 at ss_cold: 0.59 UI"]
    assert "- eye63 at ss_cold: 0.59 UI" in text


def test_voided_run_is_written_down(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "ber63" / "ss_hot" / "post.log").unlink()
    text, misses = rendered(read(run))
    assert row_line(text, "ber63") == "| ber63 | at most 0 bits | 0 | 0 | no value | 0 |"
    assert "ber63 at ss_hot: no value" in misses
    assert "eye63 at ss_hot: no value" in misses
    assert "idd_ma at ss_hot: no value" in misses


def test_failed_measure_is_no_value(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "ber63" / "tt" / "run.log"
    log.write_text(log.read_text() + "ctl_max = failed\n")
    text, misses = rendered(read(run))
    assert row_line(text, "ctl_max").split(" | ")[3] == "no value"
    assert "ctl_max at tt: no value" in misses


def test_missing_run_fails(tmp_path):
    with pytest.raises(RecordError, match="no such folder"):
        read(tmp_path)


def test_missing_corner_fails(tmp_path):
    run = make_run(tmp_path)
    for path in (run / "spec" / "ber63" / "ff_cold").iterdir():
        path.unlink()
    (run / "spec" / "ber63" / "ff_cold").rmdir()
    with pytest.raises(RecordError, match="no run at ff_cold"):
        read(run)


def test_corner_without_its_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "ber63" / "tt" / "run.log").unlink()
    with pytest.raises(RecordError, match="no run.log"):
        read(run)


@pytest.mark.parametrize("where, line", [("run.log", "sink_vds_min = 0.4.1"),
                                         ("post.log", "errors = lots"),
                                         ("post.log", "eye_ui = nan")])
def test_garbled_figure_fails(tmp_path, where, line):
    run = make_run(tmp_path)
    path = run / "spec" / "ber63" / "ss_cold" / where
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(RecordError, match="is not a number"):
        read(run)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "range.toml"
    config.write_text("kind = \"models\"\n[[corner]\n")
    with pytest.raises(RecordError):
        render(config, {}, "run", "tree", "date", "version")


def test_reading_is_kept():
    previous = "\n".join(["# Old", "", "## Headroom", "", "old table", "", "## Reading", "",
                          "We read 0.19 V.", "", "", "## Misses", "", "- none", ""])
    assert kept_reading(previous) == ["## Reading", "", "We read 0.19 V."]
    assert kept_reading("# Old\n\n## Misses\n") == []


def test_reading_sits_before_the_misses(tmp_path):
    previous = "## Reading\n\nWe read 0.19 V.\n"
    text, _ = rendered(read(make_run(tmp_path)), previous)
    assert text.index("## Headroom") < text.index("We read 0.19 V.") < text.index("## Misses")
    text, _ = rendered(read(make_run(tmp_path / "again")))
    assert "## Reading" not in text


def test_configuration_gives_each_bench_its_rows():
    corners, benches = read_config(CASE_CONFIG)
    assert corners == CORNERS
    assert {bench: [row["name"] for row in rows] for bench, rows in benches.items()} == {
        "ber63": ["ber63", "eye63"], "ber63_10db": ["ber63_10db", "eye63_10db"]}


def test_every_bench_that_the_run_holds(tmp_path):
    runs = read(CASES / "two", CASE_CONFIG)
    assert list(runs) == ["ber63", "ber63_10db"]
    text, misses = rendered(runs, config=CASE_CONFIG)
    assert misses == []
    assert row_line(text, "eye63") == "| eye63 | at least 0.6 UI | 0.7467 | 0.6703 | 0.6843 | 0.7935 |"
    assert row_line(text, "eye63_10db") == ("| eye63_10db | at least 0.6 UI | 0.7512 | 0.6688 "
                                            "| 0.6901 | 0.7987 |")
    first, second = text.index("### ber63\n"), text.index("### ber63_10db\n")
    assert text.index("## Headroom") < first < second < text.index("## Misses")
    assert row_line(text[first:second], "load_sig_vsd_min").endswith(
        "| 0.4557 | 0.1822 | 0.2496 | 0.6799 |")
    assert row_line(text[second:], "load_sig_vsd_min").endswith(
        "| 0.5013 | 0.2004 | 0.2746 | 0.7479 |")


def test_second_bench_names_its_missing_reading():
    runs = read(CASES / "two", CASE_CONFIG)
    del runs["ber63_10db"]["ss_hot"]["ctl_max"]
    _, misses = rendered(runs, config=CASE_CONFIG)
    assert misses == ["ber63_10db ctl_max at ss_hot: no value"]


def test_one_bench_has_no_bench_headings():
    text, _ = rendered(read(CASES / "one", CASE_CONFIG), config=CASE_CONFIG)
    assert "###" not in text
    assert "| ber63_10db |" not in text


def test_run_without_a_bench_of_the_configuration_fails(tmp_path):
    (tmp_path / "spec" / "ldtime" / "tt").mkdir(parents=True)
    with pytest.raises(RecordError, match="no run of ber63, ber63_10db"):
        read(tmp_path, CASE_CONFIG)


def run_command(run, out, config=CONFIG, tree="commit 0000000 with uncommitted changes"):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "range_record.py"), "--run", str(run),
         "--config", str(config), "--tree", tree, "--date", "2000-01-01", "--version",
         "signoff 0", "--out", str(out)], capture_output=True, text=True, timeout=60, cwd=ROOT)


@pytest.mark.parametrize("case", ["one", "misses"])
def test_record_is_unchanged_from_the_case(tmp_path, case):
    """Each case's record was written from its run folder, over previous.md, by the writer as it
    stood before it shared the crossings record's code, with its description of the benches
    changed since for the 6 dB ber63 bench, so a change to any other byte shows here."""
    out = tmp_path / "range.md"
    shutil.copy(CASES / "previous.md", out)
    done = run_command(CASES / case, out, CASE_CONFIG, "commit 0000000")
    assert done.returncode == 0, done.stderr
    assert out.read_bytes() == (CASES / f"{case}.md").read_bytes()


def test_command_names_every_bench_it_ran(tmp_path):
    out = tmp_path / "range.md"
    done = run_command(CASES / "two", out, CASE_CONFIG)
    assert done.returncode == 0, done.stderr
    assert "(signoff sim tests/cases/range/range.toml ber63 ber63_10db, signoff 0)" in out.read_text()


def test_command_fails_without_a_run(tmp_path):
    out = tmp_path / "range.md"
    done = run_command(tmp_path, out)
    assert done.returncode == 1
    assert "no such folder" in done.stderr
    assert not out.exists()


def test_command_writes_the_record_and_keeps_the_reading(tmp_path):
    run = make_run(tmp_path / "run")
    out = tmp_path / "range.md"
    done = run_command(run, out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.splitlines()[0].startswith("<!-- Written by tools/range_record.py")
    assert ("(signoff sim design/range.toml ber63, signoff 0) made on 2000-01-01 on the tree of "
            "commit 0000000 with uncommitted changes") in text

    out.write_text(text.replace("## Misses", "## Reading\n\nWe read it.\n\n## Misses"))
    assert run_command(run, out).returncode == 0
    assert "\n## Reading\n\nWe read it.\n\n## Misses" in out.read_text()
