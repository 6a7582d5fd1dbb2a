"""Frequency against vctrl for every band, from the tuning.csv of an osc bench run.

doc/plots/tuning_tt.png is made from `signoff sim signoff/aubclk.toml osc --corner tt`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def main(corner="tt"):
    folder = ROOT / "build" / "signoff" / "aubclk.sim.osc" / "spec" / "osc" / corner
    source = folder / "tuning.csv"
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.size == 0:
        raise SystemExit(f"no tuning data in {source}")

    # a run whose bias nodes had not settled says so on the plot
    title = f"osc bench tuning, {corner}"
    settle = folder / "settle.csv"
    if settle.exists():
        flags = np.genfromtxt(settle, delimiter=",", names=True, dtype=None, encoding="utf-8")
        unsettled = int(np.count_nonzero(np.atleast_1d(flags["settled"]) == 0))
        if unsettled:
            title += f", bias not settled at {unsettled} points"

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in np.unique(data["band"]):
        rows = data[data["band"] == band]
        axes.plot(rows["vctrl_v"], rows["freq_hz"] / 1e9, marker=".", linewidth=0.8, label=f"{int(band)}")
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(title="band", fontsize=5, title_fontsize=6, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    target = ROOT / "doc" / "plots" / f"tuning_{corner}.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
