#!/usr/bin/env python3
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLOURS = {"ring": "tab:blue", "regulator": "tab:red", "pumps": "tab:green", "sampling": "tab:purple",
           "pfd": "tab:orange", "divider": "tab:olive", "buffer": "tab:brown", "reference": "tab:gray"}


def read_spectra(path):
    """Frequencies, phase densities by source and the header's f0 and bandwidth from a bench file."""
    with open(path) as handle:
        header = handle.readline().split()
        names = handle.readline().split()
    if header[:1] != ["#"] or names[:1] != ["frequency_hz"]:
        sys.exit(f"{path} is not a phase noise file of the budget bench")
    facts = dict(zip(header[1::2], map(float, header[2::2])))
    data = np.loadtxt(path, skiprows=2, ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        sys.exit(f"{path} holds {data.shape[1]} columns for {len(names)} names, or a bad number")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names[1:], start=1)}, facts


def main(run, out, commit):
    paths = sorted(glob.glob(os.path.join(run, "**", "phase_noise_*.txt"), recursive=True))
    if len(paths) != 2:
        sys.exit(f"expected the 500 and 700 MHz phase noise files under {run}, found {len(paths)}")
    figure, panels = plt.subplots(1, 2, figsize=(9, 4), dpi=100, sharey=True)
    for axes, path in zip(panels, reversed(paths)):
        frequencies, densities, facts = read_spectra(path)
        total = sum(densities.values())
        for name, density in densities.items():
            axes.semilogx(frequencies, 10 * np.log10(density / 2), color=COLOURS.get(name), lw=1, label=name)
        axes.semilogx(frequencies, 10 * np.log10(total / 2), color="k", lw=2, label="total")
        axes.axvline(facts["bandwidth_hz"], color="k", ls="--", lw=0.8)
        axes.text(facts["bandwidth_hz"] * 1.1, -150, "loop -3 dB", fontsize=7)
        axes.set_title(f"{facts['f0_hz'] / 1e6:.0f} MHz", fontsize=9)
        axes.set_xlabel("offset frequency (Hz)")
        axes.set_ylim(-160, -70)
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("phase noise (dBc/Hz)")
    panels[0].legend(fontsize=7)
    figure.suptitle(f"Phase noise by source, estimate: bench budget at tt, commit {commit}, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_budget.py RUN_FOLDER OUT.png COMMIT")
    main(*sys.argv[1:])
