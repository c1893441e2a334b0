from pathlib import Path

import pytest

from talgap import kit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "blocks"
CORNERS = list(kit.CORNERS)


def deck(bench, corner, cells, replace=None):
    """A block bench with the corner's models and the named cells placed after its title line."""
    lines = (BENCHES / bench).read_text().splitlines()
    includes = []
    for cell in cells:
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        if replace and cell in replace:
            text = replace[cell](text)
        includes.append(text)
    return "\n".join([lines[0], kit.header(corner), *includes, *lines[1:]]) + "\n"


def simulate(tmp_path, bench, corner, cells, replace=None):
    return kit.run(deck(bench, corner, cells, replace), tmp_path / f"{Path(bench).stem}_{corner}")


def figures(values, *names):
    missing = [name for name in names if name not in values]
    assert not missing, f"bench printed no {', '.join(missing)}"
    return [values[name] for name in names]


# LEVEL SHIFTER

@pytest.mark.parametrize("corner", CORNERS)
def test_ls_switches_rail_to_rail(tmp_path, corner):
    values = simulate(tmp_path, "ls.sp", corner, ["talgap_ls"])
    delays = figures(values, "outh_rise_ns", "outl_fall_ns", "outh_fall_ns", "outl_rise_ns")
    levels = figures(values, "outh_high_mv", "outl_low_mv", "outh_low_mv", "outl_high_mv")
    static = figures(values, "static_high_na", "static_low_na")
    (detector,) = figures(values, "det_mv")
    assert all(0 < delay < 100 for delay in delays), delays
    assert all(abs(level) < 50 for level in levels), levels
    assert all(abs(current) < 3 for current in static), static
    assert detector < 100


@pytest.mark.parametrize("corner", CORNERS)
def test_ls_holds_power_down_without_vddd(tmp_path, corner):
    values = simulate(tmp_path, "ls_supply.sp", corner, ["talgap_ls"])
    held = figures(values, "vdda_first_outh_mv", "vdda_first_outl_mv", "fast_ramp_outh_mv", "fast_ramp_outl_mv")
    final = figures(values, "vdda_first_low_mv", "vdda_first_high_mv", "fast_ramp_low_mv",
                    "vddd_first_low_mv", "vddd_first_high_mv", "vddd_first_outl_mv")
    release, absent = figures(values, "release_vddd", "absent_static_na")
    assert all(level < 50 for level in held), held
    assert all(abs(level) < 50 for level in final), final
    assert 0.5 < release < kit.corner(corner)["vddd"]
    assert abs(absent) < 3


# POWER-DOWN BLOCK

@pytest.mark.parametrize("corner", CORNERS)
def test_pd_bias_branch_and_vref_clamp(tmp_path, corner):
    values = simulate(tmp_path, "pd.sp", corner, ["talgap_pd"])
    nbias, branch, clear, vref, return_time, shift = figures(
        values, "nbias_v", "branch_ua", "vref_clear_us", "vref_pd_mv", "nbias_return_us", "nbias_shift_mv")
    clamped = figures(values, "nbias_pd_mv", "pbias_pd_mv")
    (branch_off,) = figures(values, "branch_pd_na")
    assert 0.6 < nbias < 1.0
    assert branch == pytest.approx(0.5, rel=0.05)
    assert 0 < clear < 20
    assert abs(vref) < 10
    assert all(abs(level) < 10 for level in clamped), clamped
    assert abs(branch_off) < 1
    assert 0 < return_time < 5
    assert abs(shift) < 1


@pytest.mark.parametrize("corner", CORNERS)
def test_pd_clamp_leakage_and_resistance(tmp_path, corner):
    values = simulate(tmp_path, "pd_clamps.sp", corner, ["talgap_pd"])
    nets = ["pbias", "ladp", "nbias", "kick", "vbe", "vref"]
    leakage = figures(values, *[f"leak_{net}_pa" for net in nets])
    resistance = figures(values, *[f"ron_{net}_kohm" for net in nets])
    assert all(current < 1000 for current in leakage), leakage
    assert all(0 < value < 100 for value in resistance), resistance


# START-UP WITH THE CORE

STARTUP_CELLS = ["talgap_core", "talgap_pd", "talgap_startup"]


@pytest.mark.parametrize("corner", CORNERS)
def test_startup_starts_core_then_stops(tmp_path, corner):
    values = simulate(tmp_path, "startup.sp", corner, STARTUP_CELLS)
    core, slow, released = figures(values, "core_ua", "slow_ramp_ua", "release_ua")
    fast_time, slow_time, release_time = figures(values, "fast_ramp_us", "slow_ramp_us", "release_us")
    after = figures(values, "fast_ramp_na", "slow_ramp_na", "release_na")
    power_down, kick_pd, kick = figures(values, "power_down_na", "kick_pd_mv", "kick_ua")
    assert core > 2
    assert slow == pytest.approx(core, rel=0.01)
    assert released == pytest.approx(core, rel=0.01)
    assert fast_time < 20
    assert slow_time < 1000
    assert 0 < release_time < 10
    assert all(0 < current < 300 for current in after), after
    assert abs(power_down) < 1
    assert kick_pd < 10
    assert kick > 5


def test_core_stays_off_without_startup(tmp_path):
    # The bench must see a dead kick, so the follower's gate is tied to ground in a copy of the cell.
    def dead(text):
        return text.replace("XNF VDDA SENSE KICK VSS", "XNF VDDA VSS KICK VSS")

    # A measure that looks for a start can fail here, so the figures are then read from the log.
    try:
        values = simulate(tmp_path, "startup.sp", "tt", STARTUP_CELLS, {"talgap_startup": dead})
    except kit.SimulationError:
        values = kit.figures((tmp_path / "startup_tt" / "run.log").read_text())
    currents = figures(values, "core_ua", "slow_ramp_ua", "release_ua")
    assert all(abs(current) < 0.1 for current in currents), currents
