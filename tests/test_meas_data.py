import numpy as np
import pytest

from henfiber_meas.data import MeasurementError, read_bits, read_table, resolve, write_table
from henfiber_meas.waveform import crossings, time_above, time_average


def write_text(path, text):
    path.write_text(text)
    return path


# reader

def test_read_round_trip(tmp_path):
    path = tmp_path / "run.dat"
    write_table(path, {"time": [0, 1e-9, 3e-9], "v(dout)": [0, 0.9, 1.8], "idd": [1e-3, 2e-3, 3e-3]})
    table = read_table(path)
    assert table.names == ["time", "v(dout)", "idd"]
    assert np.allclose(table.time(), [0, 1e-9, 3e-9])
    assert np.allclose(table.column("idd"), [1e-3, 2e-3, 3e-3])


def test_read_ngspice_layout(tmp_path):
    path = write_text(tmp_path / "run.dat",
                      " time            v(out)          idd            \n"
                      " 5.05000000e-09  1.75941094e+00  4.05890603e-05 \n"
                      " 5.15000000e-09  1.76327656e+00  3.67234355e-05 \n")
    table = read_table(path)
    assert table.column("v(out)")[1] == pytest.approx(1.76327656)


BAD_TABLES = {
    "empty": "",
    "blank lines only": "\n\n  \n",
    "header only": "time v(dout)\n",
    "no header": "0 0\n1e-9 1.8\n",
    "garbled number": "time v(dout)\n0 0\n1e-9 1.8x\n2e-9 1.8\n",
    "short row": "time v(dout)\n0 0\n1e-9\n2e-9 1.8\n",
    "long row": "time v(dout)\n0 0\n1e-9 1.8 3\n2e-9 1.8\n",
    "nan": "time v(dout)\n0 0\n1e-9 nan\n2e-9 1.8\n",
    "inf": "time v(dout)\n0 0\n1e-9 inf\n2e-9 1.8\n",
    "repeated name": "time v(dout) v(dout)\n0 0 0\n1e-9 1 1\n",
}


@pytest.mark.parametrize("text", BAD_TABLES.values(), ids=BAD_TABLES.keys())
def test_read_rejects(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_table(write_text(tmp_path / "bad.dat", text))


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_table(tmp_path / "absent.dat")


def test_missing_column(tmp_path):
    table = read_table(write_text(tmp_path / "run.dat", "time v(dout)\n0 0\n1e-9 1\n"))
    with pytest.raises(MeasurementError, match="no column 'idd'"):
        table.column("idd")


@pytest.mark.parametrize("times", ["0 2e-9 1e-9", "0 1e-9 1e-9"], ids=["backwards", "repeated"])
def test_time_must_increase(tmp_path, times):
    rows = "".join(f"{t} 0\n" for t in times.split())
    table = read_table(write_text(tmp_path / "run.dat", "time v(dout)\n" + rows))
    with pytest.raises(MeasurementError, match="does not increase"):
        table.time()


def test_time_must_come_first(tmp_path):
    table = read_table(write_text(tmp_path / "run.dat", "i-sweep v(ld)\n0 0\n1e-6 1\n"))
    with pytest.raises(MeasurementError, match="not 'time'"):
        table.time()


def test_resolve_inside_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert resolve("ber.dat") == tmp_path / "ber.dat"
    assert str(resolve("/abs/ber.dat")) == "/abs/ber.dat"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert str(resolve("ber.dat")) == "ber.dat"


# bit lists

def test_bits_with_comment_and_spaces(tmp_path):
    path = write_text(tmp_path / "a.bits", "# header\n0110 01\n\n1 1\n")
    assert read_bits(path).tolist() == [0, 1, 1, 0, 0, 1, 1, 1]


@pytest.mark.parametrize("text", ["0102\n", "", "# only a comment\n"], ids=["digit", "empty", "comment"])
def test_bits_rejected(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_bits(write_text(tmp_path / "a.bits", text))


def test_bits_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_bits(tmp_path / "absent.bits")


# waveform helpers

def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    rising, up = crossings(time, values, 0.5, +1)
    falling, down = crossings(time, values, 0.5, -1)
    both, _ = crossings(time, values, 0.5)
    assert rising.tolist() == [0.25] and up.tolist() == [1]
    assert falling.tolist() == [3.5] and down.tolist() == [-1]
    assert both.tolist() == [0.25, 3.5]


def test_time_average_weights_by_time():
    # a 31 % duty pulse train sampled far more densely while high
    period = 30e-9
    shape_phase = [0, 0.01, 0.32, 0.34, 1.0]
    shape_level = [0, 3, 3, 0, 0]
    corners = (np.arange(10)[:, None] + np.array(shape_phase)[None, :]).ravel() * period
    rng = np.random.default_rng(3)
    high = (np.arange(10)[:, None] + rng.uniform(0.01, 0.32, (10, 300))).ravel() * period
    time = np.unique(np.concatenate((corners, high, np.linspace(0, 10 * period, 41))))
    values = np.interp(np.mod(time, period) / period, shape_phase, shape_level)
    expected = 3 * 0.31 + 1.5 * 0.01 + 1.5 * 0.02

    assert time_average(time, values, 0, 10 * period) == pytest.approx(expected, rel=1e-9)
    assert np.mean(values) > 2 * expected


def test_time_average_interpolates_window_ends():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 1.0, 3.0])
    assert time_average(time, values, 0.5, 2.5) == pytest.approx(1.5)


def test_time_average_outside_data():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasurementError):
        time_average(time, time, 0.0, 2.0)


def test_time_above_counts_partial_segments():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert time_above(time, values, 1.0, 0.0, 4.0) == pytest.approx(2.0)
    assert time_above(time, values, 1.0, 1.5, 4.0) == pytest.approx(1.0)
