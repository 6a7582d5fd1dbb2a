"""Phase noise by source from the model bench's table (dBc/Hz against offset)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    source = Path(source)
    if not source.exists():
        sys.exit(f"plots.noise: no table {source}; run the model bench at tt first")
    with open(source) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or names[0] != "offset_hz":
        sys.exit(f"plots.noise: {source} is not a phase noise table")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index, name in enumerate(names[1:], start=1):
        style = dict(color="black", linewidth=2) if name == "locked" else dict(linewidth=1)
        if name == "free_running":
            style = dict(color="grey", linestyle="--", linewidth=1)
        axes.semilogx(data[:, 0], data[:, index], label=name.replace("_", " "), **style)
    top = np.nanmax(data[:, 1:])
    axes.set_ylim(max(np.nanmin(data[:, 1:]), top - 130), top + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("aubclk phase noise at tt, model estimate")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m plots.noise TABLE PNG")
    main(sys.argv[1], sys.argv[2])
