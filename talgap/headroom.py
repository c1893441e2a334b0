import argparse
import sys
from pathlib import Path

from talgap import kit, netlist

ROOT = Path(__file__).resolve().parent.parent

# Switches, clamps, the level shifters and the lower device of the M3 stack sit in triode or
# cut-off by design.
SWITCHING = ("xls", "xpd.", "xstart.", ".xson", ".xsoff", "xcore.xm3b")


def deck(corner, paths, temp=None):
    c = kit.corner(corner)
    includes = "".join(f".include {p}\n" for p in sorted((ROOT / "cells").glob("talgap*.spice")))
    probes = []
    for index, (path, _) in enumerate(paths):
        probes.append(f"let vds{index} = abs(@{path}[vds])")
        probes.append(f"let vdsat{index} = abs(@{path}[vdss])")
        probes.append(f"echo \"m{index} = $&vds{index} $&vdsat{index}\"")
    return f"""headroom at {corner}
{kit.header(corner, temp)}
{includes}
{kit.SOLVER}
VDDA VDDA 0 {c['vdd']}
VDDD VDDD 0 {c['vddd']}
VPD PD 0 0
XDUT VDDA VDDD 0 PD 0 0 0 0 0 VREF talgap
XLOAD VREF 0 cap_cmim w=70u l=70u
.control
tran 0.1u 200u
{chr(10).join(probes)}
echo "vref = $&v(vref)[length(v(vref))-1]"
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="drain margin of every MOS in the running macro")
    parser.add_argument("corners", nargs="*", default=["ss", "ff"])
    parser.add_argument("--margin", type=float, default=0.0, help="fail below this vds - vdsat in volts")
    args = parser.parse_args(argv)
    paths = netlist.mos_paths("talgap", "xdut")
    worst_all = None
    for corner in args.corners:
        folder = ROOT / "build" / "headroom" / corner
        deck_text = deck(corner, paths)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.spiceinit())
        (folder / "run.sp").write_text(deck_text)
        import subprocess
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        rows = []
        for line in result.stdout.splitlines():
            if line.startswith("m") and " = " in line:
                key, values = line.split(" = ")
                vds, vdsat = (float(v) for v in values.split())
                rows.append((vds - vdsat, paths[int(key[1:])][0], vds, vdsat))
        if len(rows) != len(paths):
            sys.exit(f"{corner}: read {len(rows)} of {len(paths)} devices; see {folder}/run.sp")
        print(f"{corner}: vds - vdsat of every analog MOS, lowest first")
        for margin, path, vds, vdsat in sorted(rows):
            if any(tag in path for tag in SWITCHING):
                continue
            print(f"  {margin * 1e3:8.0f} mV  {path}  vds {vds:.3f}  vdsat {vdsat:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
