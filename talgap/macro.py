import subprocess
from pathlib import Path

from talgap import kit

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"


def includes():
    return "".join(f".include {path}\n" for path in sorted(CELLS.glob("talgap*.spice")))


def pins(code, vddd="vddd"):
    """Trim pins held at VDDD levels through 1 kOhm, PD low."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    lines = ["VPDS PDS 0 0", "RPD PDS PD 1k"]
    for bit in range(5):
        level = vddd if (code >> bit) & 1 else "0"
        lines.append(f"VT{bit}S T{bit}S 0 {{{level}}}")
        lines.append(f"RT{bit} T{bit}S TRIM{bit} 1k")
    return "\n".join(lines)


LOAD = """XLOAD1 VREF 0 cap_cmim w=57.7u l=57.7u
XLOAD2 VREF 0 cap_cmim w=57.7u l=57.7u
XGATE1 0 VREF 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
XGATE2 0 VREF 0 0 sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u"""


def deck(corner, control, code=16, temp=None, vdd=None, body=""):
    """The whole macro at one corner with its load, supplies up and PD low."""
    c = kit.corner(corner)
    supply = c["vdd"] if vdd is None else vdd
    return f"""talgap at {corner}
{kit.header(corner, temp)}
{includes()}
{kit.SOLVER}
VDDA VDDA 0 {supply}
VDDD VDDD 0 {c['vddd']}
{pins(code)}
XDUT VDDA VDDD 0 PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF talgap
{LOAD}
{body}
.control
{control}
.endc
.end
"""


def run(text, folder, name="run"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or kit.FAILED.search(log):
        raise kit.SimulationError(f"ngspice failed; see {folder / (name + '.log')}")
    return result.stdout
