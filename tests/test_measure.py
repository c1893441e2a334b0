import math

import numpy as np
import pytest

from talgap import measure
from talgap.measure import MeasureError

TEMPS = np.arange(-20.0, 101.0, 10.0)


# ACCURACY

def test_error_pct():
    assert measure.error_pct(1.0710, 1.05) == pytest.approx(2.0)
    assert measure.error_pct(1.0290, 1.05) == pytest.approx(-2.0)


@pytest.mark.parametrize("value, target", [(None, 1.05), (1.05, float("nan")), ("1.05", 1.05), (1.05, 0)])
def test_error_pct_rejects_bad_input(value, target):
    with pytest.raises(MeasureError):
        measure.error_pct(value, target)


def test_worst_error_picks_the_largest_magnitude():
    curves = {3.0: [1.0500, 1.0605], 3.3: [1.0500, 1.0500], 3.6: [1.0290, 1.0510]}
    assert measure.worst_error_pct(curves, 1.05) == pytest.approx(2.0)
    assert measure.worst_error_pct([1.0500, 1.0605], 1.05) == pytest.approx(1.0)


def test_alive():
    assert measure.alive(1.00, 1.05)
    assert measure.alive(1.10, 1.05)
    assert not measure.alive(0.0, 1.05)
    assert not measure.alive(0.94, 1.05)
    assert not measure.alive(1.16, 1.05)
    assert measure.alive(0.94, 1.05, frac=0.2)
    with pytest.raises(MeasureError):
        measure.alive(float("nan"), 1.05)


# TEMPERATURE COEFFICIENT

def test_box_tc_of_a_line():
    volts = 1.05 * (1 + 20e-6 * (TEMPS - 40))
    assert measure.box_tc_ppm(TEMPS, volts) == pytest.approx(20.0, rel=1e-9)
    assert measure.box_tc_ppm(TEMPS[::-1], volts[::-1]) == pytest.approx(20.0, rel=1e-9)


def test_box_tc_of_a_parabola_uses_the_mean():
    volts = 1.05 - 2e-7 * (TEMPS - 40) ** 2
    spread = volts.max() - volts.min()
    expected = spread / (np.mean(volts) * 120) * 1e6
    assert measure.box_tc_ppm(TEMPS, volts) == pytest.approx(expected, rel=1e-12)
    assert measure.box_tc_ppm(TEMPS, volts) == pytest.approx(5.714, rel=1e-3)


def test_box_tc_picks_the_worst_curve():
    curves = {
        3.0: 1.05 * (1 + 10e-6 * (TEMPS - 40)),
        3.3: 1.05 * (1 - 35e-6 * (TEMPS - 40)),
        3.6: 1.05 * (1 + 25e-6 * (TEMPS - 40)),
    }
    assert measure.box_tc_ppm(TEMPS, curves) == pytest.approx(35.0, rel=1e-9)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([], []),
        (TEMPS, TEMPS[:-1] * 0 + 1.05),
        (TEMPS, np.where(TEMPS == 40, np.nan, 1.05)),
        ([27.0, 27.0], [1.05, 1.06]),
        (TEMPS, {}),
        (TEMPS, {3.3: [1.05] * 3}),
        (TEMPS, [None] * len(TEMPS)),
    ],
)
def test_box_tc_rejects_bad_input(temps, volts):
    with pytest.raises(MeasureError):
        measure.box_tc_ppm(temps, volts)


# SETTLING

TIME = np.linspace(0, 50e-6, 5001)
T0 = 5e-6
TAU = 2e-6


def step(sign=1.0):
    after = np.clip(TIME - T0, 0, None)
    return 1.05 * (1 - sign * np.exp(-after / TAU) * (TIME >= T0))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_an_exponential(sign):
    # Rising from zero and falling from twice the final value take the same time
    expected = TAU * math.log(1 / 0.005)
    assert measure.settling_time(TIME, step(sign), T0, 1.05, 0.005) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_a_late_excursion():
    volts = np.full_like(TIME, 1.05)
    volts[(TIME > 20e-6) & (TIME < 21e-6)] = 1.04
    assert measure.settling_time(TIME, volts, T0, 1.05, 0.005) == pytest.approx(21e-6 - T0, abs=2e-8)


def test_settling_is_zero_only_when_inside_at_t0():
    volts = np.full_like(TIME, 1.051)
    assert measure.settling_time(TIME, volts, T0, 1.05, 0.005) == 0.0

    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.settling_time(times, [0.0, 1.0, 1.0, 1.0], 0.0, 1.0, 0.01) == pytest.approx(0.99)
    assert measure.settling_time(times, [0.0, 1.0, 1.0, 1.0], 0.5, 1.0, 0.01) == pytest.approx(0.49)


def test_dead_circuit_never_settles():
    with pytest.raises(MeasureError, match="never settles"):
        measure.settling_time(TIME, np.zeros_like(TIME), T0, 1.05, 0.005)
    with pytest.raises(MeasureError, match="zero"):
        measure.settling_time(TIME, np.zeros_like(TIME), T0, 0.0, 0.005)


@pytest.mark.parametrize(
    "times, volts, t0, message",
    [
        (TIME[::-1], step(), T0, "increasing"),
        (TIME, step()[:-1], T0, "points"),
        (TIME, np.where(TIME > 30e-6, np.nan, 1.05), T0, "NaN"),
        ([], [], 0.0, "empty"),
        (TIME, step(), 60e-6, "outside the record"),
        (TIME, step(), -1e-6, "outside the record"),
    ],
)
def test_settling_rejects_bad_input(times, volts, t0, message):
    with pytest.raises(MeasureError, match=message):
        measure.settling_time(times, volts, t0, 1.05, 0.005)


# PHASE MARGIN

FREQ = np.logspace(0, 9, 901)


def loop(gain, *poles):
    response = np.full(FREQ.shape, gain, dtype=complex)
    for pole in poles:
        response /= 1 + 1j * FREQ / pole
    return response


def test_phase_margin_of_one_pole():
    f_unity, margin = measure.phase_margin(FREQ, loop(1000, 100))
    assert f_unity == pytest.approx(100 * math.sqrt(1000**2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(f_unity / 100)), abs=0.05)
    assert margin == pytest.approx(90.06, abs=0.05)


def test_phase_margin_of_two_poles():
    gain, first, second = 1000.0, 100.0, 1e5
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a)
    expected_unity = math.sqrt(square)
    expected_phase = math.atan(expected_unity / first) + math.atan(expected_unity / second)
    expected_margin = 180 - math.degrees(expected_phase)

    f_unity, margin = measure.phase_margin(FREQ, loop(gain, first, second))
    assert f_unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 45 < margin < 60


def test_phase_margin_below_minus_180():
    # Three poles take the phase past -180 degrees, so the margin is negative
    f_unity, margin = measure.phase_margin(FREQ, loop(1000, 1e3, 1e3, 1e3))
    expected_unity = 1e3 * math.sqrt(100 - 1)
    assert f_unity == pytest.approx(expected_unity, rel=2e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(expected_unity / 1e3)), abs=0.2)
    assert margin < -60


def test_swapped_sign_fails():
    with pytest.raises(MeasureError, match="swapped sign"):
        measure.phase_margin(FREQ, -loop(1000, 100, 1e5))


@pytest.mark.parametrize("response", [loop(0.5, 100), loop(1e6, 1e5)])
def test_no_unity_crossing_fails(response):
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        measure.phase_margin(FREQ, response)


@pytest.mark.parametrize(
    "freq, response, message",
    [
        (FREQ[::-1], loop(1000, 100), "increasing"),
        (FREQ, loop(1000, 100)[:-1], "points"),
        (np.concatenate(([0.0], FREQ[1:])), loop(1000, 100), "positive"),
        ([], [], "empty"),
    ],
)
def test_phase_margin_rejects_bad_input(freq, response, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_margin(freq, response)


# NOISE

NOISE_FREQ = np.logspace(0, 6, 601)


def test_white_noise():
    density = np.full_like(NOISE_FREQ, 100e-9)
    expected = 100e-9 * math.sqrt(1e5 - 10) * 1e6
    assert measure.integrated_noise_uv(NOISE_FREQ, density, 10, 1e5) == pytest.approx(expected, rel=1e-9)
    doubled = measure.integrated_noise_uv(NOISE_FREQ, 2 * density, 10, 1e5)
    assert doubled == pytest.approx(2 * expected, rel=1e-9)
    assert measure.integrated_noise_uv(NOISE_FREQ, density, 15, 7e4) == pytest.approx(
        100e-9 * math.sqrt(7e4 - 15) * 1e6, rel=1e-9
    )


def test_flicker_noise():
    density = np.sqrt(1e-12 / NOISE_FREQ)
    expected = math.sqrt(1e-12 * math.log(1e4)) * 1e6
    assert measure.integrated_noise_uv(NOISE_FREQ, density, 10, 1e5) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize(
    "freq, density, f_low, f_high, message",
    [
        (NOISE_FREQ, np.full(601, 1e-7), 0.1, 1e5, "outside"),
        (NOISE_FREQ, np.full(601, 1e-7), 10, 1e7, "outside"),
        (NOISE_FREQ, np.full(601, 1e-7), 1e5, 10, "not above"),
        (NOISE_FREQ[::-1], np.full(601, 1e-7), 10, 1e5, "increasing"),
        (NOISE_FREQ, np.full(600, 1e-7), 10, 1e5, "points"),
        (NOISE_FREQ, np.full(601, -1e-7), 10, 1e5, "negative"),
        (NOISE_FREQ, np.full(601, np.nan), 10, 1e5, "NaN"),
    ],
)
def test_noise_rejects_bad_input(freq, density, f_low, f_high, message):
    with pytest.raises(MeasureError, match=message):
        measure.integrated_noise_uv(freq, density, f_low, f_high)


# SUPPLY REJECTION

PSRR_FREQ = np.logspace(0, 6, 61)


def test_psrr_worst_at_the_band_edge():
    rising = 1e-3 * (1 + 1j * PSRR_FREQ / 1e3)
    assert measure.psrr_db(PSRR_FREQ, rising, 1e4) == pytest.approx(20 * math.log10(1e-3 * math.sqrt(101)))
    assert measure.psrr_db(PSRR_FREQ, rising, 1e3) == pytest.approx(20 * math.log10(1e-3 * math.sqrt(2)))


def test_psrr_interpolates_at_f_max():
    rising = 1e-3 * (1 + 1j * PSRR_FREQ / 1e3)
    expected = 20 * math.log10(1e-3 * math.sqrt(1 + 20**2))
    assert measure.psrr_db(PSRR_FREQ, rising, 2e4) == pytest.approx(expected, abs=0.01)


def test_psrr_worst_at_low_frequency():
    falling = 1e-2 / (1 + 1j * PSRR_FREQ / 100)
    expected = 20 * math.log10(1e-2 / math.sqrt(1 + 1e-4))
    assert measure.psrr_db(PSRR_FREQ, falling, 1e4) == pytest.approx(expected)


def test_psrr_worst_in_the_middle():
    transfer = np.full(PSRR_FREQ.shape, 1e-3, dtype=complex)
    transfer[30] = 0.02j
    assert measure.psrr_db(PSRR_FREQ, transfer, 1e4) == pytest.approx(20 * math.log10(0.02))
    assert measure.psrr_db(PSRR_FREQ, transfer, 100) == pytest.approx(-60)


@pytest.mark.parametrize(
    "freq, transfer, f_max, message",
    [
        (PSRR_FREQ, np.zeros(61), 1e4, "zero"),
        (PSRR_FREQ, np.full(61, 1e-3), 1e7, "outside"),
        (PSRR_FREQ, np.full(61, 1e-3), 0.5, "outside"),
        (PSRR_FREQ[::-1], np.full(61, 1e-3), 1e4, "increasing"),
        (PSRR_FREQ, np.full(60, 1e-3), 1e4, "points"),
        (PSRR_FREQ, ["x"] * 61, 1e4, "not numbers"),
    ],
)
def test_psrr_rejects_bad_input(freq, transfer, f_max, message):
    with pytest.raises(MeasureError, match=message):
        measure.psrr_db(freq, transfer, f_max)


# LINE SENSITIVITY

SUPPLY = np.array([3.0, 3.1, 3.2, 3.3, 3.4, 3.5, 3.6])


def test_line_sensitivity_picks_the_worst_segment():
    slopes = np.array([2.0, 2.0, 5.0, 2.0, -7.0, 1.0]) * 1e-3
    vout = 1.05 + np.concatenate(([0.0], np.cumsum(slopes * 0.1)))
    assert measure.line_sensitivity_mv_per_v(SUPPLY, vout) == pytest.approx(7.0)
    assert measure.line_sensitivity_mv_per_v(SUPPLY[::-1], vout[::-1]) == pytest.approx(7.0)

    vout = 1.05 + 4e-3 * (SUPPLY - 3.0)
    assert measure.line_sensitivity_mv_per_v(SUPPLY[::-1], vout[::-1]) == pytest.approx(4.0)


def test_line_sensitivity_sorts_the_supply():
    order = [3, 0, 6, 1, 5, 2, 4]
    vout = 1.05 + 3e-3 * (SUPPLY - 3.0) + np.where(SUPPLY > 3.45, 0.5e-3, 0.0)
    assert measure.line_sensitivity_mv_per_v(SUPPLY[order], vout[order]) == pytest.approx(8.0)


@pytest.mark.parametrize(
    "vdd, vout, message",
    [
        (SUPPLY, SUPPLY[:-1], "points"),
        ([3.3], [1.05], "two points"),
        ([3.0, 3.3, 3.3], [1.05, 1.05, 1.06], "twice"),
        (SUPPLY, np.where(SUPPLY > 3.4, np.nan, 1.05), "NaN"),
        ([], [], "empty"),
    ],
)
def test_line_sensitivity_rejects_bad_input(vdd, vout, message):
    with pytest.raises(MeasureError, match=message):
        measure.line_sensitivity_mv_per_v(vdd, vout)
