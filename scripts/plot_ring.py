#!/usr/bin/env python3
"""Plot the ring's tuning curves from the log of a ring bench run."""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"ring_(?:tap|ends): band (\d) vctl ([\d.]+) V vdd ([\d.]+) V: ([\d.]+) MHz")


def main(run, out):
    logs = glob.glob(os.path.join(run, "**", "ring.log"), recursive=True)
    if len(logs) != 1:
        sys.exit(f"expected one ring.log under {run}, found {len(logs)}")
    curves = {}
    for line in open(logs[0]):
        match = POINT.search(line)
        if match:
            band, vctl, _, frequency = match.groups()
            curves.setdefault(int(band), []).append((float(vctl), float(frequency)))
    if len(curves) != 8:
        sys.exit(f"{logs[0]} holds {len(curves)} bands, not 8")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([v for v, _ in points], [f for _, f in points], marker="o", label=f"band {band}")
    axes.axhspan(500, 700, color="0.9", zorder=0)
    axes.set_xlabel("control voltage V(B) (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring through the LDO, schematic ({os.path.basename(os.path.normpath(run))})")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ring.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
