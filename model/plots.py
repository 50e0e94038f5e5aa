import argparse
import io
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

from model import bench, lane, link, measure, spice
from model.training import SLICERS, STAGES


EYES = ("lower", "middle", "upper")


def save(figure, output):
    # The eye's many translucent traces make a PNG of nearly 200 kB, so the image is cut to a
    # palette of 64 colours, which looks the same at 100 dpi.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, format="PNG", optimize=True)


def eye(run, output, corner="typical"):
    """Slicer input of every part of the lane folded on the slicer clock's rising edges, two
    symbols wide."""
    start = lane.TX_DELAY + lane.PREAMBLE * lane.UI
    traces = []
    for number, part in enumerate(lane.PARTS, 1):
        vectors = spice.read_raw(Path(run) / "lane" / f"part{number}" / "lane.raw")
        t = vectors["time"]
        signal = (vectors["v(dp)"] - vectors["v(dn)"]) * 1e3
        edges = measure.crossings(t, vectors["v(sclkp)"] - vectors["v(sclkn)"], rising=True)
        # The transmitter idles through the run's tail, so those edges are left out
        edges = edges[(edges > start) & (edges < lane.TX_DELAY + (lane.PREAMBLE + part.window) * lane.UI)]
        traces += [(t, signal, edge) for edge in edges]
    if len(traces) < 8:
        raise measure.MeasurementError("eye plot: too few slicer clock edges")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    offsets = np.linspace(-lane.UI, lane.UI, 201)
    for t, signal, edge in traces:
        axes.plot(offsets * 1e12, np.interp(edge + offsets, t, signal), color="tab:blue", alpha=0.15, lw=0.8)
    axes.axvline(0, color="k", lw=0.8)
    axes.axvline(-lane.UI * 1e12, color="k", lw=0.8, ls=":")
    axes.axvline(lane.UI * 1e12, color="k", lw=0.8, ls=":")
    axes.set_xlabel("time from the slicer clock's rising crossing (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Lane at the slicer inputs at {corner}, {len(traces)} I samples (extracted front end)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, output)


# BATHTUB

def load_pulse(path):
    """Time, pulse, sampling instant, compression and total noise from the pulse.json of a model stage."""
    try:
        kept = json.loads(Path(path).read_text())
        step = float(kept["step"])
        pulse = np.asarray(kept["pulse"], dtype=float)
        sample_time = float(kept["sample_time"])
        compression = tuple(float(value) for value in kept["compression"])
        noise_rms = float(kept["noise_rms"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise link.ModelError(f"bathtub: {path} is missing or garbled ({error})") from error
    if not (math.isfinite(step) and step > 0) or pulse.ndim != 1 or len(compression) != 2:
        raise link.ModelError(f"bathtub: {path} holds no usable pulse")
    if not (math.isfinite(noise_rms) and noise_rms > 0):
        raise link.ModelError(f"bathtub: {path} holds no usable noise")
    return step * np.arange(pulse.size), pulse, sample_time, compression, noise_rms


def bathtub(run, output, corner="typical", step=0.5e-12):
    """BER of each eye against the sampling phase over a unit interval either side, with the model
    stage's own budget and noise."""
    time, pulse, sample_time, compression, noise_rms = load_pulse(Path(run) / "pulse.json")
    phases, rates = link.bathtub(time, pulse, sample_time, lane.UI, bench.JITTER_PP, noise_rms,
                                 bench.JITTER_RMS, bench.RESIDUAL_OFFSET, bench.SUPPLY_NOISE, compression,
                                 step=step)
    logs = np.log10(np.maximum(rates, 1e-300))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for column, (name, width, style) in enumerate(zip(EYES, (2.4, 1.2, 1.2), ("-", "-", "--"))):
        axes.plot(phases * 1e12, logs[:, column], lw=width, ls=style, label=f"{name} eye")
    axes.axhline(-12, color="k", lw=0.8, ls=":", label="BER 1e-12")
    axes.axvline(0, color="k", lw=0.8)
    axes.set_ylim(max(min(-15.0, 5 * math.floor(logs.min() / 5) - 5), -300), 1)
    axes.set_xlim(phases[0] * 1e12, phases[-1] * 1e12)
    axes.set_xlabel("sampling phase from the model's instant (ps)")
    axes.set_ylabel("BER estimate, log10")
    centre = logs[np.flatnonzero(phases == 0.0)[0]].max()
    span = link.open_span(phases, rates)
    below = "not below 1e-12 at the instant" if span is None else \
        f"below 1e-12 from {span[0] * 1e12:.1f} to {span[1] * 1e12:.1f} ps"
    reading = "below 1e-300" if centre <= -300 else f"1e{centre:.1f}"
    axes.text(0.02, 0.04, f"worst eye at the instant: {reading}\n{below}", transform=axes.transAxes, fontsize=8)
    axes.set_title(f"Bathtub at {corner}, from the pulse response (model)")
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, output)
    return phases, rates


def training(results, output, corner="typical"):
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
    axes.set_title(f"Training on the link model at {corner}, done at {int(results['train_word_clocks'])} word clocks (model)")
    axes.legend(ncol=6, fontsize=8, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.plots")
    parser.add_argument("run", type=Path, help="the bench's run folder")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--plots", default="eye,training", help="any of eye, training and bathtub, by commas")
    arguments = parser.parse_args(argv)
    chosen = arguments.plots.split(",")
    unknown = set(chosen) - {"eye", "training", "bathtub"}
    if unknown:
        parser.error(f"unknown plots: {', '.join(sorted(unknown))}")

    run, output, corner = arguments.run, arguments.output, arguments.corner
    if "eye" in chosen:
        eye(run, output / f"eye_{corner}.png", corner)
    if "training" in chosen:
        training(json.loads((run / "training.json").read_text()), output / f"training_{corner}.png", corner)
    if "bathtub" in chosen:
        bathtub(run, output / f"bathtub_{corner}.png", corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
