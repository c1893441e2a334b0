import math
import re
from dataclasses import dataclass, field
from numbers import Real
from pathlib import Path
from typing import Protocol

from talgap.kit import NUMBER

TARGET_FILE = Path(__file__).resolve().parent.parent / "cells" / "talgap_target.spice"

FIRST_CODE, LAST_CODE = 0, 31
PROBE_CODES = (8, 24)
PLAUSIBLE_V = (0.5, 2.0)

TARGET_PARAM = re.compile(r"\bvref_target\s*=\s*(\S+)", re.I)


class TrimError(ValueError):
    pass


class OutOfReach(TrimError):
    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


class Tester(Protocol):
    def read(self, code: int) -> float:
        """VREF in volts at 27 C with this trim code applied."""


@dataclass(frozen=True)
class TrimResult:
    code: int
    vref: float
    target: float
    error_pct: float
    reach: bool
    readings: dict = field(default_factory=dict)


def _plausible(value, what, noun="reading"):
    if value is None:
        raise TrimError(f"{what}: no {noun}")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TrimError(f"{what}: {value!r} is not a number")
    value = float(value)
    if math.isnan(value) or math.isinf(value):
        raise TrimError(f"{what}: {noun} is {value}")
    if value <= 0:
        raise TrimError(f"{what}: {noun} {value:g} V is not positive")
    low, high = PLAUSIBLE_V
    if not low <= value <= high:
        raise TrimError(f"{what}: {noun} {value:g} V is outside the plausible {low:g} to {high:g} V")
    return value


def read_target(path=TARGET_FILE):
    """VREF_TARGET in volts from the `.param vref_target=...` line of the target file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TrimError(f"cannot read the target file {path}: {error.strerror or error}") from None

    values = []
    for line in text.splitlines():
        words = line.strip()
        if not words.lower().startswith(".param"):
            continue
        for match in TARGET_PARAM.finditer(words):
            raw = match.group(1).strip("{}'\"")
            if not re.fullmatch(NUMBER, raw):
                raise TrimError(f"{path}: vref_target = {match.group(1)!r} is not a number")
            values.append(float(raw))

    if not values:
        raise TrimError(f"{path}: no '.param vref_target=...' line")
    if len(set(values)) > 1:
        raise TrimError(f"{path}: vref_target is given {len(values)} times with different values")
    return _plausible(values[0], f"{path}: vref_target", "value")


def trim(tester, target, strict=True):
    """Production trim: probe codes 8 and 24, interpolate, keep the nearest of three codes.

    With strict, a target beyond the reach of codes 0 to 31 raises OutOfReach, which carries
    the result. Otherwise the nearest end code comes back with reach False.
    """
    target = _plausible(target, "target", "value")
    readings = {}

    def read(code):
        if code not in readings:
            readings[code] = _plausible(tester.read(code), f"code {code}")
        return readings[code]

    low, high = PROBE_CODES
    v_low, v_high = read(low), read(high)
    if v_low == v_high:
        raise TrimError(f"codes {low} and {high} both read {v_low:g} V, so the trim has no slope")

    slope = (v_high - v_low) / (high - low)
    estimate = low + (target - v_low) / slope
    centre = min(max(math.floor(estimate + 0.5), FIRST_CODE), LAST_CODE)

    candidates = [code for code in (centre - 1, centre, centre + 1) if FIRST_CODE <= code <= LAST_CODE]
    for code in candidates:
        read(code)
    best = min(candidates, key=lambda code: (abs(readings[code] - target), abs(code - estimate)))
    vref = readings[best]

    # Out of reach when the kept code is an end code and the target lies beyond its reading
    reach = True
    if best in (FIRST_CODE, LAST_CODE):
        outward = -1 if best == FIRST_CODE else 1
        beyond = (target - vref) * math.copysign(1, slope) * outward
        reach = beyond <= 0

    result = TrimResult(
        code=best,
        vref=vref,
        target=target,
        error_pct=100 * (vref - target) / target,
        reach=reach,
        readings=dict(sorted(readings.items())),
    )
    if strict and not reach:
        raise OutOfReach(
            f"target {target:g} V is beyond the reach of codes {FIRST_CODE} to {LAST_CODE}: "
            f"code {best} reads {vref:g} V ({result.error_pct:+.2f}%)",
            result,
        )
    return result
