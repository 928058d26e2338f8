"""Running ngspice for the bench scripts, under signoff or on its own."""
import glob
import math
import os
import re
import subprocess
import sys
import threading

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RUNS = os.path.join(ROOT, "runs")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import corner as corner_header  # noqa: E402


class SimulationError(Exception):
    """ngspice failed, or a measure it was asked for found no event."""


class Bench:
    """Models, cells, corner and run folder of one bench run."""

    def __init__(self, name, corner=None):
        if corner is not None:
            self._own_corner(name, corner)
        elif os.environ.get("SIGNOFF_CORNER"):
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = _need("SIGNOFF_HEADER")
            self.netlist = _need("SIGNOFF_NETLIST")
            self.folder = _need("SIGNOFF_DIR")
            self.vdd = float(_need("SIGNOFF_VDD"))
            self.temp = float(_need("SIGNOFF_TEMP"))
        else:
            # CORNER_VDD, CORNER_TEMP and CORNER_RESCAP move a corner to a crossing of the
            # specification's ranges. TEMP and TMP name the temporary folder for other tools.
            self.corner = os.environ.get("CORNER", "tt")
            if self.corner not in corner_header.CORNERS:
                raise SimulationError(f"unknown corner {self.corner!r}")
            _, _, _, vdd, temp = corner_header.CORNERS[self.corner]
            self.vdd = float(os.environ.get("CORNER_VDD", vdd))
            self.temp = float(os.environ.get("CORNER_TEMP", temp))
            rescap = os.environ.get("CORNER_RESCAP") or None
            folder = f"{name}-{self.corner}"
            if "CORNER_VDD" in os.environ or "CORNER_TEMP" in os.environ or rescap:
                folder += f"-{self.vdd:g}v-{self.temp:g}c" + (f"-rescap-{rescap}" if rescap else "")
            self.folder = os.path.join(RUNS, folder)
            os.makedirs(self.folder, exist_ok=True)
            self.header = os.path.join(self.folder, "corner.spice")
            try:
                text = corner_header.header(self.corner, self.vdd, self.temp, rescap)
            except ValueError as error:
                raise SimulationError(str(error)) from error
            with open(self.header, "w") as out:
                out.write(text)
            self.netlist = _write_cells(self.folder)
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"missing {path}")
        self.log = open(os.path.join(self.folder, f"{name}.log"), "a")
        self.cpu_seconds = 0.0
        self.lock = threading.Lock()

    def _own_corner(self, name, corner):
        """Models, supply and temperature of a named corner, whatever corner signoff runs."""
        if corner not in corner_header.CORNERS:
            raise SimulationError(f"unknown corner {corner!r}; known: {', '.join(corner_header.CORNERS)}")
        _, _, _, vdd, temp = corner_header.CORNERS[corner]
        self.corner = corner
        self.vdd = float(vdd)
        self.temp = float(temp)
        base = os.environ.get("SIGNOFF_DIR") or RUNS
        self.folder = os.path.join(base, f"{name}-{corner}")
        os.makedirs(self.folder, exist_ok=True)
        self.header = os.path.join(self.folder, "corner.spice")
        with open(self.header, "w") as out:
            out.write(corner_header.header(corner, self.vdd, self.temp))
        self.netlist = os.environ.get("SIGNOFF_NETLIST") or _write_cells(self.folder)

    def note(self, text):
        with self.lock:
            self.log.write(text + "\n")
            self.log.flush()

    def includes(self, core=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if core:
            lines.append(f".include {os.path.join(ROOT, 'circuits', 'pll_core.spice')}")
        return "\n".join(lines)

    def run(self, name, deck):
        """Run one deck in the bench folder; return its output and the CPU seconds it took.
        Decks may run from several threads at once, so the CPU is read from this child alone."""
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as out:
            out.write(deck)
        output_path = os.path.join(self.folder, f"{name}.out")
        error_path = os.path.join(self.folder, f"{name}.err")
        with open(output_path, "w") as out, open(error_path, "w") as err:
            try:
                child = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=out, stderr=err,
                                         env=ngspice_environment())
            except OSError as error:
                raise SimulationError(f"{name}: cannot run ngspice: {error}") from error
            _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        with self.lock:
            self.cpu_seconds += cpu
        with open(output_path) as handle:
            output = handle.read()
        with open(error_path) as handle:
            output += handle.read()
        os.remove(error_path)
        with open(output_path, "w") as out:
            out.write(output)
        self.note(f"{name}: ngspice exit {child.returncode}, {cpu:.1f} s CPU")
        if child.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {child.returncode}; see {name}.out")
        fatal = fatal_lines(output)
        if fatal:
            raise SimulationError(f"{name}: " + "; ".join(fatal[:3]))
        return output, cpu


FATAL_PATTERNS = (r"^\s*error", r"failed!", r"out of interval", r"timestep too small",
                  r"transient solution failed", r"simulation\(s\) aborted", r"iteration limit reached")
FATAL = re.compile("|".join(FATAL_PATTERNS), re.IGNORECASE)
# A singular matrix, or an overflow in a poly resistor's body expression, during the operating
# point's first iterations is only a warning: ngspice drops that iterate and goes on with gmin
# stepping. An analysis that gives up prints one of the FATAL lines.
BENIGN = re.compile(r"^\s*error: \S+, \S+ out of range for \^", re.IGNORECASE)


def fatal_lines(output):
    """Lines of ngspice output that void a run."""
    return [line for line in output.splitlines() if FATAL.search(line) and not BENIGN.search(line)]


def ngspice_environment():
    """The environment for ngspice: signoff's start-up file under signoff, else the project's.

    The kit's models need ngspice's HSPICE mode; without it the same ring reads about 4 % faster.
    """
    environment = dict(os.environ)
    environment.setdefault("SPICE_USERINIT_DIR", os.path.join(ROOT, "scripts", "ngspice"))
    return environment


def _need(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set")
    return value


def values(output, prefix):
    """Lines 'prefix key value ...' echoed by a deck, as lists of floats keyed by key."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != prefix:
            continue
        try:
            if len(fields) < 3:
                raise ValueError("no value")
            numbers = [float(field) for field in fields[2:]]
        except ValueError as error:
            raise SimulationError(f"unparsed line: {line!r}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise SimulationError(f"nan or inf in line: {line!r}")
        if fields[1] in found:
            raise SimulationError(f"{prefix} {fields[1]} is echoed twice")
        found[fields[1]] = numbers
    return found


def _write_cells(folder):
    """Every leaf block of circuits/ in one file, as signoff's netlist holds them."""
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as out:
        for cell in sorted(glob.glob(os.path.join(ROOT, "circuits", "*.spice"))):
            if os.path.basename(cell) != "pll_core.spice":
                with open(cell) as source:
                    out.write(source.read() + "\n")
    return path
