"""Block decks of benches/ run under a bench's model header and cell netlist."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from spice import ROOT, SimulationError  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def deck_text(bench, block):
    """The deck of a block with its corner and cell includes pointed at the bench's files.

    The decks include ../../circuits/NAME.spice relative to a run folder and carry no models;
    here the corner's header goes in after the title line, and the cells come from one netlist,
    so every leaf block's include is replaced by it. pll_core.spice holds no leaf block and
    stays included from the project.
    """
    path = os.path.join(ROOT, "benches", f"{block}.sp")
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    if not lines:
        raise SimulationError(f"{path} is empty")
    text = [lines[0], f".include {bench.header}"]
    netlist_done = False
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if not match:
            text.append(line)
            continue
        target = match.group(1)
        if os.path.basename(target) == "corner.spice":
            continue
        if os.path.basename(target) == "pll_core.spice":
            text.append(f".include {os.path.join(ROOT, 'circuits', 'pll_core.spice')}")
        elif "circuits/" in target:
            if not netlist_done:
                text.append(f".include {bench.netlist}")
                netlist_done = True
        elif "benches/" in target:
            text.append(f".include {os.path.join(ROOT, 'benches', os.path.basename(target))}")
        else:
            raise SimulationError(f"{block}.sp includes {target}, which has no place under a bench")
    if not netlist_done:
        raise SimulationError(f"{block}.sp includes no circuit")
    return "\n".join(text) + "\n"


def figures(output):
    """Every 'name = number' line of a deck's output, the last one where a name comes twice
    (a deck may print a measure and then its scaled value under one name). A garbled value fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise SimulationError(f"unparsed figure line: {line!r}") from error
        found[name] = value
    return found


def run_block(bench, block, needed):
    """Run benches/BLOCK.sp at the bench's corner and return the figures in needed."""
    output, _ = bench.run(f"block_{block}", deck_text(bench, block))
    found = figures(output)
    missing = [name for name in needed if name not in found]
    if missing:
        raise SimulationError(f"{block}.sp printed no {', '.join(missing)}")
    for name in needed:
        if found[name] != found[name] or abs(found[name]) == float("inf"):
            raise SimulationError(f"{block}.sp printed {name} = {found[name]}")
    return {name: found[name] for name in needed}
