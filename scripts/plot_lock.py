#!/usr/bin/env python3
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

OUTPUT_PERIOD_PS = 1e12 / 700e6


def find(run, name):
    paths = glob.glob(os.path.join(run, "**", name), recursive=True)
    if len(paths) != 1:
        sys.exit(f"expected one {name} under {run}, found {len(paths)}")
    return paths[0]


def main(run, out):
    settling = np.loadtxt(find(run, "settling_errors.txt"), ndmin=2)
    ten = np.loadtxt(find(run, "ten_cycle_errors.txt"), ndmin=2)
    time, columns = measure.read_wrdata(find(run, "settling.txt"), ["v(xcore.a)", "v(xcore.b)", "v(xcore.vreg)"])
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 7), dpi=100)

    # SETTLING RUN
    errors = settling[:, 1] * 1e12
    top.plot(settling[:, 0] * 1e6, errors, marker=".", lw=0.8)
    top.axhspan(errors[-1] - OUTPUT_PERIOD_PS / 100, errors[-1] + OUTPUT_PERIOD_PS / 100, color="0.85")
    top.set_xlabel("time (us)")
    top.set_ylabel("PFD error (ps)")
    top.set_title(f"Settling run, 0.5 ns reference step, schematic ({os.path.basename(os.path.normpath(run))})",
                  fontsize=9)
    stride = max(1, time.size // 20000)
    for name, label in (("v(xcore.a)", "A"), ("v(xcore.b)", "B")):
        middle.plot(time[::stride] * 1e6, columns[name][::stride], label=label, lw=0.8)
    middle.set_xlabel("time (us)")
    middle.set_ylabel("filter (V)")
    middle.legend(fontsize=8)

    # TEN-CYCLE RUN
    bottom.plot(np.arange(ten.shape[0]), ten[:, 1] * 1e12, marker="o")
    bottom.axvline(0.5, color="0.6", lw=0.8)
    bottom.set_xlabel("reference cycle of the ten-cycle run (pumps released after cycle 0)")
    bottom.set_ylabel("PFD error (ps)")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
