import numpy as np
import pytest

from henfiber_meas.ber import circular_mean_phase, flag_delay, measure_ber
from henfiber_meas.data import MeasurementError
from henfiber_meas.prbs import prbs7

UI = 10e-9
VDD = 1.8
EDGE = 1e-9
BITS = prbs7(554)


def uneven_time(end, seed=1, low=0.02e-9, high=0.3e-9):
    """Random steps shorter than half an edge, so every crossing interpolates exactly."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(low, high, int(1.2 * end / low))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def nrz(bits, delay, time, ui=UI, shifts=None, rise=0.0, fall=0.0):
    """dout for bits, delayed, with linear edges of EDGE centred on each crossing.

    shifts maps a bit index to an extra delay of the edge at its start.
    rise and fall add to every rising or falling edge.
    """
    shifts = shifts or {}
    corner_time = [time[0]]
    corner_level = [VDD * bits[0]]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = k * ui + delay + shifts.get(k, 0.0) + (rise if bits[k] else fall)
        corner_time += [centre - EDGE / 2, centre + EDGE / 2]
        corner_level += [VDD * bits[k - 1], VDD * bits[k]]
    corner_time.append(max(time[-1], corner_time[-1]) + 1)
    corner_level.append(corner_level[-1])
    return np.interp(time, corner_time, corner_level)


def run(dout, time, idd=None, bits=BITS, ui=UI, **options):
    if idd is None:
        idd = np.full_like(time, 5e-3)
    settings = dict(first=300, last=553, vdd=VDD, max_latency_ui=10)
    settings.update(options)
    return measure_ber(time, dout, idd, bits, ui, **settings)


def compared_edges(bits=BITS, first=300, last=553):
    return [k for k in range(first + 1, last + 1) if bits[k] != bits[k - 1]]


TIME = uneven_time(560 * UI)


# latency

@pytest.mark.parametrize("delay_ui", [0.3, 2.3, 5.6])
def test_clean_pattern(delay_ui):
    result = run(nrz(BITS, delay_ui * UI, TIME), TIME)
    assert result.errors == 0
    assert result.latency_ns == pytest.approx(delay_ui * 10, abs=1e-3)
    assert result.eye_ui == pytest.approx(1.0, abs=1e-6)
    assert result.idd_ma == pytest.approx(5.0)


def test_latency_at_150_mbps():
    ui = 1 / 150e6
    time = uneven_time(560 * ui, seed=2)
    result = run(nrz(BITS, 1.4 * ui, time, ui=ui), time, ui=ui)
    assert result.errors == 0
    assert result.latency_ns == pytest.approx(1.4 * ui * 1e9, abs=1e-3)


def test_crossings_spread_across_the_wrap():
    # crossing phases alternate between 0.85 and 1.05 UI, so a plain mean would sample on the edges
    shifts = {k: (0.1 if i % 2 else -0.1) * UI for i, k in enumerate(compared_edges())}
    result = run(nrz(BITS, 0.95 * UI, TIME, shifts=shifts), TIME)
    assert result.errors == 0
    assert result.latency_ns == pytest.approx(9.5, abs=0.1)
    assert result.eye_ui == pytest.approx(0.8, abs=1e-6)


def test_circular_mean_wraps():
    times = np.array([0.95, 1.05, 2.9, 3.1]) * UI
    phase = circular_mean_phase(times, UI)
    assert min(phase, UI - phase) == pytest.approx(0.0, abs=1e-15)
    assert circular_mean_phase(np.array([0.2, 1.4]) * UI, UI) == pytest.approx(0.3 * UI)
    assert circular_mean_phase(np.array([]), UI) is None


def test_latency_search_limit():
    dout = nrz(BITS, 3.3 * UI, TIME)
    assert run(dout, TIME, max_latency_ui=3).errors == 0
    assert run(dout, TIME, max_latency_ui=2).errors > 50


# errors

def test_counts_wrong_bits_inside_the_window_only():
    received = BITS.copy()
    for k in (150, 299, 320, 401, 553):
        received[k] ^= 1
    result = run(nrz(received, 2.3 * UI, TIME), TIME)
    assert result.errors == 3
    assert result.wrong.tolist() == [320, 401, 553]
    assert result.eye_ui == 0


def test_stuck_output_is_a_result():
    high = run(np.full_like(TIME, VDD), TIME)
    low = run(np.zeros_like(TIME), TIME)
    ones = int(BITS[300:554].sum())
    assert high.errors == 254 - ones
    assert low.errors == ones
    assert high.eye_ui == 0 and low.eye_ui == 0
    assert high.lag == 0


def test_inverted_output_is_wrong():
    result = run(nrz(1 - BITS, 2.3 * UI, TIME), TIME)
    assert result.errors > 100
    assert result.eye_ui == 0


def test_bits_past_the_data_are_errors():
    # the last two sampling instants, at 554.8 and 555.8 UI, fall past the data
    time = uneven_time(554 * UI, seed=4)
    result = run(nrz(BITS, 2.3 * UI, time), time)
    assert result.errors == 2
    assert result.wrong.tolist() == [552, 553]


def test_threshold_is_half_the_supply():
    # a dout that only reaches 0.8 V never passes 0.9 V
    result = run(nrz(BITS, 2.3 * UI, TIME) * 0.8 / VDD, TIME)
    assert result.errors == int(BITS[300:554].sum())


# eye

@pytest.mark.parametrize("early, late", [(-0.08, 0.12), (0.12, -0.08)])
def test_eye_is_peak_to_peak_in_either_order(early, late):
    edges = compared_edges()
    shifts = {edges[10]: early * UI, edges[-10]: late * UI}
    result = run(nrz(BITS, 2.3 * UI, TIME, shifts=shifts), TIME)
    assert result.errors == 0
    assert result.eye_ui == pytest.approx(0.8, abs=1e-6)


def test_eye_counts_both_edge_directions():
    result = run(nrz(BITS, 2.3 * UI, TIME, rise=0.07 * UI, fall=-0.05 * UI), TIME)
    assert result.eye_ui == pytest.approx(0.88, abs=1e-6)


@pytest.mark.parametrize("delay_ui", [2.3, 5.6])
def test_eye_ignores_edges_before_the_window(delay_ui):
    # at 5.6 UI of delay, the late edges of bits 296 to 300 still fall after 300 UI
    shifts = {k: 0.3 * UI for k in range(100, 301) if BITS[k] != BITS[k - 1]}
    result = run(nrz(BITS, delay_ui * UI, TIME, shifts=shifts), TIME)
    assert result.errors == 0
    assert result.eye_ui == pytest.approx(1.0, abs=1e-6)


def test_glitch_closes_the_eye():
    dout = nrz(BITS, 2.3 * UI, TIME)
    # a runt pulse 0.25 UI into bit 400, with half-level crossings at 0.19 and 0.31 UI
    glitch = 0.4e-9
    centre = 402.55 * UI
    pulse = np.interp(TIME, [centre - 2 * glitch, centre - glitch, centre + glitch, centre + 2 * glitch],
                      [0, 1, 1, 0])
    level = VDD * BITS[400]
    dout = dout + (VDD - 2 * level) * pulse
    result = run(dout, TIME)
    assert result.errors == 0
    assert result.eye_ui == pytest.approx(0.69, abs=1e-6)


def test_eye_zero_with_one_crossing():
    bits = np.zeros(554, dtype=int)
    bits[400:] = 1
    result = run(nrz(bits, 2.3 * UI, TIME), TIME, bits=bits)
    assert result.errors == 0
    assert result.eye_ui == 0


# supply current

def test_idd_is_time_weighted_over_the_compared_bits():
    # 3.5 mA mean with 0.5 mA of 20 ns ripple, sampled three times as densely on the high half
    rng = np.random.default_rng(5)
    base = uneven_time(560 * UI, seed=6)
    extra = rng.uniform(0, 560 * UI, 200000)
    extra = extra[np.sin(2 * np.pi * extra / 20e-9) > 0]
    time = np.unique(np.concatenate((base, extra)))
    idd = 3.5e-3 + 0.5e-3 * np.sin(2 * np.pi * time / 20e-9)
    idd[time < 299 * UI] = 0.1
    result = run(nrz(BITS, 2.3 * UI, time), time, idd=idd)
    assert result.idd_ma == pytest.approx(3.5, abs=2e-3)
    assert np.mean(idd[time >= 300 * UI]) * 1e3 > 3.6


def test_negative_idd_is_refused():
    with pytest.raises(MeasurementError, match="idd"):
        run(nrz(BITS, 2.3 * UI, TIME), TIME, idd=np.full_like(TIME, -5e-3))


def test_idd_span_must_be_covered():
    time = uneven_time(500 * UI)
    with pytest.raises(MeasurementError):
        run(nrz(BITS, 2.3 * UI, time), time)


def test_too_few_bits():
    with pytest.raises(MeasurementError):
        run(nrz(BITS, 2.3 * UI, TIME), TIME, bits=BITS[:500])


# pattern start

START = 0.9e-6 + 0.37 * UI
LATE_TIME = uneven_time(2 * START + 560 * UI, seed=8)


def late(bits=BITS, delay_ui=2.3, start=START, time=LATE_TIME):
    """dout for a pattern whose bit 0 is sent at start, held at the first bit before it."""
    return nrz(bits, 0.0, time - start - delay_ui * UI)


def test_pattern_start_known_answer():
    result = run(late(), LATE_TIME, t0=START)
    assert result.errors == 0
    assert result.latency_ns == pytest.approx(23.0, abs=1e-3)
    assert result.eye_ui == pytest.approx(1.0, abs=1e-6)


def test_eye_phase_from_the_pattern_start():
    # bit 0 half a UI off the time grid, crossings spread by 0.1 UI either way
    start = 0.9e-6 + 0.5 * UI
    shifts = {k: (0.1 if i % 2 else -0.1) * UI for i, k in enumerate(compared_edges())}
    dout = nrz(BITS, 0.0, LATE_TIME - start - 2.0 * UI, shifts=shifts)
    result = run(dout, LATE_TIME, t0=start)
    assert result.errors == 0
    assert result.eye_ui == pytest.approx(0.8, abs=1e-6)


@pytest.mark.parametrize("start", [2 * START, START / 2, 0.0])
def test_wrong_pattern_start_fails(start):
    assert run(late(), LATE_TIME, t0=start).errors > 50


def test_negative_pattern_start_is_refused():
    with pytest.raises(MeasurementError, match="pattern start"):
        run(late(), LATE_TIME, t0=-START)
    with pytest.raises(MeasurementError, match="pattern start"):
        run(late(), LATE_TIME, t0=float("nan"))


def test_counts_wrong_bits_from_the_pattern_start():
    received = BITS.copy()
    for k in (299, 320, 401):
        received[k] ^= 1
    result = run(late(received), LATE_TIME, t0=START)
    assert result.errors == 2
    assert result.wrong.tolist() == [320, 401]


def test_idd_from_the_pattern_start():
    idd = np.where(LATE_TIME < START + 299 * UI, 0.1, 4e-3)
    result = run(late(), LATE_TIME, idd=idd, t0=START)
    assert result.idd_ma == pytest.approx(4.0)


def test_data_must_cover_the_delayed_window():
    time = uneven_time(START + 500 * UI, seed=9)
    with pytest.raises(MeasurementError):
        run(late(time=time), time, t0=START)


# acquisition from bit 0

def test_acquisition_ends_with_the_last_wrong_bit():
    received = BITS.copy()
    for k in (0, 5, 17, 36):
        received[k] ^= 1
    result = run(nrz(received, 2.3 * UI, TIME), TIME)
    assert result.errors == 0
    assert result.acquire_ns == pytest.approx(370.0)


def test_acquisition_is_zero_when_every_bit_is_right():
    assert run(nrz(BITS, 2.3 * UI, TIME), TIME).acquire_ns == 0.0


def test_acquisition_after_a_stuck_start():
    # dout held low until 100 UI after bit 0, then right: the last wrong bit is the last one
    # of bits 0 to 97 (with 2.3 UI of delay, bit k is sampled at k + 2.8 UI)
    dout = nrz(BITS, 2.3 * UI, TIME)
    dout[TIME < 100 * UI] = 0.0
    last_one = max(k for k in range(98) if BITS[k])
    result = run(dout, TIME)
    assert result.errors == 0
    assert result.acquire_ns == pytest.approx((last_one + 1) * 10.0)


def test_acquisition_counts_from_the_pattern_start():
    received = BITS.copy()
    received[41] ^= 1
    result = run(late(received), LATE_TIME, t0=START)
    assert result.errors == 0
    assert result.acquire_ns == pytest.approx(420.0)


def test_acquisition_takes_wrong_bits_in_the_window_too():
    received = BITS.copy()
    for k in (12, 401):
        received[k] ^= 1
    result = run(nrz(received, 2.3 * UI, TIME), TIME)
    assert result.errors == 1
    assert result.acquire_ns == pytest.approx(4020.0)


# light-detect assertion

def ld_step(time, rise_at, width=2e-9, high=VDD):
    return np.interp(time, [rise_at - width / 2, rise_at + width / 2], [0.0, high])


@pytest.mark.parametrize("t0", [0.0, 0.2e-6])
def test_ld_assert_known_answer(t0):
    time = uneven_time(1e-6, seed=21)
    assert flag_delay(time, ld_step(time, t0 + 123.4e-9), t0, VDD) * 1e9 == \
        pytest.approx(123.4, abs=1e-6)


def test_ld_assert_threshold_is_half_the_supply():
    # a 200 ns ramp from 0 to 1.8 V crosses 0.9 V at 100 ns and 0.81 V at 90 ns
    time = uneven_time(1e-6, seed=22)
    ld = np.interp(time, [0.3e-6, 0.5e-6], [0.0, 1.8])
    assert flag_delay(time, ld, 0.3e-6, 1.8) * 1e9 == pytest.approx(100.0, abs=1e-6)
    assert flag_delay(time, ld, 0.3e-6, 1.62) * 1e9 == pytest.approx(90.0, abs=1e-6)


def test_ld_assert_skips_a_pulse_before_t0():
    time = uneven_time(1e-6, seed=23)
    ld = ld_step(time, 50e-9) - ld_step(time, 80e-9) + ld_step(time, 450e-9)
    assert flag_delay(time, ld, 0.2e-6, VDD) * 1e9 == pytest.approx(250.0, abs=1e-6)


def test_ld_falling_after_t0_is_not_an_assertion():
    time = uneven_time(1e-6, seed=24)
    falling = VDD - ld_step(time, 0.5e-6)
    with pytest.raises(MeasurementError, match="already above"):
        flag_delay(time, falling, 0.2e-6, VDD)


@pytest.mark.parametrize("ld", [np.zeros_like, lambda time: np.full_like(time, 0.8)])
def test_ld_that_never_rises_fails(ld):
    time = uneven_time(1e-6, seed=25)
    with pytest.raises(MeasurementError, match="never rises"):
        flag_delay(time, ld(time), 0.2e-6, VDD)


def test_ld_must_cover_t0():
    time = uneven_time(1e-6, seed=26)
    with pytest.raises(MeasurementError, match="does not hold"):
        flag_delay(time, ld_step(time, 0.5e-6), 2e-6, VDD)


@pytest.mark.parametrize("t0", [1e-6, 0.2e-6])
def test_flag_release_known_answer(t0):
    time = uneven_time(3e-6, seed=27)
    flag = VDD - ld_step(time, t0 + 345.6e-9)
    assert flag_delay(time, flag, t0, VDD, rising=False) * 1e9 == pytest.approx(345.6, abs=1e-6)
    # the same flag read for a rise is already high at t0
    with pytest.raises(MeasurementError, match="already above"):
        flag_delay(time, flag, t0, VDD, rising=True)


def test_flag_that_never_falls_fails():
    time = uneven_time(1e-6, seed=28)
    with pytest.raises(MeasurementError, match="never falls"):
        flag_delay(time, np.full_like(time, VDD), 0.2e-6, VDD, rising=False)
    with pytest.raises(MeasurementError, match="already below"):
        flag_delay(time, np.zeros_like(time), 0.2e-6, VDD, rising=False)
