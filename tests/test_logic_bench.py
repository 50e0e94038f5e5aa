import re
import tomllib

import pytest

from model import logic_bench, training
from model.spice import ROOT

WORK = ROOT / "build" / "work" / "logic" / "tests"
NAMES = {"typical", "slow", "form2", "form3", "trim_range", "freeze", "ctle_code", "reset", "dac_range", "retrain",
         "trim_timeout", "coarse_timeout", "lock_timeout", "centring_timeout", "inside_dac", "slow_offset",
         "slow_steps", "trim_high", "trim_low", "slow_trim_high", "slow_trim_low"}


def summary():
    return {"cursors": [0.02, 0.25, 0.03], "pre": 1, "compression": [0.95, 1.0], "h0": 0.25, "step": 4.2e-3,
            "offset": 0.0}


def good_result():
    eyes = training.slicer_eyes(summary())
    return {"done": 1, "flags": [], "locked": 1, "form": 2, "stage": "done", "codes": [-40, 0, 40, -40, 1, 40],
            "register_codes": [-40, 0, 40, -40, 1, 40], "errors": 0, "after_done": 64, "train_word_clocks": 5500,
            "thresholds": [(lower + upper) / 2 for lower, upper in eyes], "offsets": [0.0] * 6}


# CASE LIST AND OUTPUT

def test_case_list_holds_every_case():
    names = [case.name for case in logic_bench.CASE_LIST]
    assert len(names) >= 9 and len(set(names)) == len(names)
    assert NAMES <= set(names)


def test_trim_rows_hold_the_samples_to_the_trim_offset_cases():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "pam4rx.toml").read_text())["spec"]}
    assert rows["trim_difference"]["max"] * 1e-3 == pytest.approx(logic_bench.TRIM_OFFSET)
    assert rows["trim_difference_sigma"]["max"] * 1e-3 == pytest.approx(logic_bench.TRIM_OFFSET / 4)
    assert rows["trim_difference_sigma"]["statistic"] == "sigma"


def test_summary_lines_are_name_equals_number():
    lines = logic_bench.summary_lines(2, 9)
    assert lines == ["failures = 2", "cases = 9"]
    assert all(re.fullmatch(r"[a-z_]+ = \d+", line) for line in lines)


def fake_cases(monkeypatch, tmp_path, outcomes):
    def run(outcome):
        def case(work):
            if isinstance(outcome, Exception):
                raise outcome
            return outcome
        return case
    cases = [logic_bench.Case(name, "", run(outcome)) for name, outcome in outcomes]
    monkeypatch.setattr(logic_bench, "CASE_LIST", cases)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_bench_prints_each_case_and_exits_zero_on_failures(monkeypatch, tmp_path, capsys):
    fake_cases(monkeypatch, tmp_path, [("good", []), ("bad", ["done low"])])
    assert logic_bench.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["case good: pass", "case bad: FAIL done low",
                                                    "failures = 1", "cases = 2"]


def test_bench_that_cannot_run_exits_non_zero(monkeypatch, tmp_path, capsys):
    fake_cases(monkeypatch, tmp_path, [("good", []), ("broken", training.SimulationError("vvp is not on PATH"))])
    assert logic_bench.main([]) != 0
    output = capsys.readouterr().out
    assert "case broken: FAIL could not run: vvp is not on PATH" in output
    assert "failures = 1" in output
    assert logic_bench.main(["nocase"]) != 0


# CHECKS

def test_good_training_passes_and_each_fault_fails():
    assert logic_bench.training_failures(good_result(), summary(), 2) == []
    faults = [{"done": 0}, {"flags": ["lock"]}, {"locked": 0}, {"form": 0}, {"errors": 1}, {"errors": None},
              {"train_word_clocks": 24000}, {"register_codes": [-40, 0, 40, -40, 0, 40]}]
    for fault in faults:
        assert logic_bench.training_failures({**good_result(), **fault}, summary(), 2), fault


def test_threshold_near_an_eye_edge_fails():
    result = good_result()
    lower, upper = training.slicer_eyes(summary())[2]
    for value in (lower + 0.2 * (upper - lower), upper - 0.2 * (upper - lower)):
        result["thresholds"][2] = value
        assert any("i_high" in reason for reason in logic_bench.training_failures(result, summary(), 2))
    result["thresholds"][2] = lower + 0.3 * (upper - lower)
    assert logic_bench.training_failures(result, summary(), 2) == []


def test_centring_flag_expected_where_an_edge_passes_the_dac():
    large = {**summary(), "cursors": [0.02, 0.36, 0.03]}
    offsets = [0.0] * 6
    assert logic_bench.centring_flag(summary(), offsets) is False
    assert logic_bench.centring_flag(large, offsets) is True
    assert logic_bench.centring_flag(large, [-0.05, 0.0, 0.05] * 2) is False
    result = {**good_result(), "thresholds": [(lower + upper) / 2 for lower, upper
                                              in training.reachable_eyes(large, offsets)]}
    assert any("centring" in reason for reason in logic_bench.training_failures(result, large, 2))
    assert logic_bench.training_failures({**result, "flags": ["centring"]}, large, 2) == []
    assert logic_bench.training_failures({**good_result(), "flags": ["centring"]}, summary(), 2)


def test_garbled_result_fails():
    result = good_result()
    del result["thresholds"]
    assert "garbled" in logic_bench.training_failures(result, summary(), 2)[0]
    assert logic_bench.training_failures({**good_result(), "thresholds": [0.0]}, summary(), 2)
    assert "garbled" in logic_bench.stopped_failures({}, "trim")[0]


def test_threshold_held_to_the_whole_eye_where_its_centre_lies_beyond_the_dac():
    # High eye 0.2 to 0.4 V, centre 0.3 V, DAC end 0.2646 V
    huge = {**summary(), "cursors": [0.02, 0.45, 0.03]}
    eyes = training.reachable_eyes(huge, [0.0] * 6)
    end_codes = [eyes[0][0], 0.0, eyes[2][1]] * 2
    result = {**good_result(), "flags": ["centring"], "thresholds": end_codes}
    assert logic_bench.training_failures(result, huge, 2) == []
    midway = [(lower + upper) / 2 for lower, upper in eyes]
    reasons = logic_bench.training_failures({**result, "thresholds": midway}, huge, 2)
    assert len(reasons) == 4 and all("low" in reason or "high" in reason for reason in reasons)


def test_centring_flag_follows_each_slicers_step():
    # The high eye's upper edge, 0.19 V, is code 45 at 4.2 mV and code 75 at 2.5 mV
    steps = [4.2e-3, 4.2e-3, 2.5e-3] * 2
    assert logic_bench.centring_flag(summary(), [0.0] * 6, steps) is True
    assert any("centring flag missing" in reason for reason in
               logic_bench.training_failures({**good_result(), "steps": steps}, summary(), 2))
    assert logic_bench.training_failures({**good_result(), "steps": steps, "flags": ["centring"]}, summary(), 2) == []


def test_outer_threshold_within_five_millivolts_of_its_eye_centre():
    result = good_result()
    assert logic_bench.centre_failures(result, summary()) == []
    centres = training.eye_centres(summary())
    for shift in (4.9e-3, -4.9e-3):
        result["thresholds"] = [centre + shift for centre in centres]
        assert logic_bench.centre_failures(result, summary()) == []
    for shift in (5.1e-3, -5.1e-3):
        result["thresholds"] = list(centres)
        result["thresholds"][2] += shift
        reasons = logic_bench.centre_failures(result, summary())
        assert len(reasons) == 1 and reasons[0].startswith("i_high"), reasons
    result["thresholds"] = list(centres)
    result["thresholds"][1] += 0.02
    assert logic_bench.centre_failures(result, summary()) == []
    assert logic_bench.centre_failures(result, summary(), ("i_mid",))
    assert "garbled" in logic_bench.centre_failures({}, summary())[0]
    assert logic_bench.centre_failures({"thresholds": [0.0]}, summary())
    assert "garbled" in logic_bench.centre_failures({"thresholds": [None] * 6}, summary())[0]


def test_stop_on_the_expected_flag_only():
    stopped = {"flags": ["trim"], "done": 0, "stage": "failed"}
    assert logic_bench.stopped_failures(stopped, "trim") == []
    assert logic_bench.stopped_failures(stopped, "centring")
    assert logic_bench.stopped_failures({**stopped, "flags": ["centring"]}, "trim")
    assert logic_bench.stopped_failures({**stopped, "done": 1}, "trim")


def timed_out_result():
    return {"flags": ["coarse"], "done": 0, "stage": "failed",
            "stages": [[0, 0], [2, 1], [1790, 2], [3192, 6]]}


def test_stop_at_the_time_out_of_its_own_stage():
    assert logic_bench.timeout_failures(timed_out_result(), "coarse", 1400) == []
    faults = [{"flags": ["trim"]}, {"flags": ["coarse", "centring"]}, {"flags": []}, {"done": 1},
              {"stage": "done"}, {"stages": [[0, 0], [2, 1], [3192, 6]]},
              {"stages": [[0, 0], [2, 1], [1790, 2], [3100, 3], [3192, 6]]},
              {"stages": [[0, 0], [2, 1], [1790, 2], [3160, 6]]}, {"stages": [[0, 0], [2, 1], [1790, 2], [3240, 6]]}]
    for fault in faults:
        assert logic_bench.timeout_failures({**timed_out_result(), **fault}, "coarse", 1400), fault
    assert logic_bench.timeout_failures(timed_out_result(), "coarse", 1300)
    assert logic_bench.timeout_failures(timed_out_result(), "lock", 1400)


def test_garbled_time_out_result_fails():
    for key in ("stages", "flags"):
        result = timed_out_result()
        del result[key]
        assert "garbled" in logic_bench.timeout_failures(result, "coarse", 1400)[0], key
    for stages in ([], None, [[0]], "failed"):
        assert logic_bench.timeout_failures({**timed_out_result(), "stages": stages}, "coarse", 1400), stages


def test_each_short_time_out_lies_inside_its_stage():
    assert set(logic_bench.SHORT_TIMEOUTS) == set(training.FLAGS)
    shortest = {"trim": 1590, "coarse": 2784, "lock": 105, "centring": 2135}
    for flag, timeout in logic_bench.SHORT_TIMEOUTS.items():
        assert 0 < timeout < shortest[flag], flag
    assert logic_bench.FREEZE["hold"] > 5000 - 2784


def test_small_eye_cases_expect_no_centring_flag():
    summary = training.scaled(logic_bench.case_summary("typical"), logic_bench.SMALL_EYE_SCALE)
    for seed in (24, 25):
        offsets = logic_bench.seeded_offsets(seed)
        assert logic_bench.centring_flag(summary, offsets) is False, seed
        result = {**good_result(), "form": 0, "offsets": offsets,
                  "thresholds": [(lower + upper) / 2 for lower, upper in training.reachable_eyes(summary, offsets)]}
        assert logic_bench.training_failures(result, summary, 0) == []
        reasons = logic_bench.training_failures({**result, "flags": ["centring"]}, summary, 0)
        assert any("centring flag raised" in reason for reason in reasons), seed


def test_freeze_ctle_and_reset_checks():
    held = {"moves": 0, "stage": 2, "stage_after": 2}
    assert logic_bench.freeze_failures({"freeze": held}) == []
    assert logic_bench.freeze_failures({"freeze": {**held, "moves": 1}})
    assert logic_bench.freeze_failures({"freeze": None})

    rows = [{"written": None, "control": 4, "port": 2}] + [
        {"written": code, "control": code << 1, "port": code} for code in range(8)]
    assert logic_bench.ctle_failures({"rows": rows}) == []
    rows[3], rows[4] = {**rows[3], "port": 3}, {**rows[4], "port": 2}
    assert len(logic_bench.ctle_failures({"rows": rows})) == 2
    assert logic_bench.ctle_failures({"rows": rows[:8]})

    clean = {"word_clocks": 2000, "edges_checked": 8020, "held_checks": 17, "unknown_count": 0, "unknown": [],
             "wrong_count": 0, "wrong": [], "registers": register_rows()}
    assert logic_bench.reset_failures(clean, 2000) == []
    assert logic_bench.reset_failures({**clean, "edges_checked": 100}, 2000)
    assert logic_bench.reset_failures({**clean, "held_checks": 0}, 2000)
    unknown = {**clean, "unknown_count": 1, "unknown": [{"port": "locked", "value": "z", "word_clock": 1}]}
    assert "locked" in logic_bench.reset_failures(unknown, 2000)[0]
    held = {**clean, "unknown_count": 1, "unknown": [{"port": "trim", "value": "x", "word_clock": 0, "ns": 0.0}]}
    assert "0.0 ns into reset" in logic_bench.reset_failures(held, 2000)[0]
    wrong = {**clean, "wrong_count": 1, "wrong": [{"port": "ctle_code", "value": 0, "expected": 2, "ns": 1.0}]}
    assert "ctle_code" in logic_bench.reset_failures(wrong, 2000)[0]


def register_rows():
    values = {0: 4, 1: 0x100, 3: 0xFFC1, 9: 21}
    return [{"address": address, "read_address": address, "value": values.get(address, 0),
             "codes": [0, -63, 0, 0, 0, 0], "word_clock": 6 + 2 * address} for address in range(16)]


def test_every_register_must_read_its_known_value():
    assert logic_bench.register_failures(register_rows()) == []
    assert logic_bench.register_failures(register_rows()[:15])
    assert logic_bench.register_failures(None)
    faults = {0: 0, 1: 0x120, 2: 0x0001, 3: 0x0041, 8: 1, 9: 0, 12: 0x8000}
    for address, value in faults.items():
        rows = register_rows()
        rows[address]["value"] = value
        reasons = logic_bench.register_failures(rows)
        assert len(reasons) == 1 and f"register {address} " in reasons[0], address
    rows = register_rows()
    rows[5]["value"] = None
    assert "unknown" in logic_bench.register_failures(rows)[0]
    rows = register_rows()
    rows[9]["read_address"] = 1
    assert logic_bench.register_failures(rows)


def good_retrain():
    result = {**good_result(), "form": 0, "reached": True, "control": 10, "control_after": 10,
              "retrain_word_clock": 4774, "done_word_clock": 11794, "train_word_clocks": 7019,
              "before": {"word_clock": 4766, "errors": 515, "control": 10, "locked": 1, "ctle_code": 5},
              "frozen": {"stages": [0], "codes": [[0] * 6], "locked": [0], "done": [0], "ctle_code": [5],
                         "control": 11, "errors": 0, "train_clocks": 72, "word_clock": 4848},
              "stages_after": [[4851, 0], [4852, 1], [6607, 2], [9391, 3], [9415, 4], [11794, 5]],
              "ctle_codes_after": [5]}
    return result


def test_retrain_keeps_control_and_trains_from_the_start():
    assert logic_bench.retrain_failures(good_retrain(), summary(), 0) == []
    assert logic_bench.retrain_failures({**good_retrain(), "reached": False, "stage": 3}, summary(), 0)
    faults = [{"control_after": 4}, {"ctle_codes_after": [2, 5]}, {"train_word_clocks": 11794},
              {"stages_after": [[4851, 0], [4852, 4], [11794, 5]]}, {"done": 0}]
    for fault in faults:
        assert logic_bench.retrain_failures({**good_retrain(), **fault}, summary(), 0), fault
    frozen_faults = [{"control": 4}, {"control": 10}, {"ctle_code": [2]}, {"stages": [0, 4]}, {"locked": [0, 1]},
                     {"errors": 515}, {"train_clocks": 4848}, {"codes": [[0] * 6, [0, -63, 0, 0, 0, 0]]}]
    for fault in frozen_faults:
        result = good_retrain()
        result["frozen"] = {**result["frozen"], **fault}
        assert logic_bench.retrain_failures(result, summary(), 0), fault
    result = good_retrain()
    result["before"] = {**result["before"], "errors": 0}
    assert logic_bench.retrain_failures(result, summary(), 0)
    assert "garbled" in logic_bench.retrain_failures({"reached": True}, summary(), 0)[0]


# SIMULATION

def reset_parameters(word_clocks):
    parameters = training.link_parameters(summary(), None, 0, 1)
    parameters["word_clocks"] = word_clocks
    return parameters


def test_reset_case_fails_on_an_undriven_output():
    rtl = [ROOT / "tests" / "cases" / "logic_unknown_output.sv"]
    result = training.simulate("reset_outputs", reset_parameters(50), WORK / "unknown_output", "reset", rtl)
    reasons = logic_bench.reset_failures(result, 50)
    assert reasons and "locked" in reasons[0]
    assert result["unknown_count"] == result["edges_checked"]


def test_undriven_output_in_training_raises():
    rtl = [ROOT / "tests" / "cases" / "logic_unknown_output.sv"]
    with pytest.raises(training.SimulationError, match="locked is [zZ]"):
        training.train(summary(), WORK / "unknown_output", max_word_clocks=40, name="train", rtl=rtl)


def test_missing_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(training.SimulationError, match="iverilog"):
        training.build(tmp_path / "sim")


def test_unfinished_training_reports_its_simulated_length(monkeypatch):
    seen = {}

    def simulate(test, parameters, *arguments):
        seen.update(parameters)
        length = parameters["max_word_clocks"] if parameters["run_out"] else 928
        return {"done": 0, "train_word_clocks": 900, "bench_word_clocks": length}

    monkeypatch.setattr(training, "simulate", simulate)
    assert training.train(summary(), WORK, max_word_clocks=24000)["train_word_clocks"] == 928
    assert training.train(summary(), WORK, max_word_clocks=24000, run_out=True)["train_word_clocks"] == 24000
    assert seen["run_out"] is True


def test_reset_case_on_the_rtl():
    assert logic_bench.reset(WORK / "rtl") == []


def test_a_folder_holds_one_build(monkeypatch, tmp_path):
    monkeypatch.setitem(training._runners, (tmp_path / "sim").resolve(), (object(), {"TRIM_TIMEOUT": 800}))
    assert training.build(tmp_path / "sim", rtl_parameters={"TRIM_TIMEOUT": 800})
    with pytest.raises(training.SimulationError, match="holds a build"):
        training.build(tmp_path / "sim")


def test_trim_timeout_case_on_the_rtl():
    assert logic_bench.trim_timeout(WORK / "rtl") == []
