"""Parameter file, fits and the model bench's deck runner."""

import os
import subprocess
import sys

import numpy as np
import pytest

from henfiber_model import fit, link
from henfiber_model.decks import run_deck
from henfiber_model.params import NAMES, ModelError, read_params, write_params

GOOD = {
    "pd_pole_hz": 113e6, "z_mid_ohm": 43e3, "f_low_hz": 200e3, "f_natural_hz": 270e6, "q": 1.0,
    "f_pole_hz": 400e6, "noise_out_v": 15e-3, "offset_v": 0.5e-3, "delay_rise_s": 1.2e-9,
    "delay_fall_s": 1.4e-9, "swing_v": 0.7,
}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.params"
    write_params(path, GOOD, "a test")
    assert read_params(path) == pytest.approx(GOOD, rel=1e-8)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        read_params(tmp_path / "model.params")


@pytest.mark.parametrize("text, message", [
    ("z_mid_ohm = 43k\n", "not a number"),
    ("z_mid_ohm = nan\n", "is nan"),
    ("z_mid_ohm 43000\n", "not a parameter line"),
    ("gain = 3\n", "not a parameter line"),
    ("z_mid_ohm = 1\nz_mid_ohm = 2\n", "given twice"),
])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "model.params"
    lines = [f"{name} = {GOOD[name]}" for name in NAMES if name != "z_mid_ohm"]
    path.write_text("\n".join(lines) + "\n" + text)
    with pytest.raises(ModelError, match=message):
        read_params(path)


def test_parameter_missing_from_file_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("\n".join(f"{name} = {GOOD[name]}" for name in NAMES[1:]) + "\n")
    with pytest.raises(ModelError, match="missing pd_pole_hz"):
        read_params(path)


def test_predict_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "henfiber_model", "predict",
                             "--params", str(tmp_path / "none.params")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no parameter file" in result.stderr


def test_predict_command_prints_the_figures(tmp_path):
    path = tmp_path / "model.params"
    write_params(path, GOOD)
    result = subprocess.run([sys.executable, "-m", "henfiber_model", "predict", "--params",
                             str(path)], capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 0.9 < float(figures["eye_ui"]) < 1
    assert float(figures["offset_in_ua"]) == pytest.approx(0.5e-3 / 43e3 * 1e6, rel=1e-4)


def test_front_end_fit_recovers_its_parameters():
    frequency = np.logspace(3, 9.3, 300)
    z = link.front_end(frequency, GOOD)
    values, misfit = fit.fit_front_end(frequency, z)
    for name in ("z_mid_ohm", "f_low_hz", "f_natural_hz", "q", "f_pole_hz"):
        assert values[name] == pytest.approx(GOOD[name], rel=0.01), name
    assert misfit < 1e-3


def test_front_end_fit_needs_the_whole_passband():
    frequency = np.logspace(3, 7, 100)
    with pytest.raises(ModelError, match="passband"):
        fit.fit_front_end(frequency, link.front_end(frequency, GOOD))


@pytest.mark.parametrize("pole", [113e6, 56e6])
def test_photodiode_pole_fit(pole):
    frequency = np.logspace(3, 9.3, 300)
    assert fit.fit_photodiode_pole(frequency, link.photodiode_pole(frequency, pole)) == \
        pytest.approx(pole, rel=1e-3)


def test_output_noise_of_a_white_density():
    frequency = np.linspace(0, 1e6, 1001)
    assert fit.output_noise(frequency, np.full(1001, 1e-8)) == pytest.approx(1e-5, rel=1e-9)
    with pytest.raises(ModelError):
        fit.output_noise(frequency, np.full(1001, np.nan))


def test_buffer_threshold_and_its_sweep():
    sweep = np.linspace(-0.03, 0.03, 301)
    output = np.where(sweep > 0.0021, 1.8, 0.0)
    assert fit.buffer_threshold(sweep, output, 1.8) == pytest.approx(0.0021, abs=2e-4)
    with pytest.raises(ModelError, match="0 times"):
        fit.buffer_threshold(sweep, np.zeros(301), 1.8)


@pytest.mark.parametrize("rise, fall", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_buffer_delays_by_direction(rise, fall):
    time = np.arange(0, 100e-9, 0.01e-9)
    # input high from 20 to 40 ns and from 60 to 80 ns; dout follows each edge by its delay
    drive = np.where((time // 20e-9) % 2 == 1, 0.3, -0.3)
    high = ((time > 20e-9 + rise) & (time < 40e-9 + fall)) | \
        ((time > 60e-9 + rise) & (time < 80e-9 + fall))
    dout = np.where(high, 1.8, 0.0)
    found_rise, found_fall = fit.buffer_delays(time, drive, dout, 0.0, 1.8, skip=10e-9)
    assert found_rise == pytest.approx(rise, abs=0.02e-9)
    assert found_fall == pytest.approx(fall, abs=0.02e-9)


def deck_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    root = tmp_path / "root"
    (root / "benches" / "model").mkdir(parents=True)
    run = tmp_path / "run"
    run.mkdir()
    return root, run


def test_run_deck_returns_what_the_deck_echoes(tmp_path, monkeypatch):
    root, run = deck_environment(tmp_path, monkeypatch)
    (root / "benches" / "model" / "divider.spice").write_text(
        "* divider\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n"
        "v1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 3k\n"
        ".control\nop\nlet half = v(b)\necho \"out_v = $&half\"\n.endc\n.end\n")
    assert run_deck("divider", root, run) == pytest.approx({"out_v": 1.35})
    name, seconds = (run / "cpu_seconds.txt").read_text().split()
    assert name == "divider" and 0 <= float(seconds) < 60


def test_run_deck_fails_on_an_ngspice_error(tmp_path, monkeypatch):
    root, run = deck_environment(tmp_path, monkeypatch)
    (root / "benches" / "model" / "broken.spice").write_text(
        "* broken\n.include $SIGNOFF_HEADER\nv1 a 0 1\nr1 a 0 1k\n"
        ".control\nop\nlet x = v(nowhere)\necho \"x = $&x\"\n.endc\n.end\n")
    with pytest.raises(ModelError, match="ngspice failed"):
        run_deck("broken", root, run)


def test_run_deck_needs_signoff(tmp_path, monkeypatch):
    root, run = deck_environment(tmp_path, monkeypatch)
    (root / "benches" / "model" / "any.spice").write_text("* any\n.include $SIGNOFF_HEADER\n.end\n")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(ModelError, match="SIGNOFF_HEADER is not set"):
        run_deck("any", root, run)
    with pytest.raises(ModelError, match="no deck"):
        run_deck("none", root, run)
