"""The model bench's comparisons: the ber posts it borrows, the transistors' eye and the worst."""

from pathlib import Path

import numpy as np
import pytest

from henfiber_meas.data import read_bits
from henfiber_model.bench import comparison, post_arguments, transistor_eye, worst_error
from henfiber_model.link import logic_waveform
from henfiber_model.params import ModelError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


class Eye:
    def __init__(self, eye_ui):
        self.eye_ui = eye_ui


@pytest.mark.parametrize("model, transistors", [(0.95, 0.97), (0.97, 0.95)])
def test_comparison_is_the_magnitude_of_the_difference(model, transistors):
    figures = dict(comparison("eye_150m", Eye(model), Eye(transistors)))
    assert figures == pytest.approx({"eye_150m_model_ui": model,
                                     "eye_150m_transistor_ui": transistors,
                                     "eye_150m_error_ui": 0.02})


@pytest.mark.parametrize("errors", [(0.01, 0.03, 0.002), (0.03, 0.002, 0.01), (0.002, 0.01, 0.03)])
def test_worst_error_is_the_largest_in_any_order(errors):
    figures = [("eye_ui", 0.5)]
    for name, error in zip(("a", "b", "c"), errors):
        figures += [(f"{name}_model_ui", 0.9), (f"{name}_error_ui", error)]
    assert worst_error(figures) == 0.03


@pytest.mark.parametrize("figures", [[], [("eye_ui", 0.9)], [("a_error_ui", float("nan"))]])
def test_worst_error_needs_finite_errors(figures):
    with pytest.raises(ModelError):
        worst_error(figures)


def test_posts_are_the_ber_benches():
    ber = post_arguments(ROOT, "ber")
    assert (ber.ui, ber.first, ber.last, ber.max_latency_ui, ber.t0) == (10e-9, 300, 553, 10, 0.0)
    assert post_arguments(ROOT, "ber150").ui == pytest.approx(6.666667e-9)
    with pytest.raises(ModelError, match="0 benches named"):
        post_arguments(ROOT, "no_such_bench")
    with pytest.raises(ModelError, match="not a henfiber_meas ber"):
        post_arguments(ROOT, "noise")


def write_record(path, shift=0.0, garble=False):
    """dout as the pattern 2 ns late, with one rising edge in the window moved by shift."""
    bits = read_bits(ROOT / "tests" / "cases" / "prbs7.bits")
    ui = 10e-9
    edges = [k * ui + 2e-9 for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    moved = next(k for k in range(400, 500) if bits[k] and not bits[k - 1])
    edges = [t + shift if abs(t - (moved * ui + 2e-9)) < 1e-12 else t for t in edges]
    directions = [1 if bits[k] else -1 for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    time, dout = logic_waveform(np.array(edges), np.array(directions), bits[0], 5.64e-6, VDD)
    lines = ["time v(dout) idd"] + [f"{t:.15g} {v:.6g} 0.004" for t, v in zip(time, dout)]
    if garble:
        lines[len(lines) // 2] = "1e-7 high 0.004"
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("shift, eye", [(0.0, 1.0), (1e-9, 0.9), (-2e-9, 0.8)])
def test_transistor_eye_on_the_ber_window(tmp_path, shift, eye):
    write_record(tmp_path / "eye.dat", shift)
    result = transistor_eye(tmp_path, ROOT, VDD, post_arguments(ROOT, "ber"), "eye.dat")
    assert result.errors == 0
    assert result.eye_ui == pytest.approx(eye, abs=0.002)


def test_transistor_eye_on_other_bits(tmp_path):
    write_record(tmp_path / "eye.dat", 1e-9)
    result = transistor_eye(tmp_path, ROOT, VDD, post_arguments(ROOT, "ber"), "eye.dat", 30, 156)
    assert (result.first, result.last) == (30, 156)
    assert result.eye_ui == pytest.approx(1.0, abs=0.002)


def test_missing_or_garbled_record_fails(tmp_path):
    ber = post_arguments(ROOT, "ber")
    with pytest.raises(ModelError, match="no such file"):
        transistor_eye(tmp_path, ROOT, VDD, ber, "eye.dat")
    write_record(tmp_path / "eye.dat", garble=True)
    with pytest.raises(ModelError, match="not a number"):
        transistor_eye(tmp_path, ROOT, VDD, ber, "eye.dat")
