import pytest

from model import bench, plots, training


def fake_train(result):
    def train(summary, folder, offsets=None, **options):
        train.offsets = offsets
        return result
    return train


def test_trained_codes_reach_the_lane_by_slicer(monkeypatch, tmp_path, capsys):
    codes = [-47, -1, 47, -45, 2, 44]
    result = {"train_word_clocks": 7047, "done": 1, "flags": ["centring"], "codes": codes, "trace": []}
    train = fake_train(result)
    monkeypatch.setattr(training, "train", train)
    found = bench.train({"offset": 0.5e-3}, tmp_path)
    assert found.slicer == {("i", "low"): -47, ("i", "mid"): -1, ("i", "high"): 47,
                            ("q", "low"): -45, ("q", "mid"): 2, ("q", "high"): 44}
    assert train.offsets == [0.5e-3] * 6
    printed = capsys.readouterr().out
    assert "train_word_clocks = 7047" in printed
    assert "train_flag_centring = 1" in printed and "train_flag_trim = 0" in printed
    assert "largest_code = 47" in printed
    assert (tmp_path / "training.json").exists()


def test_unfinished_training_prints_its_length(monkeypatch, tmp_path, capsys):
    result = {"train_word_clocks": bench.TRAIN_LIMIT, "done": 0, "flags": ["trim"], "codes": [0, 0, 63, 0, 0, 0],
              "trace": []}
    monkeypatch.setattr(training, "train", fake_train(result))
    bench.train({"offset": 0.0}, tmp_path)
    printed = capsys.readouterr().out
    assert f"train_word_clocks = {bench.TRAIN_LIMIT}" in printed
    assert bench.TRAIN_LIMIT > 20000
    assert "train_done = 0" in printed and "train_flag_trim = 1" in printed


def test_training_result_without_codes_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(training, "train", fake_train({"train_word_clocks": 100, "done": 1, "flags": []}))
    with pytest.raises(KeyError):
        bench.train({"offset": 0.0}, tmp_path)


def test_training_plot_needs_a_whole_trace(tmp_path):
    good = {"train_word_clocks": 100, "trace": [[0, 1, 0, 0, 0, 0, 0, 0], [50, 2, 1, 2, 3, 4, 5, 6]]}
    plots.training(good, tmp_path / "trace.png")
    assert (tmp_path / "trace.png").stat().st_size > 1000
    for trace in ([], [[0, 1, 0, 0, 0]], [[0, 1, 0, 0, 0, 0, 0, 0]]):
        with pytest.raises(ValueError):
            plots.training({"train_word_clocks": 100, "trace": trace}, tmp_path / "bad.png")


def test_logic_code_ports_follow_the_slicer_pins():
    # The bench reads the RTL's sign-and-magnitude ports by the rule that the slicer bench drives
    # the cell's pins with, and checks them against the code registers in every training case.
    from model import logic_cocotb, slicer_measure
    for code in range(-63, 64):
        bits = slicer_measure.code_bits(code)
        port = sum(bits[f"code{bit}"] << bit for bit in range(7))
        assert logic_cocotb.from_sign_magnitude(port) == code


def test_lane_prints_its_own_cpu_time_a_bit(monkeypatch, tmp_path, capsys):
    times = iter([0.0, 7.5])
    monkeypatch.setattr(bench, "child_cpu_seconds", lambda: next(times))
    figures = {"split_max_k": 0.75, "split_pair": ("xs_i_low.xqoutp.t", "xs_i_low.xqoutn.t"), "balanced_nodes": 348,
               "balanced_shift_max_k": 1.25}
    monkeypatch.setattr(bench.lane, "run_start", lambda *args: ({"xfe.xqp.t": 11.5, "xbias.xqunit.t": 0.8}, figures))
    parts = [({}, 500.0, 610.0), ({}, 412.0, 480.0)]
    monkeypatch.setattr(bench.lane, "run_lane", lambda *args: ([0] * bench.lane.SYMBOLS, parts))
    monkeypatch.setattr(bench.lane, "headroom_devices", lambda netlist: {})
    analysed = {}
    monkeypatch.setattr(bench.compare, "analyse", lambda runs, model, devices: analysed.setdefault("runs", runs) and {"bit_errors": 0})
    model = {"codes": None, "clock_delay": 0.0, "pad_common_mode": 1.6}
    bench.run_lane("* header", "", tmp_path, model)
    printed = capsys.readouterr().out
    assert "start_cpu_s = 7.5" in printed
    assert "thermal_nodes = 2" in printed
    assert "thermal_split_max_k = 0.75" in printed
    assert "thermal_balanced_nodes = 348" in printed
    assert "thermal_balanced_shift_max_k = 1.25" in printed
    assert "thermal_rise_max_k = 11.5" in printed
    assert "lane_part1_cpu_s = 500" in printed and "lane_part2_wall_s = 480" in printed
    assert "lane_cpu_s = 912" in printed
    sent = sum(bench.lane.PREAMBLE + part.window for part in bench.lane.PARTS)
    assert f"lane_cpu_s_per_bit = {912 / (2 * sent):.6g}" in printed
    assert "bit_errors = 0" in printed
    assert [part for part, _, _ in analysed["runs"]] == list(bench.lane.PARTS)
    assert [len(symbols) for _, symbols, _ in analysed["runs"]] == [bench.lane.PREAMBLE + part.window
                                                                    for part in bench.lane.PARTS]


def test_outer_eyes_beyond_the_dac_are_counted(capsys):
    # Levels of 0.1 and 0.3 V on a step of 4 mV put the outer eyes from code 25 to 75, centred
    # on 50, so every far edge is beyond code 63 and no centre is. A step of 2.5 mV puts the
    # centres at 80. A 10 mV offset moves every code by -2.5.
    summary = {"cursors": [0.0, 0.0, 0.3, 0.0, 0.0], "pre": 2, "compression": [1.0, 1.0], "h0": 0.3,
               "step": 4e-3, "offset": 0.0}
    assert bench.outer_reach(summary) == {"centre": 0, "edge": 4}
    printed = capsys.readouterr().out
    assert "eye_centre_code_i_high = 50" in printed and "eye_edge_code_i_high = 75" in printed
    assert "eye_centre_code_q_low = -50" in printed and "eye_edge_code_q_low = -75" in printed
    assert "outer_edges_beyond_dac = 4" in printed
    assert bench.outer_reach({**summary, "step": 2.5e-3}) == {"centre": 4, "edge": 4}
    assert bench.outer_reach({**summary, "step": 5e-3}) == {"centre": 0, "edge": 0}
    capsys.readouterr()
    bench.outer_reach({**summary, "offset": 10e-3})
    printed = capsys.readouterr().out
    assert "eye_edge_code_i_high = 72.5" in printed and "eye_edge_code_i_low = -77.5" in printed
    with pytest.raises(training.SummaryError):
        bench.outer_reach({**summary, "cursors": []})
