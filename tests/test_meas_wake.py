import numpy as np
import pytest

from henfiber_meas.ber import measure_ber
from henfiber_meas.cli import main
from henfiber_meas.data import MeasurementError, write_table
from henfiber_meas.wake import asleep_time, high_spans, measure_wake, sleep_current

from test_meas_ber import BITS, UI, VDD, nrz
from test_meas_cli import BITS_FILE, FAULTS, call, figures, spoil

T0 = 7e-6
SLEEP_AT = 5.2e-6
WAKE = 85e-9
DELAY = 2.3 * UI
FIRST, LAST = 20, 100
END = T0 + 115 * UI

# edges in the dark part of the run and in the part with light
SLOW = 20e-9
FAST = 1e-9


def uneven_grid(seed=31):
    """Steps of 2 to 8 ns in the dark and of 0.1 to 0.45 ns from 100 ns before the light, each
    shorter than half the edges there, so every crossing interpolates exactly."""
    rng = np.random.default_rng(seed)
    dark = np.cumsum(rng.uniform(2e-9, 8e-9, 2000))
    light = T0 - 100e-9 + np.cumsum(rng.uniform(0.1e-9, 0.45e-9, 6000))
    return np.concatenate(([0.0], dark[dark < T0 - 100e-9], light[light < END], [END]))


TIME = uneven_grid()


def step(at, edge, time=TIME):
    return np.interp(time, [at - edge / 2, at + edge / 2], [0.0, 1.0])


def pulse(start, end, edge, time=TIME):
    return step(start, edge, time) - step(end, edge, time)


def received_bit(k):
    return T0 + k * UI + DELAY


def clean_run(time=TIME):
    """Asleep from 5.2 us to 85 ns after the light arrives at T0, valid 150 ns after it."""
    sleep = VDD * (step(SLEEP_AT, SLOW, time) - step(T0 + WAKE, FAST, time))
    dout = np.where(time < T0 + 100e-9, 0.0, nrz(BITS, 0.0, time - T0 - DELAY))
    valid = VDD * step(T0 + 150e-9, FAST, time)

    # 5 mA awake, and asleep a ramp that averages 3.1 uA from 6.0 to 6.9 us
    asleep = 2.6e-6 + (time - 6.0e-6) / 0.9e-6 * 1e-6
    share = sleep / VDD
    idd = (1 - share) * 5e-3 + share * asleep
    return {"time": time, "v(dout)": dout, "v(valid)": valid, "v(xdut.sleep)": sleep, "idd": idd}


def measure(run, sleep_window=(6.0e-6, 6.9e-6)):
    time = run["time"]
    ber = measure_ber(time, run["v(dout)"], run["idd"], BITS, UI, FIRST, LAST, VDD, 10, T0)
    return measure_wake(time, run["v(xdut.sleep)"], run["v(dout)"], run["v(valid)"], run["idd"],
                        VDD, ber, UI, *sleep_window)


def with_sleep(*stretches):
    run = clean_run()
    run["v(xdut.sleep)"] = VDD * sum((pulse(start, end, edge) for start, end, edge in stretches),
                                     np.zeros_like(TIME))
    return run


# clean run

def test_clean_run():
    run = clean_run()
    ber = measure_ber(TIME, run["v(dout)"], run["idd"], BITS, UI, FIRST, LAST, VDD, 10, T0)
    assert ber.errors == 0
    assert ber.latency_ns == pytest.approx(23.0, abs=1e-3)
    assert ber.acquire_ns == pytest.approx(70.0)

    result = measure(run)
    assert result.sleep_ua == pytest.approx(3.1, rel=1e-3)
    assert result.asleep_us == pytest.approx(1.8, abs=1e-6)
    assert result.wake_ns == pytest.approx(85.0, abs=1e-6)
    assert result.dout_edges_asleep == 0
    assert result.valid_asleep_ns == 0
    assert result.valid_low_bits == 0


# sleep current

@pytest.mark.parametrize("start, end, expected", [
    (6.0e-6, 6.9e-6, 3.1),
    (5.3e-6, 6.9e-6, 2.6 + 0.1 / 0.9),
    (6.0e-6, T0 + 80e-9, 3.2),
])
def test_sleep_current_over_the_window(start, end, expected):
    assert measure(clean_run(), (start, end)).sleep_ua == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("start, end", [
    (5.1e-6, 6.9e-6),
    (5.195e-6, 6.9e-6),
    (6.0e-6, T0 + 86e-9),
    (6.0e-6, 7.2e-6),
    (6.0e-6, 2 * END),
    (6.9e-6, 6.0e-6),
])
def test_sleep_window_outside_sleep_fails(start, end):
    with pytest.raises(MeasurementError):
        measure(clean_run(), (start, end))


def test_sleep_window_edge_is_half_the_supply():
    # the sleep line passes 0.9 V at 5.2 us, on a 20 ns edge
    measure(clean_run(), (5.205e-6, 6.9e-6))
    with pytest.raises(MeasurementError, match="not high"):
        measure(clean_run(), (5.195e-6, 6.9e-6))


def test_sleep_line_low_inside_the_window_fails():
    run = with_sleep((SLEEP_AT, 6.5e-6, SLOW), (6.55e-6, T0 + WAKE, SLOW))
    with pytest.raises(MeasurementError, match="not high"):
        measure(run)


def test_negative_idd_gives_negative_sleep_current():
    run = clean_run()
    level = VDD / 2
    sleep = run["v(xdut.sleep)"]
    assert sleep_current(TIME, sleep, -run["idd"], level, 6.0e-6, 6.9e-6) == \
        pytest.approx(-3.1e-6, rel=1e-6)


# sleep and wake times

@pytest.mark.parametrize("stretches, expected", [
    ([(3.0e-6, 3.5e-6, SLOW), (SLEEP_AT, T0 + WAKE, SLOW)], 1.8),
    ([(SLEEP_AT, 6.0e-6, SLOW), (6.5e-6, T0 + WAKE, SLOW)], 0.5),
])
def test_asleep_is_the_last_stretch_before_the_light(stretches, expected):
    result = measure(with_sleep(*stretches), (6.6e-6, 6.9e-6))
    assert result.asleep_us == pytest.approx(expected, abs=1e-6)
    assert result.wake_ns == pytest.approx(85.0, abs=1e-6)


def test_asleep_ends_where_the_sleep_line_falls():
    run = with_sleep((SLEEP_AT, 6.5e-6, SLOW))
    assert asleep_time(TIME, run["v(xdut.sleep)"], VDD / 2, T0) == pytest.approx(1.3e-6)


@pytest.mark.parametrize("stretches", [
    [(T0 + 20e-9, T0 + WAKE, FAST)],
    [(-1e-6, T0 + WAKE, FAST)],
    [],
])
def test_sleep_line_that_never_rises_before_the_light_fails(stretches):
    with pytest.raises(MeasurementError, match="never rises"):
        measure(with_sleep(*stretches))


@pytest.mark.parametrize("stretches", [
    [(SLEEP_AT, 2 * END, SLOW)],
    [(SLEEP_AT, 6.95e-6, SLOW)],
])
def test_sleep_line_that_never_falls_after_the_light_fails(stretches):
    with pytest.raises(MeasurementError, match="sleep line"):
        measure(with_sleep(*stretches), (6.0e-6, 6.9e-6))


@pytest.mark.parametrize("wake_ns", [40.0, 160.0])
def test_wake_time(wake_ns):
    run = with_sleep((SLEEP_AT, T0 + wake_ns * 1e-9, SLOW))
    assert measure(run).wake_ns == pytest.approx(wake_ns, abs=1e-6)


# outputs while asleep

@pytest.mark.parametrize("line, expected", [
    ([1.8, 1.8, 0.0, 0.0, 1.8, 1.8], [(0.0, 1.5), (3.5, 5.0)]),
    ([0.0, 0.0, 1.8, 1.8, 0.0, 0.0], [(1.5, 3.5)]),
])
def test_spans_open_at_either_end_of_the_data(line, expected):
    assert high_spans(np.arange(6.0), np.array(line), 0.9) == expected


def test_outputs_while_asleep_from_the_start():
    # asleep from before the data until 1 us, then as in the clean run
    run = with_sleep((-1e-6, 1e-6, SLOW), (SLEEP_AT, T0 + WAKE, SLOW))
    run["v(dout)"] += VDD * pulse(0.4e-6, 0.45e-6, SLOW)
    run["v(valid)"] += VDD * pulse(0.5e-6, 0.53e-6, SLOW)
    result = measure(run)
    assert result.dout_edges_asleep == 2
    assert result.valid_asleep_ns == pytest.approx(30.0, abs=1e-6)
    assert result.asleep_us == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("start, end, edge, expected", [
    (6.3e-6, 6.35e-6, SLOW, 2),
    (4.0e-6, 4.05e-6, SLOW, 0),
    (5.19e-6, 5.25e-6, SLOW, 1),
    (T0 + 80e-9, T0 + 90e-9, FAST, 1),
    (T0 + 86e-9, T0 + 95e-9, FAST, 0),
])
def test_dout_edges_while_asleep(start, end, edge, expected):
    run = clean_run()
    run["v(dout)"] += VDD * pulse(start, end, edge)
    assert measure(run).dout_edges_asleep == expected


@pytest.mark.parametrize("start, edge, expected", [
    (6.2e-6, SLOW, 30.0),
    (4.0e-6, SLOW, 0.0),
    (5.185e-6, SLOW, 15.0),
    (T0 + 80e-9, FAST, 5.0),
])
def test_valid_time_while_asleep(start, edge, expected):
    run = clean_run()
    run["v(valid)"] += VDD * pulse(start, start + 30e-9, edge)
    assert measure(run).valid_asleep_ns == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("first_low, count, expected", [
    (50, 3, 3),
    (60, 1, 1),
    (18, 3, 1),
    (99, 3, 2),
])
def test_compared_bits_with_valid_low(first_low, count, expected):
    # valid low from 4 ns into the first bit as received to 4 ns before the end of the last
    run = clean_run()
    run["v(valid)"] -= VDD * pulse(received_bit(first_low) + 4e-9,
                                   received_bit(first_low + count) - 4e-9, FAST)
    assert measure(run).valid_low_bits == expected


# command line

def wake_case(folder, run=None):
    write_table(folder / "wake.dat", run or clean_run())
    return ["wake", "--data", "wake.dat", "--bits", BITS_FILE, "--ui", "10e-9", "--t0", str(T0),
            "--first", str(FIRST), "--last", str(LAST), "--max-latency-ui", "10",
            "--vdd", "1.8", "--sleep-from", "6e-6", "--sleep-to", "6.9e-6"]


def test_wake_command(tmp_path):
    done = call(wake_case(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result == {
        "errors": 0,
        "eye_ui": pytest.approx(1.0, abs=1e-5),
        "idd_ma": pytest.approx(5.0),
        "latency_ns": pytest.approx(23.0, abs=1e-3),
        "acquire_ns": pytest.approx(70.0),
        "sleep_ua": pytest.approx(3.1, rel=1e-3),
        "asleep_us": pytest.approx(1.8, abs=1e-5),
        "wake_ns": pytest.approx(85.0, abs=1e-3),
        "dout_edges_asleep": 0,
        "valid_asleep_ns": 0,
        "valid_low_bits": 0,
    }
    assert list(result)[:5] == ["errors", "eye_ui", "idd_ma", "latency_ns", "acquire_ns"]
    assert "dout_edges_asleep = 0" in done.stdout.splitlines()
    assert "valid_low_bits = 0" in done.stdout.splitlines()


def test_wake_levels_from_signoff_vdd(tmp_path, capsys, monkeypatch):
    # valid rises to 0.8 V while asleep, on 200 ns edges crossing 0.4 V at 6.2 and 6.5 us: never
    # above 0.9 V, and above 0.75 V from 6.2875 to 6.4125 us
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    run = clean_run()
    run["v(valid)"] += 0.8 * pulse(6.2e-6, 6.5e-6, 200e-9)
    argv = wake_case(tmp_path, run)
    assert main(argv) == 0
    assert figures(capsys.readouterr().out)["valid_asleep_ns"] == 0

    del argv[argv.index("--vdd"):argv.index("--vdd") + 2]
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert main(argv) == 0
    assert figures(capsys.readouterr().out)["valid_asleep_ns"] == pytest.approx(125.0, abs=1e-4)

    monkeypatch.delenv("SIGNOFF_VDD")
    assert main(argv) == 2


def test_wake_command_refuses_negative_idd(tmp_path):
    # the bit comparison's own supply current check stops it before the sleep current
    run = clean_run()
    run["idd"] = -run["idd"]
    done = call(wake_case(tmp_path, run), tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "idd" in done.stderr


SPOILED = [(fault, "v(dout)") for fault in FAULTS] + [
    ("missing column", "v(valid)"),
    ("missing column", "v(xdut.sleep)"),
    ("missing column", "idd"),
]


@pytest.mark.parametrize("fault, column", SPOILED, ids=[f"{f}-{c}" for f, c in SPOILED])
def test_wake_bad_input_fails(tmp_path, capsys, monkeypatch, fault, column):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = wake_case(tmp_path)
    spoil(tmp_path / "wake.dat", fault, column)
    assert main(argv) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "henfiber_meas wake: " in captured.err


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_wake_bad_file_fails_as_a_command(tmp_path, fault):
    argv = wake_case(tmp_path)
    spoil(tmp_path / "wake.dat", fault, "v(dout)")
    done = call(argv, tmp_path)
    assert done.returncode == 2
    assert done.stdout == ""
    assert "wake.dat" in done.stderr
