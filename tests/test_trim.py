import math

import pytest

from talgap import trim
from talgap.trim import OutOfReach, TrimError, TrimResult, read_target

STEP = 0.003


class Curve:
    """Synthetic tester: VREF from a function of the code, or from a table that overrides it."""

    def __init__(self, function, table=None):
        self.function = function
        self.table = table or {}
        self.codes = []

    def read(self, code):
        assert isinstance(code, int) and 0 <= code <= 31
        self.codes.append(code)
        return self.table[code] if code in self.table else self.function(code)


def rising(code):
    return 1.05 + STEP * (code - 16)


def falling(code):
    return 1.05 - STEP * (code - 16)


def bowed(code):
    return 1.05 + STEP * (code - 16) + 1.2e-5 * (code - 16) ** 2


def nearest(function, target):
    return min(range(32), key=lambda code: abs(function(code) - target))


# KNOWN ANSWERS

@pytest.mark.parametrize(
    "function, answer",
    [(rising, 27), (rising, 3), (falling, 27), (falling, 3), (bowed, 29), (bowed, 2), (bowed, 13)],
)
def test_trim_finds_the_known_code(function, answer):
    target = function(answer) + 0.2 * STEP
    tester = Curve(function)

    result = trim.trim(tester, target)
    assert isinstance(result, TrimResult)
    assert result.code == answer == nearest(function, target)
    assert result.vref == function(answer)
    assert result.target == target
    assert result.error_pct == pytest.approx(100 * (function(answer) - target) / target, rel=1e-12)
    assert result.reach
    assert answer in result.readings and {8, 24} <= set(result.readings)
    assert len(result.readings) <= 5
    assert sorted(tester.codes) == sorted(set(tester.codes)), "a code was read twice"
    if function is not bowed:
        assert set(result.readings) == {8, 24, answer - 1, answer, answer + 1}


def test_trim_reuses_the_probe_readings():
    tester = Curve(rising)
    result = trim.trim(tester, rising(8) + 0.1 * STEP)
    assert result.code == 8
    assert sorted(tester.codes) == [7, 8, 9, 24]


@pytest.mark.parametrize("code, offset", [(0, -0.3), (1, -0.3), (30, 0.3), (31, 0.3)])
def test_trim_near_the_ends(code, offset):
    result = trim.trim(Curve(falling), falling(code) + offset * STEP)
    assert result.code == code
    assert result.reach
    assert set(result.readings) >= {8, 24}
    assert all(0 <= code <= 31 for code in result.readings)


# NEIGHBOURS

def test_nearest_neighbour_below_the_estimate():
    # Probes put the estimate at 20.5, so codes 20, 21 and 22 are read
    target = rising(20) + 0.5 * STEP
    table = {20: target - 0.0002, 21: target + 0.0015, 22: target + 0.0030}
    result = trim.trim(Curve(rising, table), target)
    assert result.code == 20
    assert set(result.readings) == {8, 20, 21, 22, 24}


def test_nearest_neighbour_above_the_estimate():
    target = rising(20) + 0.5 * STEP
    table = {20: target - 0.0035, 21: target - 0.0015, 22: target + 0.0001}
    result = trim.trim(Curve(rising, table), target)
    assert result.code == 22


def test_nearest_neighbour_on_a_falling_curve():
    target = falling(20) - 0.5 * STEP
    table = {20: target + 0.0035, 21: target + 0.0015, 22: target - 0.0001}
    result = trim.trim(Curve(falling, table), target)
    assert result.code == 22


# REACH

@pytest.mark.parametrize(
    "function, target, end",
    [
        (rising, rising(31) + 2 * STEP, 31),
        (rising, rising(0) - 2 * STEP, 0),
        (falling, falling(31) - 2 * STEP, 31),
        (falling, falling(0) + 2 * STEP, 0),
        (rising, rising(31) + 0.2 * STEP, 31),
    ],
)
def test_target_out_of_reach(function, target, end):
    with pytest.raises(OutOfReach, match="beyond the reach") as caught:
        trim.trim(Curve(function), target)
    assert caught.value.result.code == end

    result = trim.trim(Curve(function), target, strict=False)
    assert result.code == end
    assert not result.reach
    assert result.vref == function(end)
    assert math.copysign(1, result.error_pct) == math.copysign(1, function(end) - target)


# BAD READINGS

@pytest.mark.parametrize(
    "code, reading, message",
    [
        (24, None, "code 24: no reading"),
        (8, float("nan"), "code 8: reading is nan"),
        (24, "1.05", "not a number"),
        (8, True, "not a number"),
        (24, 0.0, "not positive"),
        (24, -1.05, "not positive"),
        (8, 3.3, "plausible"),
        (8, 0.2, "plausible"),
        (8, float("inf"), "inf"),
        (21, None, "code 21: no reading"),
        (20, float("nan"), "code 20"),
    ],
)
def test_bad_reading_fails(code, reading, message):
    tester = Curve(rising, {code: reading})
    with pytest.raises(TrimError, match=message):
        trim.trim(tester, rising(20) + 0.5 * STEP)


def test_flat_curve_fails():
    with pytest.raises(TrimError, match="no slope"):
        trim.trim(Curve(lambda code: 1.05), 1.05)


@pytest.mark.parametrize("target", [None, float("nan"), "1.05", 0.0, 5.0])
def test_bad_target_fails(target):
    with pytest.raises(TrimError, match="target"):
        trim.trim(Curve(rising), target)


# TARGET FILE

@pytest.mark.parametrize(
    "text, value",
    [
        (".param vref_target=1.057\n", 1.057),
        ("* zero-TC output at the centre code\n.PARAM  vref_target = 1.046\n", 1.046),
        (".param vfloor=0.2 vref_target={1.061} vceil=2\n", 1.061),
        ("* .param vref_target=1.2\n.param vref_target=1.05e0\n", 1.05),
    ],
)
def test_read_target(tmp_path, text, value):
    path = tmp_path / "talgap_target.spice"
    path.write_text(text)
    assert read_target(path) == value


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no '.param vref_target"),
        ("* .param vref_target=1.057\n", "no '.param vref_target"),
        (".param vref=1.057\n", "no '.param vref_target"),
        (".param vref_target=1.0xx\n", "not a number"),
        (".param vref_target=\n", "no '.param vref_target|not a number"),
        (".param vref_target=1.057\n.param vref_target=1.062\n", "different values"),
        (".param vref_target=12\n", "plausible"),
    ],
)
def test_garbled_target_file_fails(tmp_path, text, message):
    path = tmp_path / "talgap_target.spice"
    path.write_text(text)
    with pytest.raises(TrimError, match=message):
        read_target(path)


def test_missing_target_file_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot read the target file"):
        read_target(tmp_path / "nokit" / "talgap_target.spice")
