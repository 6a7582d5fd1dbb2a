"""vctrl and phase error against time from a loop run folder at one corner."""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def load(folder, name, columns):
    path = folder / name
    if not path.exists():
        raise SystemExit(f"no {path}; run `signoff sim signoff/aubclk.toml loop --corner CORNER` first")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path} is not a table of {columns} finite columns")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "signoff" / "aubclk.sim.loop" / "spec" / "loop" / args.corner
    out = args.out or ROOT / "doc" / "plots" / f"lock_{args.corner}.png"

    vctrl = load(folder, "loop_vctrl.csv", 4)
    phase = load(folder, "loop_phase.csv", 2)
    summary = folder / "loop_run.json"
    if not summary.exists():
        raise SystemExit(f"no {summary}, so the run that made the data is unknown")
    run = json.loads(summary.read_text())
    if "run" not in run or "corner" not in run:
        raise SystemExit(f"{summary} does not name its run and corner")
    made_by = f"{run['run']} at {run['corner']} (schematic)"

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.fill_between(vctrl[:, 0] * 1e6, vctrl[:, 2], vctrl[:, 3], color="tab:blue", alpha=0.2, linewidth=0,
                     label="range in the period")
    top.plot(vctrl[:, 0] * 1e6, vctrl[:, 1], linewidth=0.8, label="mean over each reference period")
    top.legend(fontsize=7, loc="upper right")
    top.set_ylabel("vctrl (V)")
    top.grid(True, alpha=0.3)
    bottom.plot(phase[:, 0] * 1e6, phase[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.8)
    bottom.axhline(50, color="grey", linestyle="--", linewidth=0.7)
    bottom.axhline(-50, color="grey", linestyle="--", linewidth=0.7)
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    limit = max(300, 1.2 * np.max(np.abs(phase[-32:, 1])) * 1e12)
    bottom.set_ylim(-limit, limit)
    top.set_title(made_by, fontsize=7)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
