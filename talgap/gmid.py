import csv
import math
from functools import lru_cache
from numbers import Real
from pathlib import Path

import numpy as np

# Tables of W = 10 um devices at |VDS| = 1.0 V with the bulk at the source. Every value is
# a magnitude, so PMOS rows read like NMOS ones.
TABLES = Path(__file__).resolve().parent.parent / "sizing" / "tables"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = ("tt", "ss", "ff")
COLUMNS = ("l_um", "vgs", "id_a", "gm_s", "gds_s", "vth", "vdsat", "gm_id", "id_w", "vov", "va")
RESULT = ("vgs", "vth", "vov", "vdsat", "gm_id", "id_w", "va")

# Interpolated on a log scale because they follow an exponential in weak inversion
LOGARITHMIC = ("id_w", "va")

LENGTH_TOLERANCE_UM = 1e-6


class TableError(ValueError):
    pass


def _number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _check_names(device, corner):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; tables exist for {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}; tables exist for {', '.join(CORNERS)}")


def path(device, corner, folder=TABLES):
    _check_names(device, corner)
    return Path(folder) / f"{device}_{corner}.csv"


@lru_cache(maxsize=None)
def _read(filename):
    filename = Path(filename)
    if not filename.is_file():
        raise TableError(f"no table {filename}; run sizing/sweep.py")
    with filename.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.reader(lines)
    header = tuple(next(reader, ()))
    if header != COLUMNS:
        raise TableError(f"{filename}: columns {header} are not {COLUMNS}")
    try:
        data = np.array([[float(value) for value in row] for row in reader if row])
    except ValueError as error:
        raise TableError(f"{filename}: {error}") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise TableError(f"{filename}: empty or holds a non-finite value")

    curves = {}
    for length in np.unique(data[:, 0]):
        rows = data[data[:, 0] == length]
        rows = rows[np.argsort(rows[:, 1])]
        rows.setflags(write=False)
        curves[float(length)] = {name: rows[:, position] for position, name in enumerate(COLUMNS)}
    return curves


def load(device, corner, folder=TABLES):
    """Curves of one device and corner, keyed by L in um, each a dict of column arrays."""
    return _read(path(device, corner, folder))


def lengths(device, corner, folder=TABLES):
    return sorted(load(device, corner, folder))


def _curve(device, corner, length, folder):
    curves = load(device, corner, folder)
    if not _number(length):
        raise TableError(f"L must be a finite number of um, not {length!r}")
    for tabulated, curve in curves.items():
        if abs(tabulated - length) <= LENGTH_TOLERANCE_UM:
            return curve
    known = ", ".join(f"{value:g}" for value in sorted(curves))
    raise TableError(f"L = {length} um is not in the {device} {corner} table; tabulated L: {known} um")


def _at_vgs(curve, vgs):
    point = {}
    for name in RESULT:
        if name in LOGARITHMIC:
            point[name] = float(np.exp(np.interp(vgs, curve["vgs"], np.log(curve[name]))))
        else:
            point[name] = float(np.interp(vgs, curve["vgs"], curve[name]))
    return point


def lookup(device, corner, length, gm_id=None, vov=None, folder=TABLES):
    """Operating point at L (um) and either gm_id (1/V) or vov (V), interpolated in VGS.

    Returns vgs, vth, vov, vdsat, gm_id, id_w (A/m) and va (V).
    """
    if (gm_id is None) == (vov is None):
        raise TableError("give exactly one of gm_id and vov")
    curve = _curve(device, corner, length, folder)

    if gm_id is not None:
        target, name = gm_id, "gm_id"
        # gm/ID bends over below its peak in weak inversion, so only the branch above it is used
        start = int(np.argmax(curve["gm_id"]))
        key = curve["gm_id"][start:][::-1]
        vgs_axis = curve["vgs"][start:][::-1]
    else:
        target, name = vov, "vov"
        key = curve["vov"]
        vgs_axis = curve["vgs"]

    if not _number(target):
        raise TableError(f"{name} must be a finite number, not {target!r}")
    if not key[0] <= target <= key[-1]:
        raise TableError(
            f"{name} = {target:g} is outside the {device} {corner} table at L = {length} um "
            f"({key[0]:.4g} to {key[-1]:.4g})"
        )
    return _at_vgs(curve, float(np.interp(target, key, vgs_axis)))


def size(device, corner, length, gm_id, current, folder=TABLES):
    """Width in um that carries current (A) at gm_id (1/V) and L (um)."""
    if not _number(current) or current <= 0:
        raise TableError(f"current must be a positive number of amperes, not {current!r}")
    point = lookup(device, corner, length, gm_id=gm_id, folder=folder)
    return current / point["id_w"] * 1e6
