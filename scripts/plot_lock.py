#!/usr/bin/env python3
"""Plot the lock transient from a loop bench run."""
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def find(run, name):
    paths = glob.glob(os.path.join(run, "**", name), recursive=True)
    if len(paths) != 1:
        sys.exit(f"expected one {name} under {run}, found {len(paths)}")
    return paths[0]


def main(run, out):
    errors = np.loadtxt(find(run, "errors.txt"), ndmin=2)
    time, columns = measure.read_wrdata(find(run, "closed.txt"), ["v(xcore.a)", "v(xcore.b)", "v(xcore.vreg)"])
    start = errors[0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot((errors[:, 0] - start) * 1e6, errors[:, 1] * 1e12, marker=".")
    top.axhspan(errors[-1, 1] * 1e12 - 14.3, errors[-1, 1] * 1e12 + 14.3, color="0.85")
    top.set_ylabel("PFD error (ps)")
    top.set_title(f"Closed loop on transistors after the pumps are released, schematic "
                  f"({os.path.basename(os.path.normpath(run))})", fontsize=10)
    keep = time >= start
    stride = max(1, keep.sum() // 20000)
    for name, label in (("v(xcore.a)", "A"), ("v(xcore.b)", "B"), ("v(xcore.vreg)", "VREG")):
        bottom.plot((time[keep][::stride] - start) * 1e6, columns[name][keep][::stride], label=label, lw=0.8)
    bottom.set_xlabel("time after the step (us)")
    bottom.set_ylabel("voltage (V)")
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
