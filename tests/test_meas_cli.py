import os
import re
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from henfiber_meas.cli import main
from henfiber_meas.data import write_table

from test_meas_ber import BITS, UI, nrz, uneven_time
from test_meas_offset import AMP, PERIOD, T0, comparator
from test_meas_settle import BIAS, enable_run, supply_ramp_run
from test_meas_thresholds import output, sweep

ROOT = Path(__file__).resolve().parent.parent
BITS_FILE = str(ROOT / "tests" / "cases" / "prbs7.bits")
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(\.\d+)?(e[-+]\d+)?)$")


# inputs as the decks write them

def ber_case(folder):
    time = uneven_time(560 * UI, seed=11)
    write_table(folder / "ber.dat", {"time": time, "v(dout)": nrz(BITS, 2.3 * UI, time),
                                     "idd": np.full_like(time, 6.5e-3)})
    return ["ber", "--data", "ber.dat", "--bits", BITS_FILE, "--ui", "10e-9",
            "--first", "300", "--last", "553", "--vdd", "1.8", "--max-latency-ui", "10"]


def late_ber_case(folder):
    start = 0.9e-6 + 0.37 * UI
    time = uneven_time(start + 560 * UI, seed=12)
    write_table(folder / "ber.dat", {"time": time, "v(dout)": nrz(BITS, start + 2.3 * UI, time),
                                     "idd": np.full_like(time, 6.5e-3)})
    return ["ber", "--data", "ber.dat", "--bits", BITS_FILE, "--ui", "10e-9", "--t0", str(start),
            "--first", "300", "--last", "553", "--vdd", "1.8", "--max-latency-ui", "10"]


def offset_case(folder):
    time, dout = comparator(0.4e-6, start=T0)
    write_table(folder / "offset.dat", {"time": time, "v(dout)": dout})
    return ["offset", "--data", "offset.dat", "--amp", str(AMP), "--period", str(PERIOD),
            "--t0", str(T0), "--vdd", "1.62"]


def ramp_time(points):
    steps = np.random.default_rng(5).uniform(0.5e-6, 1.5e-6, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps)))


def thresholds_case(folder, up_level=1):
    # light rises to 10 uA and falls back over uneven steps and times; ld asserts at 6.0 uA
    # on the way up and releases at 4.5 uA on the way down
    up = sweep(0.0, 10e-6, 1)
    down = sweep(0.0, 10e-6, 2)[::-1]
    current = np.concatenate([up, down[1:]])
    ld = np.concatenate([output(up, [(6.0e-6, up_level)]), output(down, [(4.5e-6, 1)])[1:]])
    time = ramp_time(len(current))
    write_table(folder / "ramp.dat", {"time": time, "i(light)": current, "v(ld)": ld})
    return ["thresholds", "--ramp", "ramp.dat", "--x", "i(light)",
            "--vdd", "1.8", "--assert-window", "4", "8", "--min-hyst", "1"]


def settle_case(folder, order=(0, 1)):
    time, vdd, bias = supply_ramp_run()
    write_table(folder / "ramp.dat", {"time": time, "v(vdd)": vdd, "i(vbias)": bias})
    time, en, bias = enable_run(0.5)
    write_table(folder / "enable.dat", {"time": time, "v(en)": en, "i(vbias)": bias})
    ref = np.linspace(0, 2e-6, 300)
    write_table(folder / "ref.dat", {"time": ref, "i(vbias)": np.full_like(ref, BIAS)})
    runs = [("ramp.dat", "v(vdd):0.9"), ("enable.dat", "v(en):0.5")]
    runs = [runs[i] for i in order]
    return ["settle", "--runs", *[name for name, _ in runs],
            "--trigger", *[trigger for _, trigger in runs],
            "--signal", "i(vbias)", "--ref", "ref.dat", "--tol", "0.05"]


def eye_plot_case(folder):
    return ["eye-plot", *ber_case(folder)[1:], "--out", "eye.png"]


def call(argv, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["PYTHONPATH"] = os.pathsep.join(
        [str(ROOT / "src"), environment.get("PYTHONPATH", "")])
    return subprocess.run([sys.executable, "-m", "henfiber_meas", *argv], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


# output format, one subprocess per command

def test_ber_command(tmp_path):
    done = call(ber_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["errors", "eye_ui", "idd_ma", "latency_ns", "acquire_ns"]
    assert result["errors"] == 0
    assert result["eye_ui"] == pytest.approx(1.0, abs=1e-5)
    assert result["idd_ma"] == pytest.approx(6.5)
    assert result["latency_ns"] == pytest.approx(23.0, abs=1e-3)
    assert re.fullmatch(r"errors = \d+", done.stdout.splitlines()[0])


def acquire_case(folder):
    # dark until 0.2 us, bit 41 of the pattern received wrong
    start = 0.2e-6
    time = uneven_time(start + 560 * UI, seed=13)
    received = BITS.copy()
    received[41] ^= 1
    dout = np.where(time < start, 0.0, nrz(received, start + 2.3 * UI, time))
    write_table(folder / "acquire.dat", {"time": time, "v(dout)": dout,
                                         "idd": np.full_like(time, 4e-3)})
    return ["ber", "--data", "acquire.dat", "--bits", BITS_FILE, "--ui", "10e-9",
            "--t0", str(start), "--first", "300", "--last", "553", "--vdd", "1.8",
            "--max-latency-ui", "10"]


def test_ber_command_acquisition(tmp_path):
    done = call(acquire_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["errors"] == 0
    assert result["acquire_ns"] == pytest.approx(420.0)


def ld_times_case(folder, rise=3.2e-6, fall=22.5e-6):
    # light on at 1 us and off at 20 us; ld rises 2.2 us after and falls 2.5 us after
    time = uneven_time(40e-6, seed=14)
    ld = np.interp(time, [rise - 5e-9, rise + 5e-9, fall - 5e-9, fall + 5e-9],
                   [0.0, 1.8, 1.8, 0.0])
    write_table(folder / "ldtime.dat", {"time": time, "v(ld)": ld})
    return ["ld-times", "--data", "ldtime.dat", "--on", "1e-6", "--off", "20e-6", "--vdd", "1.8"]


def test_ld_times_command(tmp_path):
    done = call(ld_times_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["ld_assert_us", "ld_release_us"]
    assert result["ld_assert_us"] == pytest.approx(2.2, abs=1e-4)
    assert result["ld_release_us"] == pytest.approx(2.5, abs=1e-4)


@pytest.mark.parametrize("rise, fall, message", [
    (0.5e-6, 22.5e-6, "already above"),
    (21e-6, 30e-6, "never rises"),
    (3.2e-6, 45e-6, "never falls"),
])
def test_ld_times_faults_fail(tmp_path, capsys, monkeypatch, rise, fall, message):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(ld_times_case(tmp_path, rise, fall)) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "henfiber_meas ld-times: " in captured.err and message in captured.err


def test_ld_times_light_off_before_on_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ld_times_case(tmp_path)
    argv[argv.index("--on") + 1], argv[argv.index("--off") + 1] = "20e-6", "1e-6"
    assert main(argv) == 2
    assert "before it comes on" in capsys.readouterr().err


def test_ber_command_with_pattern_start(tmp_path):
    done = call(late_ber_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["errors"] == 0
    assert result["eye_ui"] == pytest.approx(1.0, abs=1e-5)
    assert result["latency_ns"] == pytest.approx(23.0, abs=1e-3)


@pytest.mark.parametrize("start", ["0.9u", "", "-9.037e-07"])
def test_garbled_pattern_start_fails(tmp_path, start):
    argv = late_ber_case(tmp_path)
    argv[argv.index("--t0") + 1] = start
    done = call(argv, tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""


def test_offset_command(tmp_path):
    done = call(offset_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {"offset_ua": pytest.approx(0.4, abs=1e-4), "within": 1}


def test_thresholds_command(tmp_path):
    done = call(thresholds_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {
        "assert_ua": pytest.approx(6.0, abs=1e-5),
        "release_ua": pytest.approx(4.5, abs=1e-5),
        "hyst_ua": pytest.approx(1.5, abs=1e-5),
        "assert_within": 1,
        "hyst_within": 1,
    }


def deck_ramp():
    """benches/ld.spice's light current, at the deck's 1 us step."""
    deck = (ROOT / "benches" / "ld.spice").read_text()
    found = re.search(r"^vlight light 0 pwl\(([^)]*)\)", deck, re.M)
    assert found, "benches/ld.spice has no pwl light source"
    scale = {"u": 1e-6, "m": 1e-3}
    values = [float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
              for text in found.group(1).split()]
    corner_time, corner_current = values[0::2], values[1::2]
    time = np.arange(0.0, corner_time[-1] + 0.5e-6, 1e-6)
    return time, np.interp(time, corner_time, corner_current)


@pytest.mark.parametrize("assert_ua, release_ua, within", [
    (6.0, 4.5, (1, 1)),
    (3.0, 1.2, (0, 1)),
    (8.6, 7.8, (0, 0)),
])
def test_thresholds_on_the_deck_ramp(tmp_path, assert_ua, release_ua, within):
    # slow and fast stretches alike: the first pair lies in the slow ones, the others in the fast
    time, current = deck_ramp()
    top = int(np.argmax(current))
    ld = np.concatenate([output(current[:top + 1], [(assert_ua * 1e-6, 1)]),
                         output(current[top + 1:], [(release_ua * 1e-6, 1)])])
    write_table(tmp_path / "ramp.dat", {"time": time, "v(light)": current, "v(ld)": ld})
    done = call(["thresholds", "--ramp", "ramp.dat", "--x", "v(light)", "--vdd", "1.8",
                 "--assert-window", "4", "8", "--min-hyst", "1"], tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == {
        "assert_ua": pytest.approx(assert_ua, abs=1e-5),
        "release_ua": pytest.approx(release_ua, abs=1e-5),
        "hyst_ua": pytest.approx(assert_ua - release_ua, abs=1e-5),
        "assert_within": within[0],
        "hyst_within": within[1],
    }


def test_settle_command(tmp_path):
    done = call(settle_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["bias_us", "unsettled", "settle_us_1", "settle_us_2"]
    ramp = 0.5 + 0.2 * np.log(20) - 0.9
    enable = 0.2 * np.log(10)
    assert result["settle_us_1"] == pytest.approx(ramp, abs=2e-3)
    assert result["settle_us_2"] == pytest.approx(enable, abs=2e-3)
    assert result["bias_us"] == pytest.approx(enable, abs=2e-3)
    assert result["unsettled"] == 0


def test_eye_plot_command(tmp_path):
    done = call(eye_plot_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""
    header = (tmp_path / "eye.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (600, 400)


def test_failure_goes_to_stderr(tmp_path):
    argv = ber_case(tmp_path)
    (tmp_path / "ber.dat").unlink()
    done = call(argv, tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ber.dat" in done.stderr


# worst run and per-run figures in both orders

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_worst_in_either_order(tmp_path, capsys, monkeypatch, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(settle_case(tmp_path, order)) == 0
    result = figures(capsys.readouterr().out)
    times = [0.5 + 0.2 * np.log(20) - 0.9, 0.2 * np.log(10)]
    assert result["bias_us"] == pytest.approx(max(times), abs=2e-3)
    assert result["settle_us_1"] == pytest.approx(times[order[0]], abs=2e-3)
    assert result["settle_us_2"] == pytest.approx(times[order[1]], abs=2e-3)


def test_settle_unsettled_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = settle_case(tmp_path)
    time, en, bias = enable_run(0.5)
    write_table(tmp_path / "enable.dat", {"time": time, "v(en)": en, "i(vbias)": 2 * bias})
    assert main(argv) == 0
    result = figures(capsys.readouterr().out)
    assert result["unsettled"] == 1
    assert result["settle_us_2"] == pytest.approx((4e-6 - 2.005e-6) * 1e6, abs=1e-3)
    assert result["bias_us"] == result["settle_us_2"]


def test_limits_flag_failures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = thresholds_case(tmp_path)
    argv[argv.index("--assert-window") + 1:argv.index("--assert-window") + 3] = ["6.5", "8"]
    argv[argv.index("--min-hyst") + 1] = "2"
    assert main(argv) == 0
    result = figures(capsys.readouterr().out)
    assert result["assert_within"] == 0 and result["hyst_within"] == 0

    time, dout = comparator(1.3e-6, start=T0)
    write_table(tmp_path / "offset.dat", {"time": time, "v(dout)": dout})
    assert main(["offset", "--data", "offset.dat", "--t0", str(T0), "--vdd", "1.62"]) == 0
    assert figures(capsys.readouterr().out) == {"offset_ua": pytest.approx(1.3, abs=1e-3),
                                                "within": 0}


def test_vdd_from_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ber_case(tmp_path)
    del argv[argv.index("--vdd"):argv.index("--vdd") + 2]
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(argv) == 0
    assert figures(capsys.readouterr().out)["errors"] == 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert main(argv) == 2


# every command fails on bad input

CASES = {
    "ber": (ber_case, ["ber.dat"], "v(dout)"),
    "offset": (offset_case, ["offset.dat"], "v(dout)"),
    "thresholds": (thresholds_case, ["ramp.dat"], "v(ld)"),
    "settle": (settle_case, ["enable.dat", "ref.dat"], "i(vbias)"),
    "ld-times": (ld_times_case, ["ldtime.dat"], "v(ld)"),
}


def spoil(path, fault, column):
    if fault == "missing":
        path.unlink()
        return
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    if fault == "empty":
        lines = []
    elif fault == "garbled":
        fields[-1] = "1.2.3"
        lines[middle] = " ".join(fields)
    elif fault == "nan":
        fields[1] = "nan"
        lines[middle] = " ".join(fields)
    elif fault == "truncated row":
        lines[middle] = fields[0]
    elif fault == "missing column":
        lines[0] = lines[0].replace(column, "v(other)")
    elif fault == "not increasing":
        lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    path.write_text("\n".join(lines) + "\n")


FAULTS = ["missing", "empty", "garbled", "nan", "truncated row", "missing column", "not increasing"]
SPOILED = [(command, target, fault) for command, (_, targets, _) in CASES.items()
           for target in targets for fault in FAULTS]


@pytest.mark.parametrize("command, target, fault", SPOILED,
                         ids=[f"{c}-{t}-{f}" for c, t, f in SPOILED])
def test_bad_input_fails(tmp_path, capsys, monkeypatch, command, target, fault):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    make, _, column = CASES[command]
    argv = make(tmp_path)
    spoil(tmp_path / target, fault, column)
    assert main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"henfiber_meas {command}: " in captured.err


def test_bits_file_missing(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ber_case(tmp_path)
    argv[argv.index("--bits") + 1] = str(tmp_path / "absent.bits")
    assert main(argv) == 2
    assert capsys.readouterr().out == ""


def test_no_crossing_in_thresholds(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = thresholds_case(tmp_path, up_level=0)
    assert main(argv) == 2
    assert capsys.readouterr().out == ""


def test_ramp_that_never_falls_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = thresholds_case(tmp_path)
    up = sweep(0.0, 10e-6, 1)
    time = ramp_time(len(up))
    write_table(tmp_path / "ramp.dat",
                {"time": time, "i(light)": up, "v(ld)": output(up, [(6.0e-6, 1)])})
    assert main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not rise and then fall" in captured.err
