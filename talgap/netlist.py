import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
MOS = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos",
       "sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}


def lines(text):
    """Logical SPICE lines, with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(folder=CELLS):
    """Every .subckt in the cell files: name -> (ports, instance lines)."""
    found = {}
    for path in sorted(Path(folder).glob("*.spice")):
        name = None
        for line in lines(path.read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1]
                found[name] = (words[2:], [])
            elif head.startswith(".ends"):
                name = None
            elif name and not head.startswith("."):
                found[name][1].append(words)
    return found


def instance_model(words):
    """The subcircuit or device model an X line calls: the last word without '='."""
    plain = [w for w in words[1:] if "=" not in w]
    return plain[-1]


def mos_paths(top, prefix, cells=None):
    """ngspice names of every kit MOS below an instance of `top` called `prefix`."""
    cells = cells or subcircuits()
    paths = []
    for words in cells[top][1]:
        if not words[0].lower().startswith("x"):
            continue
        model = instance_model(words)
        name = f"{prefix}.{words[0]}".lower()
        if model in MOS:
            paths.append((f"n.{name}.{MOS[model]}", model))
        elif model in cells:
            paths.extend(mos_paths(model, name, cells))
    return paths
