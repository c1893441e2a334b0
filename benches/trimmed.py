import sys

import numpy as np

import macro
from talgap import measure

SUPPLIES = (3.0, 3.3, 3.6)
TEMPS = np.arange(-20, 101, 10)
PSRR_BAND = 10e3


def run(settings):
    text = macro.deck(settings, "talgap over temperature and supply after production trim")
    with macro.Session(text, settings.folder) as session:
        result = macro.production_trim(session, settings)

        # TEMPERATURE SWEEPS
        session.command("save v(vref) v(xdut.pbias)")
        curves = {}
        for supply in SUPPLIES:
            session.command(f"alter va dc = {supply}\ndc temp {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}")
            sweep = session.table(["v(vref)", "v(xdut.pbias)"])
            if sweep["scale"].size != TEMPS.size or not np.allclose(sweep["scale"], TEMPS):
                raise macro.BenchError(f"the sweep at {supply} V holds {sweep['scale'].size} of {TEMPS.size} temperatures")
            macro.check_alive(sweep["v(vref)"], sweep["v(xdut.pbias)"], supply, settings.target, f"{supply} V sweep")
            curves[supply] = sweep["v(vref)"]

        # SUPPLY REJECTION
        session.command(f"alter va dc = {settings.vdd:g}\nop")
        vref, pbias = session.values(["v(vref)", "v(xdut.pbias)"])
        macro.check_alive(vref, pbias, settings.vdd, settings.target, "PSRR operating point")
        session.command("alter @va[acmag] = 1\nac dec 10 1 10k")
        transfer = session.table(["v(vref)"])

    return {
        "error_pct": measure.worst_error_pct(curves, settings.target),
        "tc_ppm": measure.box_tc_ppm(TEMPS, curves),
        "psrr_db": measure.psrr_db(transfer["scale"], transfer["v(vref)"], PSRR_BAND),
        "trim_code": result.code,
    }


if __name__ == "__main__":
    sys.exit(macro.main(run))
