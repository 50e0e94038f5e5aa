import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import lane, measure, spice


def eye(run, output):
    """Slicer input of the lane folded on the slicer clock's rising edges, two symbols wide."""
    vectors = spice.read_raw(Path(run) / "lane" / "lane.raw")
    t = vectors["time"]
    signal = (vectors["v(dp)"] - vectors["v(dn)"]) * 1e3
    start = lane.TX_DELAY + lane.PREAMBLE * lane.UI
    edges = measure.crossings(t, vectors["v(sclkp)"] - vectors["v(sclkn)"], rising=True)
    edges = edges[(edges > start) & (edges < t[-1] - 2 * lane.UI)]
    if edges.size < 8:
        raise measure.MeasurementError("eye plot: too few slicer clock edges")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    for edge in edges:
        axes.plot(offsets * 1e12, np.interp(edge + offsets, t, signal), color="tab:blue", alpha=0.15, lw=0.8)
    axes.axvline(0, color="k", lw=0.8)
    axes.axvline(-lane.UI * 1e12, color="k", lw=0.8, ls=":")
    axes.axvline(lane.UI * 1e12, color="k", lw=0.8, ls=":")
    axes.set_xlabel("time from the slicer clock's rising crossing (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Lane at the slicer inputs, {edges.size} I samples (schematic)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.plots RUN_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    run, output = Path(argv[0]), Path(argv[1])
    eye(run, output / "eye_typical.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
