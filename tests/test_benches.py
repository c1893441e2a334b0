import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import function  # noqa: E402
import macro  # noqa: E402
import stability  # noqa: E402
import startup  # noqa: E402
import trimmed  # noqa: E402
from talgap import kit, measure  # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

TARGET = 1.0

# A behavioural macro with the pins and inner nets that the benches use. It runs when VDDA is at
# least 3.0 V, VDDD is up and PD is low, and VREF follows its set point through 2 us.
BEHAVIOURAL = """.subckt talgap VDDA VDDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF
BCODE CODE VSS V = 16 * (v(TRIM4) > 0.6) + 8 * (v(TRIM3) > 0.6) + 4 * (v(TRIM2) > 0.6)
+ + 2 * (v(TRIM1) > 0.6) + (v(TRIM0) > 0.6)
BON ON VSS V = {alive} * (v(VDDA) >= 3.0) * (v(VDDD) > 0.9) * (v(PD) < 0.6)
BSET SET VSS V = v(ON) * ({centre} + {step} * (v(CODE) - 16) + {bow} * (v(CODE) - 16) * (v(CODE) - 16)
+ + {tc} * (temper - 27) + {line} * (v(VDDA) - 3.3))
RSET SET SLOW 2k
CSET SLOW VSS 1n
EOUT VREF VSS SLOW VSS 1
BPBIAS PBIAS VSS V = v(VDDA) - 1.2 * v(ON)
RNBIAS NBIAS VSS 1meg
RLADP LADP VDDA 1meg
RKICK KICK VSS 1meg
BIA VDDA VSS I = 20u * v(ON) + 50n
RVDDD VDDD VSS 1.2meg
RPD PD VSS 1.2meg
.ends talgap
"""

SHAPE = dict(alive=1, centre=1.0037, step=0.0028, bow=1e-5, tc=2e-5, line=1e-3)


def behavioural(**change):
    return BEHAVIOURAL.format(**{**SHAPE, **change})


def model(code, temp=27.0, vdda=3.3, shape=SHAPE):
    offset = code - 16
    return (shape["centre"] + shape["step"] * offset + shape["bow"] * offset**2
            + shape["tc"] * (temp - 27) + shape["line"] * (vdda - 3.3))


# DECKS ON THE BEHAVIOURAL MACRO

def run_deck(name, folder, **change):
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "cells" / "talgap.spice").write_text(behavioural(**change))
    (folder / "cells" / "talgap_target.spice").write_text(f".param vref_target={TARGET}\n")
    shutil.copy(ROOT / "benches" / "load.spice", folder / "benches" / "load.spice")
    title, body = (ROOT / "benches" / name).read_text().split("\n", 1)
    deck = f"{title}\n{kit.header('tt')}\n{body}"
    log = folder / "run.log"
    figures = kit.run(deck, folder)
    return figures, log.read_text()


@needs_ngspice
def test_trim_deck_reads_the_known_codes(tmp_path):
    figures, _ = run_deck("trim.sp", tmp_path)
    volts = np.array([model(code) for code in range(32)])
    # Each DC point may sit up to reltol (1e-4, so 0.01%) from its exact value.
    assert figures["step_max_pct"] == pytest.approx(100 * np.max(np.abs(np.diff(volts))) / TARGET, abs=0.02)
    reach = min(volts.max() - TARGET, TARGET - volts.min())
    assert figures["reach_pct"] == pytest.approx(100 * reach / TARGET, abs=0.01)
    assert figures["untrimmed_error_pct"] == pytest.approx(100 * (volts[16] - TARGET) / TARGET, abs=0.01)


@needs_ngspice
def test_trim_deck_reach_is_negative_when_the_target_is_not_bracketed(tmp_path):
    figures, _ = run_deck("trim.sp", tmp_path, centre=1.05)
    assert figures["reach_pct"] == pytest.approx(100 * (TARGET - model(0, shape={**SHAPE, "centre": 1.05})), abs=0.01)
    assert figures["reach_pct"] < 0


@needs_ngspice
def test_supply_deck_adds_each_supply_and_the_pins(tmp_path):
    figures, _ = run_deck("supply.sp", tmp_path)
    assert figures["iq_active_vdda_ua"] == pytest.approx(20.05, rel=1e-3)
    assert figures["iq_active_vddd_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["iq_active_ua"] == pytest.approx(21.05, rel=1e-3)
    assert figures["iq_pd_vdda_na"] == pytest.approx(50, rel=1e-3)
    assert figures["iq_pd_pin_na"] == pytest.approx(1e3 * 1.2 / 1.2001, rel=1e-3)
    assert figures["iq_pd_na"] == pytest.approx(50 + 1000 + 1e3 * 1.2 / 1.2001, rel=1e-3)


@needs_ngspice
def test_settle_deck_times_a_known_first_order_response(tmp_path):
    figures, _ = run_deck("settle.sp", tmp_path)
    expected = 2e-6 * math.log(200) * 1e6
    assert figures["pd_release_us"] == pytest.approx(expected, abs=0.6)
    assert figures["ramp_us"] == pytest.approx(expected, abs=0.6)
    assert figures["line_mv_per_v"] == pytest.approx(1.0, rel=1e-2)


@needs_ngspice
def test_noise_deck_integrates_the_noise_of_an_rc(tmp_path):
    figures, _ = run_deck("noise.sp", tmp_path)
    resistance, capacitance, kelvin = 2e3, 1e-9, 300.15
    corner = 2 * math.pi * resistance * capacitance
    power = 2 * 1.380649e-23 * kelvin / (math.pi * capacitance) * (math.atan(corner * 1e5) - math.atan(corner * 10))
    assert figures["vn_rms_uv"] == pytest.approx(1e6 * math.sqrt(power), rel=0.02)


@needs_ngspice
@pytest.mark.parametrize("name", ["trim.sp", "supply.sp", "settle.sp", "noise.sp"])
def test_decks_print_no_figure_for_a_dead_macro(tmp_path, name):
    figures, log = run_deck(name, tmp_path, alive=0)
    assert figures == {}
    assert "no figures" in log


# COMMAND BENCHES ON THE BEHAVIOURAL MACRO

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    """The environment of a signoff command bench, with the behavioural macro as its top level."""

    def make(**change):
        header = tmp_path / "header.spice"
        header.write_text(kit.header("tt"))
        netlist = tmp_path / "cells.spice"
        netlist.write_text("* no leaf cells\n")
        top = tmp_path / "talgap.spice"
        top.write_text(behavioural(**change))
        target = tmp_path / "talgap_target.spice"
        target.write_text(f".param vref_target={TARGET}\n")
        monkeypatch.setattr(macro, "TOP", top)
        monkeypatch.setattr(macro, "TARGET", target)
        environ = dict(
            SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
            SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2",
        )
        for name, value in environ.items():
            monkeypatch.setenv(name, value)
        return macro.setup()

    return make


def best_code():
    return min(range(32), key=lambda code: abs(model(code) - TARGET))


@needs_ngspice
def test_trimmed_bench_gives_the_known_error_tc_and_psrr(signoff_run):
    figures = trimmed.run(signoff_run())
    code = best_code()
    assert figures["trim_code"] == code

    temps = trimmed.TEMPS
    curves = {supply: np.array([model(code, temp, supply) for temp in temps]) for supply in trimmed.SUPPLIES}
    assert figures["error_pct"] == pytest.approx(measure.worst_error_pct(curves, TARGET), rel=1e-3)
    assert figures["tc_ppm"] == pytest.approx(measure.box_tc_ppm(temps, curves), rel=1e-3)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(SHAPE["line"]), abs=0.05)


@needs_ngspice
def test_function_bench_powers_up_to_the_trimmed_code(signoff_run):
    figures = function.run(signoff_run())
    code = best_code()
    assert figures["trim_code"] == code
    assert figures["error_pct"] == pytest.approx(100 * abs(model(code) - TARGET) / TARGET, abs=1e-3)
    assert abs(figures["pd_mv"]) < 1e-3


@needs_ngspice
def test_command_bench_prints_no_figure_for_a_dead_macro(signoff_run, capsys):
    signoff_run(alive=0)
    assert macro.main(function.run) == 0
    output = capsys.readouterr().out
    assert "no figures" in output and " = " not in output


@needs_ngspice
def test_command_bench_fails_on_a_garbled_netlist(signoff_run, capsys):
    settings = signoff_run()
    settings.netlist.write_text(".subckt broken A B\nR1 A\n")
    assert macro.main(trimmed.run) == 1
    assert "bench failed" in capsys.readouterr().err


def test_setup_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(macro.BenchError, match="SIGNOFF_HEADER"):
        macro.setup()


def test_setup_rejects_a_garbled_number(signoff_run, monkeypatch):
    signoff_run()
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    with pytest.raises(macro.BenchError, match="SIGNOFF_VDD"):
        macro.setup()


# READING NGSPICE OUTPUT

def test_read_table_joins_complex_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(
        " frequency       v(vref)         v(vref)         v(xdut.pbias)\n"
        " 1.0e+00  2.0e-01 -3.0e-02  2.3e+00\n"
        " 1.0e+01  4.0e-01 -5.0e-02  2.4e+00\n"
    )
    table = macro.read_table(path)
    assert np.allclose(table["scale"], [1, 10])
    assert np.allclose(table["v(vref)"], [0.2 - 0.03j, 0.4 - 0.05j])
    assert np.allclose(table["v(xdut.pbias)"], [2.3, 2.4])


@pytest.mark.parametrize(
    "text",
    ["", " time v(vref)\n", " time v(vref)\n 1.0 2.0 3.0\n", " time v(vref)\n 1.0 nonsense\n"],
)
def test_read_table_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(macro.BenchError):
        macro.read_table(path)


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(macro.BenchError, match="cannot read"):
        macro.read_table(tmp_path / "absent.txt")


def test_parse_print_takes_only_value_lines():
    lines = ["ngspice 5 -> print v(vref) v(xdut.pbias)", "v(vref) = 9.599019e-01", "v(xdut.pbias) = 2.29e+00", "Note: no"]
    assert macro.parse_print(lines) == {"v(vref)": 0.9599019, "v(xdut.pbias)": 2.29}


# ALIVE CHECK

def test_alive_check_passes_a_running_macro():
    macro.check_alive([0.99, 1.01], [2.0, 2.1], 3.3, 1.0, "sweep")


@pytest.mark.parametrize("vref", [[0.5, 1.0], [1.0, 0.5], [1.0, 1.2], [1.2, 1.0]])
def test_alive_check_finds_a_bad_output_in_either_order(vref):
    with pytest.raises(macro.Dead, match="VREF"):
        macro.check_alive(vref, [2.0, 2.0], 3.3, 1.0, "sweep")


@pytest.mark.parametrize("pbias", [[3.2, 2.0], [2.0, 3.2]])
def test_alive_check_finds_a_stopped_core_in_either_order(pbias):
    with pytest.raises(macro.Dead, match="PBIAS"):
        macro.check_alive([1.0, 1.0], pbias, 3.3, 1.0, "sweep")


def test_alive_check_rejects_missing_readings():
    with pytest.raises(macro.Dead):
        macro.check_alive([], [], 3.3, 1.0, "sweep")


# START-UP CASES

def test_startup_cases_follow_their_descriptions():
    listed = {case.name: case for case in startup.cases(3.3, 1.2)}
    assert set(listed) == {"fast_ramp", "slow_ramp", "glitch", "preset_low", "preset_mid", "preset_high",
                           "vdda_first", "vddd_first"}

    def rise(points):
        times = [time for time, value in points if value == points[-1][1]]
        return times[0] - max(time for time, value in points if value == 0)

    assert rise(listed["fast_ramp"].vdda) == pytest.approx(10e-6)
    assert rise(listed["slow_ramp"].vdda) == pytest.approx(1e-3)
    glitch = listed["glitch"].vdda
    assert min(value for _, value in glitch[3:]) == startup.GLITCH_V
    low = [time for time, value in glitch if value == startup.GLITCH_V]
    assert low[1] - low[0] == pytest.approx(5e-6)
    assert low[0] > [time for time, value in glitch if value == 3.3][0]

    first, second = listed["vdda_first"], listed["vddd_first"]
    assert first.vddd[1] == (startup.ORDER_DELAY, 0) and first.vdda[-1][0] < startup.ORDER_DELAY
    assert second.vdda[1] == (startup.ORDER_DELAY, 0) and second.vddd[-1][0] < startup.ORDER_DELAY
    assert startup.ORDER_DELAY < first.vddd_valid < first.vddd[-1][0]
    assert first.vddd_valid == pytest.approx(startup.ORDER_DELAY + startup.VDDD_RAMP * 1.08 / 1.2)
    assert startup.cases(3.3, 1.08)[-2].vddd_valid == pytest.approx(startup.ORDER_DELAY + startup.VDDD_RAMP)
    assert [listed[f"preset_{label}"].preset for label in ("low", "mid", "high")] == [0.0, 0.5, 1.0]
    for case in listed.values():
        last_event = max(time for points in (case.vdda, case.vddd, case.power_down) for time, _ in points)
        assert case.end >= last_event + startup.SETTLE - 1e-8


def test_forcing_reaches_every_preset_net():
    text = startup.forcing()
    for net in startup.PRESET_NETS:
        assert f" {net} 0 I = " in text


# LOOP BREAKING

CELLS = """.subckt gm_cell d g s b
G1 d s g s 10u
RG g s 50k
.ends gm_cell

.SUBCKT amp OUT
XM3A N1 FB 0 0 gm_cell
R1 N1 0 100k
C1 N1 0 10p
G2 0 FB N1 0 1m
R2 FB 0 10k
C2 FB 0 1n
EBUF OUT 0 FB 0 1
.ENDS amp
"""

TOP = """.subckt top OUT
XAMP OUT amp
.ends top
"""


def analytic_gain(freq):
    s = 2j * math.pi * np.asarray(freq)
    load = 10e3 * 50e3 / 60e3
    return 10e-6 * 100e3 / (1 + s * 100e3 * 10e-12) * 1e-3 * load / (1 + s * load * 1e-9)


@needs_ngspice
def test_double_injection_measures_a_known_two_pole_loop(tmp_path):
    loop = stability.Loop("test", "amp", "XM3")
    cells, top, sides = stability.open_loops(CELLS, TOP, loops=(loop,), parent="top")
    assert sides == {"test": ("TEST_BREAK", "TEST_DRIVE")}
    names = stability.ports(top, "top")
    deck = f"two-pole loop\n{cells}\n{top}\nXTOP {' '.join(names)} top\n{stability.injection(sides)}\n.end\n"

    with macro.Session(deck, tmp_path) as session:
        freq, gain = stability.measure_loop(session, "test", *sides["test"], sweep="ac dec 50 100 100meg")

    assert np.allclose(gain, analytic_gain(freq), rtol=1e-3)
    unity, margin = measure.phase_margin(freq, gain)
    expected_unity, expected_margin = measure.phase_margin(freq, analytic_gain(freq))
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert 40 < margin < 80


def test_loop_gain_undoes_the_loading_of_both_sides():
    forward, load, source = 50.0, 20e3, 5e3  # open-circuit gain, break-side and drive-side impedance
    v_break = np.array([1.0])
    v_drive = -forward * v_break - source * v_break / load
    node = 1.0 / (1 / load + (1 + forward) / source)
    current = node * (1 + forward) / source
    gain = stability.loop_gain(v_drive, v_break, np.array([current]))
    assert gain[0] == pytest.approx(forward * load / (load + source))


def test_loop_gain_rejects_runs_of_different_lengths():
    with pytest.raises(measure.MeasureError):
        stability.loop_gain([1.0, 2.0], [1.0], [0.1, 0.2])


def test_break_gates_moves_only_the_named_gates():
    text = """* loop cell
.subckt core VDDA VSS KICK
xm3a d kick m VSS sg13_hv_nmos w=4u
+ l=10u
XM3B m KICK VSS VSS sg13_hv_nmos w = 4u l=10u $ lower half
XM1 KICK KICK VSS VSS sg13_hv_nmos w=40u l=2.5u
.ends core
"""
    edited, gate = stability.break_gates(text, "CORE", "XM3", "BRK")
    assert gate.lower() == "kick"
    lines = stability.logical_lines(edited)
    assert ".subckt core VDDA VSS KICK BRK" in lines
    assert "xm3a d BRK m VSS sg13_hv_nmos w=4u l=10u" in lines
    assert "XM3B m BRK VSS VSS sg13_hv_nmos w=4u l=10u" in lines
    assert "XM1 KICK KICK VSS VSS sg13_hv_nmos w=40u l=2.5u" in lines


def test_open_loops_exposes_a_port_gate_through_the_parent():
    cells = ".subckt follower VDDA VREF\nXM4A D VREF S VDDA sg13_hv_pmos w=10u l=5u\n.ends\n"
    top = ".subckt talgap VDDA VREF\nXF VDDA VREF follower\n.ends\n"
    edited_cells, edited_top, sides = stability.open_loops(
        cells, top, loops=(stability.Loop("follower", "follower", "XM4"),)
    )
    assert sides == {"follower": ("FOLLOWER_BREAK", "VREF")}
    assert stability.ports(edited_cells, "follower") == ["VDDA", "VREF", "FOLLOWER_BREAK"]
    assert stability.ports(edited_top, "talgap") == ["VDDA", "VREF", "FOLLOWER_BREAK"]
    assert "XF VDDA VREF FOLLOWER_BREAK follower" in edited_top


@pytest.mark.parametrize(
    "body, message",
    [
        ("XM1 D G S B sg13_hv_nmos\n", "no transistor"),
        ("XM3A D G S B sg13_hv_nmos\nXM3B D H S B sg13_hv_nmos\n", "gate on H"),
        ("XM3A D G S sg13_hv_nmos\n", "3 nodes"),
        ("XM3A D G S B\n", "nodes"),
    ],
)
def test_break_gates_rejects_what_it_cannot_break(body, message):
    text = f".subckt core A\n{body}.ends\n"
    with pytest.raises(macro.BenchError, match=message):
        stability.break_gates(text, "core", "XM3", "BRK")


@pytest.mark.parametrize(
    "text",
    [".subckt core A\nXM3A D G S B nmos\n", ".subckt core A\n.subckt inner B\n.ends\n.ends\n", "XM3A D G S B nmos\n.ends\n"],
)
def test_break_gates_rejects_a_garbled_netlist(text):
    with pytest.raises(macro.BenchError):
        stability.break_gates(text, "core", "XM3", "BRK")


def test_margins_reports_no_phase_margin_without_a_crossing(capsys):
    freq = np.logspace(0, 6, 61)
    gain = -0.6 / (1 + 1j * freq / 1e5)
    assert stability.margins("core", freq, gain) == {"core_peak_gain": pytest.approx(0.6)}
    assert "positive feedback" in capsys.readouterr().out
