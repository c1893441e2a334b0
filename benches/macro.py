import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from talgap import kit, measure, trim  # noqa: E402

TOP = ROOT / "cells" / "talgap.spice"
TARGET = ROOT / "cells" / "talgap_target.spice"
FIXTURES = ROOT / "benches" / "load.spice"

ALIVE_FRACTION = 0.10  # VREF within 10% of target
HEADROOM_V = 0.3  # PBIAS at least this far below VDDA when the core runs
TRIM_TEMP = 27
TRIM_VDD = 3.3
CENTRE_CODE = 16
MARKER = "@@talgap-done"
FAILURE = re.compile(r"^\s*Error\b|simulation\(s\) aborted|timestep too small|no such vector|not available", re.I)


class BenchError(RuntimeError):
    """A simulation failed or printed something unreadable, so the bench exits non-zero."""


class Dead(Exception):
    """The macro is not running, so the bench prints why and no figure."""


# RUN SETTINGS

@dataclass
class Setup:
    corner: str
    temp: float
    vdd: float
    vddd: float
    header: str
    netlist: Path
    folder: Path
    target: float


def _number(environ, name):
    text = environ.get(name, "")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None


def setup(environ=None):
    environ = os.environ if environ is None else environ
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this bench through signoff")
    header = Path(environ["SIGNOFF_HEADER"])
    netlist = Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return Setup(
        corner=environ.get("SIGNOFF_CORNER", "?"),
        temp=_number(environ, "SIGNOFF_TEMP"),
        vdd=_number(environ, "SIGNOFF_VDD"),
        vddd=_number(environ, "SIGNOFF_VDDD"),
        header=header.read_text(),
        netlist=netlist,
        folder=Path(environ["SIGNOFF_DIR"]),
        target=trim.read_target(TARGET),
    )


# DECK

def pwl(points):
    """PWL text from (time, value) pairs."""
    return "PWL(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def points(pairs):
    """(time, value) pairs as the bracketed list that `alter @source[pwl]` takes."""
    return "[ " + " ".join(f"{time:.9g} {value:.9g}" for time, value in pairs) + " ]"


def waveforms(sources):
    """alter lines that give each source its PWL, and the PWL's first value as its DC value.

    A transient starts from an operating point taken at the DC values, so a source left at its
    running DC value would start the run powered up and step to the PWL's first point at t = 0.
    """
    lines = []
    for name, pairs in sources.items():
        lines.append(f"alter @{name}[pwl] = {points(pairs)}")
        lines.append(f"alter {name} dc = {pairs[0][1]:.9g}")
    return "\n".join(lines)


def deck(settings, title, top=None, netlist=None, instance=None, extra=""):
    """The macro with its load and pins, for a session or a batch run.

    Every source has a DC value for operating points and a flat PWL that a transient replaces
    with alter, so one netlist serves every analysis of a run and keeps its mismatch draw.
    """
    instance = instance or "XDUT VDDA VDDD 0 PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF talgap"
    flat = lambda value: pwl([(0, value), (1, value)])  # noqa: E731
    return f"""{title}
{settings.header}
.include {netlist or settings.netlist}
.include {top or TOP}
.include {TARGET}
.include {FIXTURES}

* SUPPLIES
VA VDDA 0 DC {settings.vdd} AC 0 {flat(settings.vdd)}
VD VDDD 0 DC {settings.vddd} {flat(settings.vddd)}

* PINS
VCODE CODE 0 DC {CENTRE_CODE}
VPDCTL PDCTL 0 DC 0 {flat(0)}
XPINS VDDD CODE PDCTL PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 bench_pins

* MACRO AND ITS LOAD
{instance}
XLOAD VREF 0 bench_load
{extra}
.option num_threads=1
.end
"""


# SESSION

class Session:
    """One ngspice process in pipe mode, so that the trim readings, sweeps and transients of a run
    share one load of the models and one mismatch draw."""

    def __init__(self, text, folder, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(kit.spiceinit())
        (self.folder / f"{name}.sp").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.files = 0
        self.start = time.monotonic()
        self.process = subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"],
            cwd=self.folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        try:
            self.command("set nomoremode\nset wr_singlescale\nset wr_vecnames")
        except BenchError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def command(self, text):
        """Run control lines and return what they printed; any ngspice error raises BenchError."""
        self.log.write(f"### {time.monotonic() - self.start:.2f} s: {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice has stopped; see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == MARKER:
                break
            self.log.write(line)
            lines.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise BenchError(f"ngspice stopped during {text.splitlines()[0]!r}; see {self.log.name}")
        self.log.flush()
        failed = [line for line in lines if FAILURE.search(line)]
        if failed:
            raise BenchError(f"ngspice: {failed[0].strip()} (during {text.splitlines()[0]!r}); see {self.log.name}")
        return lines

    def values(self, expressions):
        """Scalar values of control-language expressions, by their printed names."""
        lines = self.command("print " + " ".join(expressions))
        found = parse_print(lines)
        missing = [expression for expression in expressions if expression.lower() not in found]
        if missing:
            raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
        return [found[expression.lower()] for expression in expressions]

    def table(self, vectors):
        """Vectors of the current plot, read back through wrdata, with the scale first."""
        self.files += 1
        name = f"table{self.files}.txt"
        self.command(f"wrdata {name} " + " ".join(vectors))
        return read_table(self.folder / name)


def parse_print(lines):
    """name -> value from the `name = value` lines of an ngspice print."""
    values = {}
    for line in lines:
        match = re.match(rf"^\s*(\S.*?)\s+=\s+({kit.NUMBER})\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns of the same name, which become one complex array.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names but rows of {data.shape[-1]} numbers")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    columns["scale"] = columns[names[0].lower()].real
    return columns


# ALIVE CHECK

def check_alive(vref, pbias, vdda, target, where):
    """Raise Dead unless VREF is near target and the core mirror conducts."""
    vref = np.atleast_1d(np.asarray(vref, dtype=float))
    pbias = np.atleast_1d(np.asarray(pbias, dtype=float))
    vdda = np.broadcast_to(np.asarray(vdda, dtype=float), pbias.shape)
    if vref.size == 0 or vref.size != pbias.size:
        raise Dead(f"{where}: no readings of VREF and PBIAS")
    worst = int(np.argmax(np.abs(vref - target)))
    if not measure.alive(vref[worst], target, ALIVE_FRACTION):
        raise Dead(f"{where}: VREF is {vref[worst]:.4g} V against a target of {target:.4g} V")
    headroom = vdda - pbias
    lowest = int(np.argmin(headroom))
    if headroom[lowest] < HEADROOM_V:
        raise Dead(f"{where}: PBIAS is only {headroom[lowest]:.3g} V below VDDA, so the core carries no current")


# PRODUCTION TRIM

class SimulatedTester:
    """The production tester on a simulator: each reading is the operating point of the whole macro
    at 27 C and 3.3 V, with the code on the TRIM pins."""

    def __init__(self, session, target):
        self.session = session
        self.target = target

    def read(self, code):
        self.session.command(f"alter vcode dc = {int(code)}\nop")
        vref, pbias, vdda = self.session.values(["v(vref)", "v(xdut.pbias)", "v(vdda)"])
        check_alive(vref, pbias, vdda, self.target, f"trim reading at code {code}")
        return vref


def production_trim(session, settings):
    """Trim as in production, then return the session to the run's own temperature and supply."""
    session.command(f"option temp = {TRIM_TEMP}\nalter va dc = {TRIM_VDD}")
    result = trim.trim(SimulatedTester(session, settings.target), settings.target, strict=False)
    session.command(f"option temp = {settings.temp:g}\nalter va dc = {settings.vdd:g}\nalter vcode dc = {result.code}")
    return result


# OUTPUT

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    """Run a command bench body; Dead prints its reason and no figure, any other failure exits 1."""
    try:
        figures = body(setup())
    except Dead as reason:
        print(f"no figures: {reason}")
        return 0
    except (BenchError, trim.TrimError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
