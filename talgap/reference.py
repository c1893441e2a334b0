import argparse
import sys

import numpy as np

from talgap import kit, macro, measure, trim

ALIVE_FRACTION = 0.10


class MacroTester:
    """Reads VREF of the whole macro at 27 C and 3.3 V from an operating point."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder

    def read(self, code):
        control = 'op\necho "vref = $&v(vref)"\n'
        out = macro.run(macro.deck(self.corner, control, code=code, temp=27, vdd=3.3), self.folder, f"code{code}")
        values = kit.figures(out)
        if "vref" not in values:
            raise kit.SimulationError(f"code {code}: no VREF in the operating point")
        return values["vref"]


def temperature_sweep(corner, code, folder, vdd=None):
    control = "op\ndc temp -20 100 10\nwrdata sweep.txt v(vref)\n"
    macro.run(macro.deck(corner, control, code=code, temp=27, vdd=vdd), folder, "sweep")
    data = np.loadtxt(folder / "sweep.txt")
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim, then VREF over temperature")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = macro.ROOT / "build" / "reference" / args.corner
    target = trim.read_target()
    result = trim.trim(MacroTester(args.corner, folder), target, strict=False)
    print(f"target {target:.3f} V, trim code {result.code}, {result.vref:.5f} V at 27 C ({result.error_pct:+.3f} %)")
    temps, volts = temperature_sweep(args.corner, result.code, folder)
    if not measure.alive(volts[len(volts) // 2], target, ALIVE_FRACTION):
        print("VREF is not within 10% of target: the macro is not running")
        return 1
    for temp, volt in zip(temps, volts):
        print(f"{temp:6.1f} C  {volt:.5f} V  {measure.error_pct(volt, target):+.3f} %")
    print(f"box TC {measure.box_tc_ppm(temps, volts):.1f} ppm/C, worst error {measure.worst_error_pct(volts, target):.3f} % (schematic, {args.corner})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
