"""Lock transient plot from the loop bench's waveform table: vctrl against time."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(table_path, png_path, title):
    with open(table_path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(table_path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or "v(vctrl)" not in names:
        raise SystemExit(f"{table_path}: not a loop bench table")
    time_ns = data[:, 0] * 1e9
    vctrl = data[:, names.index("v(vctrl)")]

    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time_ns, vctrl * 1e3, linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vctrl (mV)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py TABLE PNG TITLE")
    main(*sys.argv[1:])
