import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from bench_cpu import CpuError, bench_table, find_runs, run_seconds  # noqa: E402


def write_run(folder, seconds, log_text="No. of Data Rows : 2013\n", command=False):
    """A finished run whose log was last written `seconds` after its .cmd file. The log is given
    a last write in the future, so that its creation time, now, also starts the run."""
    folder.mkdir(parents=True)
    marker, log = ("header.spice", "command.log") if command else ("run.sp", "run.log")
    (folder / marker).write_text("* run\n")
    start = time.time()
    (folder / f"{log}.cmd").write_text("cd here && ngspice -b run.sp\n")
    (folder / log).write_text(log_text)
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (start + seconds, start + seconds))
    return folder


def by_run(runs):
    return {(run.bench, run.name): run for run in runs}


def test_wall_time_of_each_run(tmp_path):
    write_run(tmp_path / "spec" / "ber" / "tt", 300)
    write_run(tmp_path / "spec" / "ber" / "ss_hot", 150)
    write_run(tmp_path / "spec" / "ld" / "tt", 6)
    runs = by_run(find_runs(tmp_path))
    assert set(runs) == {("ber", "tt"), ("ber", "ss_hot"), ("ld", "tt")}
    assert runs["ber", "tt"].seconds == pytest.approx(300, abs=1)
    assert runs["ber", "ss_hot"].seconds == pytest.approx(150, abs=1)
    assert runs["ld", "tt"].seconds == pytest.approx(6, abs=1)
    assert {run.source for run in runs.values()} <= {"log", "cmd"}


@pytest.mark.parametrize("order", [(300, 150), (150, 300)])
def test_bench_line_sums_and_takes_the_longest(tmp_path, order):
    write_run(tmp_path / "spec" / "ber" / "ss_hot", order[0])
    write_run(tmp_path / "spec" / "ber" / "tt", order[1])
    write_run(tmp_path / "spec" / "ld" / "tt", 6)
    lines = bench_table(find_runs(tmp_path))
    assert lines[2].startswith("| ber | 2 | 450 | 300 |")
    assert lines[3].startswith("| ld | 1 | 6 | 6 |")
    assert lines[4] == "| all | 3 | 456 | 300 | |"


def test_ngspice_report_is_preferred(tmp_path):
    run = write_run(tmp_path / "spec" / "ber" / "tt", 300,
                    "Total analysis time (seconds) = 250.1\nTotal CPU time (seconds) = 280.125 \n")
    assert run_seconds(run / "run.log", None) == (280.125, "ngspice")
    run = write_run(tmp_path / "spec" / "ber" / "ss_hot", 300,
                    "Total CPU time: 12.500 seconds.\n")
    assert run_seconds(run / "run.log", None) == (12.5, "ngspice")


def test_garbled_report_fails(tmp_path):
    run = write_run(tmp_path / "spec" / "ber" / "tt", 300, "Total CPU time (seconds) = 2.5.1\n")
    with pytest.raises(CpuError, match="not a number"):
        run_seconds(run / "run.log", None)


def test_creation_time_starts_the_run(tmp_path):
    run = write_run(tmp_path / "spec" / "ber" / "tt", 300)
    end = (run / "run.log").stat().st_mtime
    assert run_seconds(run / "run.log", end - 120) == (pytest.approx(120), "log")


def test_command_file_starts_a_copied_run(tmp_path):
    """A run copied with its times kept was created after its last write."""
    run = write_run(tmp_path / "spec" / "ber" / "tt", 300)
    end = (run / "run.log").stat().st_mtime
    assert run_seconds(run / "run.log", end + 5) == (pytest.approx(300), "cmd")


def test_copy_without_its_times_fails(tmp_path):
    run = write_run(tmp_path / "spec" / "ber" / "tt", 300)
    now = time.time()
    os.utime(run / "run.log", (now - 10, now - 10))
    with pytest.raises(CpuError, match="not those of the run"):
        run_seconds(run / "run.log", None)


def test_run_without_its_log_fails(tmp_path):
    write_run(tmp_path / "spec" / "ber" / "tt", 300)
    (tmp_path / "spec" / "ber" / "ss_hot").mkdir()
    (tmp_path / "spec" / "ber" / "ss_hot" / "run.sp").write_text("* run\n")
    with pytest.raises(CpuError, match="no run.log"):
        find_runs(tmp_path)


def test_run_without_a_start_fails(tmp_path):
    run = write_run(tmp_path / "spec" / "ber" / "tt", 300)
    (run / "run.log.cmd").unlink()
    with pytest.raises(CpuError, match="no run.log.cmd"):
        run_seconds(run / "run.log", None)


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "ber").mkdir(parents=True)
    (tmp_path / "spec" / "ber" / "tt").mkdir()
    (tmp_path / "spec" / "ber" / "tt" / "ber.dat").write_text("time v(dout)\n")
    with pytest.raises(CpuError, match="no spec/BENCH/RUN"):
        find_runs(tmp_path)
    with pytest.raises(CpuError, match="no such folder"):
        find_runs(tmp_path / "missing")


def test_command_bench_is_timed_by_its_log(tmp_path):
    write_run(tmp_path / "spec" / "model" / "tt", 400, command=True)
    write_run(tmp_path / "spec" / "ber" / "tt", 300)
    runs = by_run(find_runs(tmp_path))
    assert runs["model", "tt"].seconds == pytest.approx(400, abs=1)
    assert runs["ber", "tt"].seconds == pytest.approx(300, abs=1)


def test_command_bench_without_its_log_fails(tmp_path):
    run = write_run(tmp_path / "spec" / "model" / "tt", 400, command=True)
    (run / "command.log").unlink()
    with pytest.raises(CpuError, match="no command.log"):
        find_runs(tmp_path)


def test_nested_runs_keep_their_path(tmp_path):
    write_run(tmp_path / "spec" / "loop" / "tt", 20)
    write_run(tmp_path / "faults" / "la3" / "run" / "spec" / "loop" / "tt", 10)
    assert {run.bench for run in find_runs(tmp_path)} == {"loop", "faults/la3/run/loop"}


def test_command_prints_the_table(tmp_path):
    write_run(tmp_path / "spec" / "ber" / "tt", 300)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_cpu.py"), str(tmp_path),
                           "--each"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[2].startswith("| ber | tt | 300.0 |")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_cpu.py"),
                           str(tmp_path / "missing")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "no such folder" in done.stderr
