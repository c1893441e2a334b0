import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from talgap import kit, macro, reference, trim

OUT = macro.ROOT / "doc" / "plots"


def code_sweep(corner="tt"):
    codes, volts = [], []
    tester = reference.MacroTester(corner, macro.ROOT / "build" / "plots" / "codes")
    for code in range(32):
        codes.append(code)
        volts.append(tester.read(code))
    return np.array(codes), np.array(volts)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    target = trim.read_target()

    # TRIMMED OUTPUT OVER TEMPERATURE
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in kit.CORNERS:
        folder = macro.ROOT / "build" / "plots" / corner
        result = trim.trim(reference.MacroTester(corner, folder), target, strict=False)
        temps, volts = reference.temperature_sweep(corner, result.code, folder)
        axis.plot(temps, volts * 1e3, marker="o", markersize=3, label=f"{corner}, code {result.code}")
    axis.axhline(target * 1e3, color="grey", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (mV)")
    axis.set_title("Trimmed VREF at each corner's supply (schematic, make plots)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "vref_temperature.png", dpi=100)

    # OUTPUT AGAINST TRIM CODE
    codes, volts = code_sweep()
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(codes, volts * 1e3, marker="o", markersize=3)
    axis.axhline(target * 1e3, color="grey", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VREF at 27 C (mV)")
    axis.set_title("VREF against trim code, tt, 3.3 V (schematic, make plots)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "vref_code.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
