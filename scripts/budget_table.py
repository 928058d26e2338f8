#!/usr/bin/env python3
import glob
import os
import re
import sys

SOURCES = ("ring", "regulator", "pumps", "sampling", "pfd", "divider", "buffer", "reference")
OFFSETS = ("100khz", "1mhz", "10mhz")
FIGURE = re.compile(r"^(\w+) = (\S+)")


def read_figures(run):
    paths = glob.glob(os.path.join(run, "**", "command.log"), recursive=True)
    if len(paths) != 1:
        sys.exit(f"expected one command.log of the budget bench under {run}, found {len(paths)}")
    figures = {}
    for line in open(paths[0]):
        if line.startswith("budget bench failed"):
            sys.exit(f"{paths[0]}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"{paths[0]}: unparsed figure {line.strip()!r}")
    return figures


def main(run):
    figures = read_figures(run)
    try:
        print(f"random jitter, 10 kHz to 25 MHz, estimate: {figures['rj_ps']:.2f} ps rms "
              f"(reference floor assumed at {figures['reference_floor_dbc']:.0f} dBc/Hz)")
        for tag in ("700", "500"):
            print(f"\n{tag} MHz: {figures[f'rj_{tag}_ps']:.2f} ps rms")
            print(f"{'source':<11}{'ps rms':>8}{'share %':>9}" + "".join(f"{offset:>9}" for offset in OFFSETS)
                  + "   (dBc/Hz)")
            for source in SOURCES + ("total",):
                name = "rj" if source == "total" else source
                prefix = "pn" if source == "total" else source
                share = 100.0 if source == "total" else figures[f"{source}_{tag}_pct"]
                print(f"{source:<11}{figures[f'{name}_{tag}_ps']:>8.2f}{share:>9.1f}"
                      + "".join(f"{figures[f'{prefix}_{tag}_{offset}_dbc']:>9.1f}" for offset in OFFSETS))
    except KeyError as error:
        sys.exit(f"the budget run under {run} printed no figure {error}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: budget_table.py RUN_FOLDER")
    main(sys.argv[1])
