import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"

# Process, temperature, VDDA and VDDD of each corner, as the locked limits give them.
CORNERS = {
    "tt": dict(process="tt", temp=27, vdd=3.3, vddd=1.2, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", temp=-20, vdd=3.0, vddd=1.08, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", temp=100, vdd=3.6, vddd=1.32, res="bcs", cap="bcs", hbt="bcs"),
    "sf": dict(process="sf", temp=-20, vdd=3.6, vddd=1.08, res="typ", cap="typ", hbt="typ"),
    "fs": dict(process="fs", temp=100, vdd=3.0, vddd=1.32, res="typ", cap="typ", hbt="typ"),
}

# Solver options of the whole-macro decks, the same as [spice] options in signoff/talgap.toml
SOLVER = ".option method=gear reltol=1e-4 trtol=1 rshunt=1e13 itl4=200"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A failed operating point falls back to an unsettled transient one without an error.
FAILED = re.compile(r"^Error|simulation\(s\) aborted|Timestep too small|Transient op started", re.M | re.I)
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")


class SimulationError(RuntimeError):
    pass


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return dict(CORNERS[name])


def header(name, temp=None, mismatch=False):
    """Model libraries, temperature and supply parameters of one corner."""
    c = corner(name)
    tail = "_mismatch" if mismatch else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}{tail}",
        f".lib {MODELS}/cornerMOShv.lib mos_{c['process']}{tail}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}{tail}",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd']} vddd={c['vddd']}",
        ".option num_threads=1",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = [f"osdi '{path}'" for path in sorted(OSDI.glob("*.osdi"))]
    return "\n".join(lines) + "\nset num_threads=1\n"


def run(deck, folder, name="run"):
    """Run one deck in batch mode in its own folder and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise SimulationError(f"ngspice failed on {path}; see {folder / (name + '.log')}")
    return figures(log)


def figures(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values
