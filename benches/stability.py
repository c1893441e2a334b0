import sys
from dataclasses import dataclass

import numpy as np

import macro
from talgap import measure

LOWEST_CODE = 0  # the follower's smallest gm
SWEEP = "ac dec 20 1 1g"


@dataclass(frozen=True)
class Loop:
    name: str  # figure prefix and bench net prefix
    cell: str  # subcircuit that holds the loop
    prefix: str  # instances whose gate net is broken


LOOPS = (
    Loop("core", "talgap_core", "XM3"),  # translinear M3 stack
    Loop("follower", "talgap_follower", "XM4"),  # wide M4, gate on VREF
)


# NETLIST EDITING

def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _words(line):
    """Words of a SPICE line without its inline comment, with `a = b` joined into `a=b`."""
    for mark in (" $", "\t$", ";"):
        if mark in line:
            line = line[: line.index(mark)]
    words = line.split()
    joined = []
    index = 0
    while index < len(words):
        if index + 2 < len(words) and words[index + 1] == "=":
            joined.append(words[index] + "=" + words[index + 2])
            index += 3
        else:
            joined.append(words[index])
            index += 1
    return joined


def _split_call(words):
    """Nodes, subcircuit name and parameters of an X instance."""
    plain = [index for index, word in enumerate(words) if "=" not in word and word.lower() != "params:"]
    if len(plain) < 3:
        raise macro.BenchError(f"cannot read the instance {' '.join(words)!r}")
    model = plain[-1]
    return words[1:model], words[model], words[model + 1:]


def _split_subckt(words):
    """Name, ports and parameters of a .subckt line."""
    if len(words) < 2:
        raise macro.BenchError(f"cannot read {' '.join(words)!r}")
    ports = []
    for index, word in enumerate(words[2:], start=2):
        if "=" in word or word.lower() == "params:":
            return words[1], ports, words[index:]
        ports.append(word)
    return words[1], ports, []


def _blocks(lines):
    """(subcircuit name, index of .subckt line, index of .ends line) of every subcircuit."""
    blocks = []
    open_name, open_index = None, None
    for index, line in enumerate(lines):
        words = _words(line)
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_name is not None:
                raise macro.BenchError(f"nested .subckt {words[1]!r} inside {open_name!r}")
            open_name, open_index = _split_subckt(words)[0], index
        elif keyword == ".ends":
            if open_name is None:
                raise macro.BenchError(".ends without .subckt")
            blocks.append((open_name, open_index, index))
            open_name = None
    if open_name is not None:
        raise macro.BenchError(f".subckt {open_name!r} has no .ends")
    return blocks


def _find(lines, cell):
    found = [block for block in _blocks(lines) if block[0].lower() == cell.lower()]
    if len(found) != 1:
        raise macro.BenchError(f"{len(found)} definitions of subcircuit {cell!r}")
    return found[0]


def ports(text, cell):
    lines = logical_lines(text)
    _, first, _ = _find(lines, cell)
    return _split_subckt(_words(lines[first]))[1]


def append_ports(text, cell, nets):
    """Add nets to the port list of `cell`, except those that are ports already."""
    lines = logical_lines(text)
    _, first, _ = _find(lines, cell)
    name, known, parameters = _split_subckt(_words(lines[first]))
    added = [net for net in nets if net.lower() not in {port.lower() for port in known}]
    lines[first] = " ".join([".subckt", name, *known, *added, *parameters])
    return "\n".join(lines) + "\n", added


def append_nodes(text, parent, cell, nets):
    """Add nets to the one instance of `cell` inside `parent`; returns the text and its old nodes."""
    lines = logical_lines(text)
    _, first, last = _find(lines, parent)
    found = []
    for index in range(first + 1, last):
        words = _words(lines[index])
        if not words or words[0][0].upper() != "X":
            continue
        nodes, model, rest = _split_call(words)
        if model.lower() == cell.lower():
            lines[index] = " ".join([words[0], *nodes, *nets, model, *rest])
            found.append(nodes)
    if len(found) != 1:
        raise macro.BenchError(f"{parent} holds {len(found)} instances of {cell}, not one")
    return "\n".join(lines) + "\n", found[0]


def break_gates(text, cell, prefix, break_net):
    """Move the gate of every instance of `cell` named prefix* onto break_net, a new port.

    The old gate net becomes a port too when it was internal. Returns the text and the old gate net.
    Every broken instance must have had the same gate net.
    """
    lines = logical_lines(text)
    _, first, last = _find(lines, cell)
    known = {port.lower() for port in _split_subckt(_words(lines[first]))[1]}
    if break_net.lower() in known:
        raise macro.BenchError(f"{cell} already has a port named {break_net}")
    gate = None
    for index in range(first + 1, last):
        words = _words(lines[index])
        if not words or not words[0].upper().startswith(prefix.upper()):
            continue
        if words[0][0].upper() == "X":
            nodes, model, rest = _split_call(words)
        elif words[0][0].upper() == "M" and len(words) >= 6:
            nodes, model, rest = words[1:5], words[5], words[6:]
        else:
            raise macro.BenchError(f"{words[0]} in {cell} is not a transistor")
        if len(nodes) != 4:
            raise macro.BenchError(f"{words[0]} in {cell} has {len(nodes)} nodes, not drain, gate, source and bulk")
        if gate is None:
            gate = nodes[1]
        elif nodes[1].lower() != gate.lower():
            raise macro.BenchError(f"{words[0]} in {cell} has its gate on {nodes[1]}, not on {gate}")
        lines[index] = " ".join([words[0], nodes[0], break_net, nodes[2], nodes[3], model, *rest])
    if gate is None:
        raise macro.BenchError(f"no transistor named {prefix}* in {cell}")
    text, _ = append_ports("\n".join(lines) + "\n", cell, [break_net, gate])
    return text, gate


def open_loops(cells, top, loops=LOOPS, parent="talgap"):
    """Break every loop in a copy of the cells and bring both sides of each break out of `parent`.

    Returns the edited cells and top level, and for each loop the nets (break, drive) of `parent`
    between which the bench puts its injection sources.
    """
    sides = {}
    for loop in loops:
        tag = loop.name.upper()
        break_net = f"{tag}_BREAK"
        before = ports(cells, loop.cell)
        cells, gate = break_gates(cells, loop.cell, loop.prefix, break_net)
        internal = gate.lower() not in {port.lower() for port in before}
        drive_net = f"{tag}_DRIVE"
        top, nodes = append_nodes(top, parent, loop.cell, [break_net, drive_net] if internal else [break_net])
        if not internal:
            position = [port.lower() for port in before].index(gate.lower())
            drive_net = nodes[position]
        top, _ = append_ports(top, parent, [break_net, drive_net])
        sides[loop.name] = (break_net, drive_net)
    return cells, top, sides


# LOOP GAIN

def loop_gain(v_drive, v_break, i_source):
    """Return ratio from Middlebrook's double injection.

    The voltage run gives Tv = -v(drive) / v(break) with the source between drive and break. The
    current run injects 1 A into the break node and gives Ti = i / (1 - i), where i is the part that
    flows on through the source into the driving side.
    """
    v_drive, v_break, i_source = (np.asarray(values, dtype=complex) for values in (v_drive, v_break, i_source))
    if not (v_drive.shape == v_break.shape == i_source.shape) or v_drive.ndim != 1 or v_drive.size == 0:
        raise measure.MeasureError("the injection runs give vectors of different lengths")
    if np.any(v_break == 0) or np.any(i_source == 1):
        raise measure.MeasureError("an injection run leaves nothing at the break")
    voltage = -v_drive / v_break
    current = i_source / (1 - i_source)
    return (voltage * current - 1) / (voltage + current + 2)


# BENCH

def injection(sides):
    """A voltage source from drive to break and a current source into break, for each loop."""
    lines = []
    for name, (break_net, drive_net) in sides.items():
        lines.append(f"VINJ{name} {break_net} {drive_net} DC 0 AC 0")
        lines.append(f"IINJ{name} 0 {break_net} DC 0 AC 0")
    return "* INJECTION\n" + "\n".join(lines)


def measure_loop(session, name, break_net, drive_net, sweep=SWEEP):
    """Frequencies and return ratio of one loop, from a voltage run and a current run."""
    broken, driving = f"v({break_net.lower()})", f"v({drive_net.lower()})"
    session.command(f"save {broken} {driving} i(vinj{name})")
    session.command(f"alter @vinj{name}[acmag] = 1\n{sweep}")
    voltage = session.table([driving, broken])
    session.command(f"alter @vinj{name}[acmag] = 0\nalter @iinj{name}[acmag] = 1\n{sweep}")
    current = session.table([f"i(vinj{name})"])
    session.command(f"alter @iinj{name}[acmag] = 0")
    if current["scale"].size != voltage["scale"].size or not np.allclose(current["scale"], voltage["scale"]):
        raise macro.BenchError(f"the two injection runs of the {name} loop have different frequencies")
    return voltage["scale"], loop_gain(voltage[driving], voltage[broken], current[f"i(vinj{name})"])


def margins(name, freq, gain):
    """Phase margin and unity-gain frequency of one loop, or its peak gain when |T| never reaches 1.

    A loop whose gain stays below 1 at every frequency has no phase margin, so it gets no pm figure
    and a line that says so.
    """
    magnitude = np.abs(gain)
    peak = float(np.max(magnitude))
    if peak < 1:
        sense = "positive" if gain[0].real < 0 else "negative"
        print(f"no figure pm_{name}_deg: the {name} loop is {sense} feedback with |T| at most {peak:.3g}, so it never crosses 1")
        return {f"{name}_peak_gain": peak}
    unity, margin = measure.phase_margin(freq, gain)
    return {f"pm_{name}_deg": margin, f"{name}_unity_khz": unity / 1e3, f"{name}_dc_gain_db": 20 * np.log10(magnitude[0])}


def run(settings):
    cells, top, sides = open_loops(settings.netlist.read_text(), macro.TOP.read_text())
    folder = settings.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "open_cells.spice").write_text(cells)
    (folder / "open_top.spice").write_text(top)

    pins = ["VDDA", "VDDD", "0", "PD", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VREF"]
    names = ports(top, "talgap")
    instance = " ".join(["XDUT", *pins, *names[len(pins):], "talgap"])
    text = macro.deck(
        settings,
        "talgap loop gains by double injection",
        top=folder / "open_top.spice",
        netlist=folder / "open_cells.spice",
        instance=instance,
        extra=injection(sides),
    )

    figures = {}
    with macro.Session(text, folder) as session:
        session.command(f"alter vcode dc = {LOWEST_CODE}\nop")
        vref, pbias = session.values(["v(vref)", "v(xdut.pbias)"])
        macro.check_alive(vref, pbias, settings.vdd, settings.target, f"operating point at code {LOWEST_CODE}")
        for name, (break_net, drive_net) in sides.items():
            freq, gain = measure_loop(session, name, break_net, drive_net)
            figures.update(margins(name, freq, gain))
    return figures


if __name__ == "__main__":
    sys.exit(macro.main(run))
