"""Running ngspice for the bench scripts, under signoff or on its own."""
import glob
import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import corner as corner_header  # noqa: E402


class SimulationError(Exception):
    """ngspice failed, or a measure it was asked for found no event."""


class Bench:
    """Models, cells, corner and run folder of one bench run."""

    def __init__(self, name):
        self.corner = os.environ.get("SIGNOFF_CORNER")
        if self.corner:
            self.header = _need("SIGNOFF_HEADER")
            self.netlist = _need("SIGNOFF_NETLIST")
            self.folder = _need("SIGNOFF_DIR")
            self.vdd = float(_need("SIGNOFF_VDD"))
            self.temp = float(_need("SIGNOFF_TEMP"))
        else:
            self.corner = os.environ.get("CORNER", "tt")
            self.folder = os.path.join(ROOT, "runs", f"{name}-{self.corner}")
            os.makedirs(self.folder, exist_ok=True)
            process, _, _, vdd, temp = corner_header.CORNERS[self.corner]
            self.vdd = float(os.environ.get("VDD", vdd))
            self.temp = float(os.environ.get("TEMP", temp))
            self.header = os.path.join(self.folder, "corner.spice")
            with open(self.header, "w") as out:
                out.write(corner_header.header(self.corner, self.vdd, self.temp))
            self.netlist = os.path.join(self.folder, "cells.spice")
            with open(self.netlist, "w") as out:
                for path in sorted(glob.glob(os.path.join(ROOT, "circuits", "*.spice"))):
                    if os.path.basename(path) != "pll_core.spice":
                        out.write(open(path).read() + "\n")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"missing {path}")
        self.log = open(os.path.join(self.folder, f"{name}.log"), "a")
        self.cpu_seconds = 0.0

    def note(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    def includes(self, core=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if core:
            lines.append(f".include {os.path.join(ROOT, 'circuits', 'pll_core.spice')}")
        return "\n".join(lines)

    def run(self, name, deck):
        """Run one deck in the bench folder; return its output and the CPU seconds it took."""
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as out:
            out.write(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += cpu
        output = result.stdout + result.stderr
        with open(os.path.join(self.folder, f"{name}.out"), "w") as out:
            out.write(output)
        self.note(f"{name}: ngspice exit {result.returncode}, {cpu:.1f} s CPU")
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}; see {name}.out")
        fatal = fatal_lines(output)
        if fatal:
            raise SimulationError(f"{name}: " + "; ".join(fatal[:3]))
        return output, cpu


FATAL = re.compile(r"^\s*error|failed!|out of interval|timestep too small|transient solution failed|"
                   r"simulation\(s\) aborted|iteration limit reached", re.IGNORECASE)
# A singular matrix, or an overflow in a poly resistor's body expression, during the operating
# point's first iterations is only a warning: ngspice drops that iterate and goes on with gmin
# stepping. An analysis that gives up prints one of the FATAL lines.
BENIGN = re.compile(r"^\s*error: \S+, \S+ out of range for \^", re.IGNORECASE)


def fatal_lines(output):
    """Lines of ngspice output that void a run."""
    return [line for line in output.splitlines() if FATAL.search(line) and not BENIGN.search(line)]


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
        if len(fields) >= 3 and fields[0] == prefix:
            try:
                found[fields[1]] = [float(field) for field in fields[2:]]
            except ValueError as error:
                raise SimulationError(f"unparsed line: {line!r}") from error
    return found
