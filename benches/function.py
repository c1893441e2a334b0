import sys

import numpy as np

import macro

VDDD_RAMP = 10e-6
VDDA_RAMP = 20e-6
RELEASE = 30e-6
ACTIVE_END = 230e-6  # 200 us after release
POWER_DOWN = 240e-6
END = 300e-6  # 60 us in power-down
EDGE = 1e-9


def run(settings):
    text = macro.deck(settings, "talgap power-up after production trim")
    with macro.Session(text, settings.folder) as session:
        result = macro.production_trim(session, settings)

        # POWER-UP AND POWER-DOWN
        vddd = [(0, 0), (VDDD_RAMP, settings.vddd)]
        vdda = [(0, 0), (VDDA_RAMP, settings.vdd)]
        control = [(0, 1), (RELEASE, 1), (RELEASE + EDGE, 0), (POWER_DOWN, 0), (POWER_DOWN + EDGE, 1)]
        session.command(
            f"{macro.waveforms({'vd': vddd, 'va': vdda, 'vpdctl': control})}\n"
            "save v(vref) v(xdut.pbias) v(vdda)\n"
            f"tran 0.1u {END} 0 0.5u"
        )
        wave = session.table(["v(vref)", "v(xdut.pbias)", "v(vdda)"])

    time = wave["scale"]
    if time[-1] < END * (1 - 1e-6):
        raise macro.BenchError(f"the transient stopped at {time[-1]:g} s")
    active = {name: float(np.interp(ACTIVE_END, time, wave[name].real)) for name in ("v(vref)", "v(xdut.pbias)", "v(vdda)")}
    macro.check_alive(active["v(vref)"], active["v(xdut.pbias)"], active["v(vdda)"], settings.target, "after power-up")

    return {
        "error_pct": abs(100 * (active["v(vref)"] - settings.target) / settings.target),
        "pd_mv": 1e3 * float(wave["v(vref)"].real[-1]),
        "trim_code": result.code,
    }


if __name__ == "__main__":
    sys.exit(macro.main(run))
