import sys
from dataclasses import dataclass, field

import numpy as np

import macro

EDGE = 1e-9
SETTLE = 150e-6  # final value read this long after the last event
VDDD_RAMP = 5e-6
GLITCH_V = 1.5
ORDER_DELAY = 100e-6
VDDD_VALID = 1.08  # lowest specified VDDD, from which the control domain drives PD
WAKE_MV = 10
PRESET_NETS = ("xdut.pbias", "xdut.nbias", "xdut.ladp", "xdut.kick")
FORCE_SIEMENS = 0.01  # beats the power-down clamps by a factor of ten or more
# A 1 us step limit ran into the wake-up at VDDD rise with "timestep too small" at sf and in
# mismatch samples, and 0.2 us passed, so every case takes 0.2 us.
MAX_STEP = 0.2e-6


@dataclass
class Case:
    name: str
    vdda: list
    vddd: list
    end: float
    power_down: list = field(default_factory=lambda: [(0, 0)])
    preset: float | None = None  # bias nets forced to this fraction of VDDA until PD falls
    release: float = 0.0
    vddd_valid: float | None = None  # end of the window in which VREF must stay at ground


def cases(vdd, vddd):
    """Power-up cases at the run's supply. VDDD comes first unless the case says otherwise."""
    up = [(0, 0), (VDDD_RAMP, vddd)]
    ramp_start = 2 * VDDD_RAMP
    fast_top = ramp_start + 10e-6
    slow_top = ramp_start + 1e-3
    glitch = fast_top + 40e-6
    listed = [
        Case("fast_ramp", [(0, 0), (ramp_start, 0), (fast_top, vdd)], up, fast_top + SETTLE),
        Case("slow_ramp", [(0, 0), (ramp_start, 0), (slow_top, vdd)], up, slow_top + 200e-6),
        Case(
            "glitch",
            [(0, 0), (ramp_start, 0), (fast_top, vdd), (glitch, vdd), (glitch + 1e-6, GLITCH_V),
             (glitch + 6e-6, GLITCH_V), (glitch + 7e-6, vdd)],
            up,
            glitch + 7e-6 + SETTLE,
        ),
    ]

    # PD RELEASE FROM PRESET BIAS NETS
    release = 30e-6
    for label, fraction in (("low", 0.0), ("mid", 0.5), ("high", 1.0)):
        listed.append(
            Case(
                f"preset_{label}",
                [(0, 0), (10e-6, vdd)],
                up,
                release + SETTLE,
                power_down=[(0, 1), (release, 1), (release + EDGE, 0)],
                preset=fraction,
                release=release,
            )
        )

    # SUPPLY ORDER
    late = ORDER_DELAY + VDDD_RAMP
    listed.append(
        Case(
            "vdda_first",
            [(0, 0), (10e-6, vdd)],
            [(0, 0), (ORDER_DELAY, 0), (late, vddd)],
            late + SETTLE,
            vddd_valid=ORDER_DELAY + VDDD_RAMP * min(1.0, VDDD_VALID / vddd),
        )
    )
    listed.append(
        Case("vddd_first", [(0, 0), (ORDER_DELAY, 0), (ORDER_DELAY + 10e-6, vdd)], up, ORDER_DELAY + 10e-6 + SETTLE)
    )
    return listed


def forcing(nets=PRESET_NETS):
    """Bench sources that pull each bias net to PRESET while FORCE is 1, and let go at 0."""
    lines = ["VPRESET PRESET 0 DC 0", f"VFORCE FORCE 0 DC 0 {macro.pwl([(0, 0), (1, 0)])}"]
    for index, net in enumerate(nets):
        lines.append(f"BFORCE{index} {net} 0 I = {FORCE_SIEMENS} * v(FORCE) * (v({net}) - v(PRESET))")
    return "* PRESET OF THE BIAS NETS\n" + "\n".join(lines)


def run(settings):
    text = macro.deck(settings, "talgap start-up cases after production trim", extra=forcing())
    figures = {}
    with macro.Session(text, settings.folder) as session:
        result = macro.production_trim(session, settings)
        session.command("save v(vref) v(xdut.pbias) v(vdda)")
        errors = {}
        for case in cases(settings.vdd, settings.vddd):
            force = [(0, 0), (1, 0)]
            preset = 0.0
            if case.preset is not None:
                force = [(0, 1), (case.release, 1), (case.release + EDGE, 0)]
                preset = case.preset * settings.vdd
            session.command(
                f"{macro.waveforms({'va': case.vdda, 'vd': case.vddd, 'vpdctl': case.power_down})}\n"
                f"alter @vforce[pwl] = {macro.points(force)}\n"
                f"alter vpreset dc = {preset:.9g}\n"
                f"tran 0.1u {case.end:.9g} 0 {MAX_STEP:g}"
            )
            wave = session.table(["v(vref)", "v(xdut.pbias)", "v(vdda)"])
            time = wave["scale"]
            if time[-1] < case.end * (1 - 1e-6):
                raise macro.BenchError(f"the {case.name} transient stopped at {time[-1]:g} s")
            vref = wave["v(vref)"].real
            macro.check_alive(vref[-1], wave["v(xdut.pbias)"].real[-1], wave["v(vdda)"].real[-1], settings.target, case.name)
            errors[case.name] = abs(100 * (vref[-1] - settings.target) / settings.target)
            if case.vddd_valid is not None:
                early = time <= case.vddd_valid
                figures["vref_before_vddd_mv"] = 1e3 * float(np.max(np.abs(vref[early])))
                awake = np.flatnonzero(np.abs(vref) > WAKE_MV * 1e-3)
                if awake.size:
                    ramp = np.array(case.vddd)
                    figures["vddd_at_wake_v"] = float(np.interp(time[awake[0]], ramp[:, 0], ramp[:, 1]))

    figures["worst_error_pct"] = max(errors.values())
    figures.update({f"{name}_error_pct": value for name, value in errors.items()})
    figures["trim_code"] = result.code
    return figures


if __name__ == "__main__":
    sys.exit(macro.main(run))
