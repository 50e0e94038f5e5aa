import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import lane, measure, spice
from model.training import SLICERS, STAGES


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




def training(results, output):
    """The six codes and the stage against word clocks, from a training run's results."""
    trace = np.asarray(results["trace"], dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 8 or trace.shape[0] < 2:
        raise ValueError("training plot: the trace must hold rows of word clock, stage and six codes")
    end = max(float(results["train_word_clocks"]), trace[-1, 0])
    clocks = np.append(trace[:, 0], end)
    figure, axes = plt.subplots(figsize=(7, 4.4), dpi=100)
    for column, name in enumerate(SLICERS):
        axes.step(clocks, np.append(trace[:, 2 + column], trace[-1, 2 + column]), where="post", lw=1.0,
                  label=name.replace("_", " "))

    # Stage bands
    starts = np.flatnonzero(np.diff(trace[:, 1], prepend=-1))
    for index, first in enumerate(starts):
        stage = int(trace[first, 1])
        last = clocks[starts[index + 1]] if index + 1 < starts.size else end
        if 0 < stage < len(STAGES) and STAGES[stage] != "done":
            axes.axvspan(clocks[first], last, color=f"C{stage % 10}", alpha=0.06, lw=0)
            axes.text((clocks[first] + last) / 2, 66, STAGES[stage], ha="center", va="bottom", fontsize=8)
    axes.set_ylim(-70, 75)
    axes.set_xlim(0, end)
    axes.set_xlabel("word clocks at 125 MHz")
    axes.set_ylabel("threshold DAC code")
    axes.set_title(f"Training on the link model at typical, done at {int(results['train_word_clocks'])} word clocks (model)")
    axes.legend(ncol=6, fontsize=8, loc="upper center", bbox_to_anchor=(0.5, -0.16))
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
    training(json.loads((run / "training.json").read_text()), output / "training_typical.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
