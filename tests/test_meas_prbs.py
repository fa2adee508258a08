import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from henfiber_meas.data import read_bits
from henfiber_meas.prbs import PERIOD, prbs7

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def runs(bits):
    """(value, length) of every run, taken around one period so no run is split."""
    start = int(np.flatnonzero(bits[1:] != bits[:-1])[0]) + 1
    turned = np.roll(bits, -start)
    edges = np.flatnonzero(np.diff(turned)) + 1
    lengths = np.diff(np.concatenate(([0], edges, [len(turned)])))
    values = turned[np.concatenate(([0], edges))]
    return list(zip(values.tolist(), lengths.tolist()))


def test_first_bits():
    # seed 1111111, then s[n] = s[n-6] xor s[n-7]
    assert "".join(map(str, prbs7(16))) == "1111111000000100"


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert not any(np.array_equal(bits[:PERIOD], np.roll(bits[:PERIOD], shift))
                   for shift in range(1, PERIOD))
    assert bits[:PERIOD].sum() == 64


def test_run_lengths():
    found = runs(prbs7(PERIOD))
    assert found.count((1, 7)) == 1
    assert found.count((0, 6)) == 1
    assert max(length for value, length in found if value == 1) == 7
    assert max(length for value, length in found if value == 0) == 6
    assert len(found) == 64


def test_bad_seed():
    with pytest.raises(ValueError):
        prbs7(10, seed=0)


def test_committed_files_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "prbs7.py"), "--out", str(tmp_path)],
                   check=True)
    for name in ("prbs7.bits", "prbs7_100m.spice", "prbs7_150m.spice"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_bit_list():
    text = (CASES / "prbs7.bits").read_text().splitlines()
    assert "tools/prbs7.py" in text[0]
    assert all(len(line) == 64 for line in text[1:-1])
    assert np.array_equal(read_bits(CASES / "prbs7.bits"), prbs7(554))


def pwl(path):
    text = path.read_text()
    body = " ".join(line.lstrip("+") for line in text.splitlines() if not line.startswith("*"))
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", body).group(1).split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


@pytest.mark.parametrize("rate", [100e6, 150e6])
def test_pwl_source(rate):
    name = f"prbs7_{rate / 1e6:g}m"
    path = CASES / f"{name}.spice"
    lines = path.read_text().splitlines()
    assert "tools/prbs7.py" in lines[0]
    assert f".subckt {name} out vss" in lines
    assert max(len(line) for line in lines) <= 80

    time, level = pwl(path)
    ui = 1 / rate
    bits = prbs7(554)
    assert np.all(np.diff(time) > 0)
    assert time[0] == 0 and time[-1] == pytest.approx(554 * ui)

    middle = (np.arange(554) + 0.5) * ui
    expected = np.where(bits == 1, 18.2e-6, 1.8e-6)
    assert np.allclose(np.interp(middle, time, level), expected, rtol=1e-9)

    # ramps of 0.5 ns that start on a bit boundary
    start = (np.arange(1, 554) * ui)[bits[1:] != bits[:-1]]
    assert np.allclose(np.interp(start + 0.25e-9, time, level), 10e-6, rtol=1e-9)
    assert np.allclose(np.interp(start + 0.5e-9, time, level),
                       expected[1:][bits[1:] != bits[:-1]], rtol=1e-9)
    assert np.allclose(np.interp(start, time, level),
                       expected[:-1][bits[1:] != bits[:-1]], rtol=1e-9)
