import json
from collections import defaultdict

import numpy as np
import pytest

from model import bench, lane, link, plots

# Headroom and other figures that only get printed read 300 mV
SLICER = defaultdict(lambda: 300.0, offset_mv=0.5, step_mv=4.25, range_mv=267.0, clk_to_q_ps=29.0, aperture_ps=-2.5)
CLOCK = defaultdict(lambda: 0.3, delay=17e-12)


def fake_front(*arguments):
    time = np.arange(0.0, bench.STEP_STOP, bench.GRID)
    pulse = 0.075 * np.exp(-((time - 400e-12) / 25e-12) ** 2) + 0.004 * np.exp(-((time - 470e-12) / 25e-12) ** 2)
    return {"time": time, "pulse": pulse, "h0": 0.075, "compression": 0.95, "pad_common_mode": 1.0}


def model_stage(monkeypatch, where):
    monkeypatch.setattr(bench, "stage_runs", lambda *arguments: {"clock": CLOCK, "noise": 0.6e-3})
    monkeypatch.setattr(bench, "front_end", fake_front)
    monkeypatch.setattr(bench, "slicer", lambda *arguments: SLICER)
    monkeypatch.setattr(bench, "train", lambda summary, folder: lane.Codes())
    return bench.run_model(None, None, where)


def test_bathtub_from_the_kept_pulse_meets_the_model_estimate(monkeypatch, tmp_path):
    model = model_stage(monkeypatch, tmp_path)
    kept = json.loads((tmp_path / "pulse.json").read_text())
    assert kept["sample_time"] == pytest.approx(model["sample_time"], abs=1e-18)
    assert kept["compression"] == [0.95, 1.0]
    assert kept["noise_rms"] == pytest.approx(np.hypot(0.6e-3, bench.SLICER_NOISE_RMS))

    phases, rates = plots.bathtub(tmp_path, tmp_path / "bathtub.png", "slow")
    assert phases[0] <= -lane.UI and phases[-1] >= lane.UI
    centre = rates[phases == 0.0][0]
    assert 1e-14 < model["ber"].worst < 1e-6
    assert centre == pytest.approx(list(model["ber"]), rel=1e-9)
    assert rates[[0, -1]] == pytest.approx(np.full((2, 3), 0.5))
    assert 1000 < (tmp_path / "bathtub.png").stat().st_size < 100_000


def test_bathtub_plot_refuses_a_missing_or_garbled_pulse(monkeypatch, tmp_path):
    with pytest.raises(link.ModelError):
        plots.bathtub(tmp_path, tmp_path / "none.png")
    model_stage(monkeypatch, tmp_path)
    good = json.loads((tmp_path / "pulse.json").read_text())
    nan_pulse = list(good["pulse"])
    nan_pulse[1600] = float("nan")
    bad = [{**good, "step": 0.0}, {**good, "pulse": "none"}, {**good, "pulse": nan_pulse},
           {**good, "compression": [0.95]}, {key: value for key, value in good.items() if key != "sample_time"},
           {key: value for key, value in good.items() if key != "noise_rms"}, {**good, "noise_rms": 0.0},
           {**good, "pulse": good["pulse"][:1000]}]
    for index, garbled in enumerate(bad):
        (tmp_path / "pulse.json").write_text(json.dumps(garbled))
        with pytest.raises(link.ModelError):
            plots.bathtub(tmp_path, tmp_path / f"bad{index}.png")
    (tmp_path / "pulse.json").write_text('{"step": 2.5e-13, "pulse": [0.0, ')
    with pytest.raises(link.ModelError):
        plots.bathtub(tmp_path, tmp_path / "cut.png")


def test_plots_refuse_an_unknown_plot(tmp_path):
    with pytest.raises(SystemExit):
        plots.main([str(tmp_path), str(tmp_path), "--plots", "eye,bathtubs"])
