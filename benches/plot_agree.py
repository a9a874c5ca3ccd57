#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """(cycle, model phase, transistor phase) in UI from the agree bench's agree_tracks.csv."""
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.dtype.names != ("cycle", "model_ui", "transistor_ui") or data.size < 4:
        raise SystemExit(f"{path}: not an agree bench track file")
    if not (np.all(np.isfinite(data["model_ui"])) and np.all(np.isfinite(data["transistor_ui"]))):
        raise SystemExit(f"{path}: a track holds a missing value")
    return data["cycle"], data["model_ui"], data["transistor_ui"]


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_agree.py OUT.png AGREE_TRACKS.csv TITLE")
    out, (cycle, model, transistor), title = Path(sys.argv[1]), read(sys.argv[2]), sys.argv[3]
    figure, axes = plt.subplots(figsize=(5.2, 3.2), dpi=110)
    axes.plot(cycle, transistor, "o-", markersize=3, linewidth=0.9, color="tab:blue", label="transistors")
    axes.plot(cycle, model, "s--", markersize=3, linewidth=0.9, color="tab:red", label="model")
    axes.axvline(0.5, color="grey", linewidth=0.6)
    axes.set_xlabel("reference cycle after the step")
    axes.set_ylabel("output phase (UI, late positive)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
