import json
import math

import numpy as np
import pytest

from model import sources, training

STEP = 4.2e-3


def summary(cursors=(0.3,), pre=0, compression=(1.0, 1.0), step=STEP, offset=0.0):
    return {"cursors": list(cursors), "pre": pre, "compression": list(compression), "h0": 0.3, "step": step,
            "offset": offset}


def ideal_codes():
    return [-48, 0, 48, -48, 0, 48]


# LEVELS AND EYES

def test_one_cursor_levels_are_h_and_a_third():
    clean, symbols = training.clean_period(summary())
    for level, value in ((-3, -0.3), (-1, -0.1), (1, 0.1), (3, 0.3)):
        assert clean[symbols == level] == pytest.approx(np.full(np.count_nonzero(symbols == level), value))
    clean, symbols = training.clean_period(summary(compression=(0.9, 1.0)))
    assert clean[symbols == 3] == pytest.approx(np.full(np.count_nonzero(symbols == 3), 0.27))


def test_eyes_of_a_two_cursor_pulse():
    eyes = training.slicer_eyes(summary(cursors=(0.3, 0.05)))
    expected = [(-0.25, -0.15), (-0.05, 0.05), (0.15, 0.25)]
    assert np.ravel(eyes) == pytest.approx(np.ravel(expected * 2))
    assert training.slicer_eyes(training.scaled(summary(cursors=(0.3, 0.05)), 1.3))[2] == pytest.approx((0.195, 0.325))


def test_eye_margin():
    assert training.eye_margin((0.0, 0.1), 0.05) == pytest.approx(0.5)
    assert training.eye_margin((0.0, 0.1), 0.02) == pytest.approx(0.2)
    assert training.eye_margin((0.0, 0.1), 0.08) == pytest.approx(0.2)
    assert training.eye_margin((0.0, 0.1), 0.11) == pytest.approx(-0.1)
    assert training.eye_margin((0.1, 0.0), 0.05) == -math.inf
    with pytest.raises(ValueError):
        training.eye_margin((0.0, math.nan), 0.05)


def test_eyes_cut_to_the_dac_reach():
    large = summary(cursors=(0.32, 0.02))
    edges = training.edge_codes(large, [0.0] * 6)
    assert edges[2] == pytest.approx(((0.32 / 3 + 0.02) / STEP, (0.32 - 0.02) / STEP))
    eyes = training.reachable_eyes(large, [0.01] * 6)
    assert eyes[2] == pytest.approx((0.32 / 3 + 0.02, 0.01 + 63 * STEP))
    assert eyes[0] == pytest.approx((0.01 - 63 * STEP, -0.32 / 3 - 0.02))
    assert eyes[1] == pytest.approx((-0.32 / 3 + 0.02, 0.32 / 3 - 0.02))
    assert np.ravel(training.reachable_eyes(summary(cursors=(0.32, 0.02), step=-STEP), [0.01] * 6)) == pytest.approx(
        np.ravel(eyes))
    assert training.edge_codes(summary(cursors=(0.32, 0.02), step=-STEP), [0.0] * 6)[2] == pytest.approx(
        (-(0.32 - 0.02) / STEP, -(0.32 / 3 + 0.02) / STEP))


# DECISIONS

def test_gray_decode_of_the_four_levels():
    msb, lsb = training.decide([-0.3, -0.1, 0.1, 0.3], [-0.2, 0.0, 0.2])
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 1, 0]


def trim_words(step, codes, offsets=None, count=40, noise=training.NOISE_RMS):
    link = training.Link(summary(step=step), offsets, noise=noise)
    return [link.word(codes, True) for _ in range(count)]


def msb_ones(words, form=0):
    bits = training.unpack(words, form)
    return bits[0::2]


def test_negative_step_inverts_the_decisions():
    assert msb_ones(trim_words(STEP, [0, 20, 0, 0, 20, 0])[3:]).sum() == 0
    assert msb_ones(trim_words(-STEP, [0, 20, 0, 0, 20, 0])[3:]).all()


def test_offsets_reach_their_own_slicer():
    offsets = [0.0, 0.1, 0.0, 0.0, -0.1, 0.0]
    bits = msb_ones(trim_words(STEP, [0] * 6, offsets)[3:])
    times = np.arange(12, 12 + bits.size)
    assert bits[times % 2 == 1].sum() == 0
    assert bits[times % 2 == 0].all()


def test_codes_take_effect_three_words_later():
    link = training.Link(summary(), noise=0.0)
    words = [link.word([-63] * 6, True) for _ in range(10)] + [link.word([63] * 6, True) for _ in range(10)]
    ones = [bin(word).count("1") for word in words]
    assert ones[3:13] == [64] * 10
    assert ones[13:] == [0] * 7


def test_noise_is_gaussian_with_its_rms():
    step = training.NOISE_RMS
    words = trim_words(step, [1] * 6, count=400)
    assert msb_ones(words[3:]).mean() == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)), abs=0.01)


def test_trim_offset_sits_at_every_slicer_input_in_trim_only():
    # 60 mV in trim: mid slicers at 42 mV read ones, at 84 mV zeros, so a factor of 2 either way fails
    def ones(code, offset, trim=True):
        link = training.Link(summary(), noise=0.0, trim_offset=offset)
        return msb_ones([link.word([0, code, 0, 0, code, 0], trim) for _ in range(8)][3:])

    assert ones(10, 0.06).all()
    assert ones(20, 0.06).sum() == 0
    assert ones(-10, -0.06).sum() == 0
    assert ones(-20, -0.06).all()
    link = training.Link(summary(), noise=0.0, trim_offset=0.2)
    words = [link.word(ideal_codes(), False) for _ in range(8)][3:]
    assert training.prbs_errors(training.unpack(words, 0)) == 0


def test_trim_offset_refuses_garbled_values():
    for garbled in (math.nan, math.inf, "0.1", None, True, [0.1]):
        with pytest.raises(training.SummaryError):
            training.Link(summary(), trim_offset=garbled)
    assert "trim_offset" not in training.link_parameters(summary())
    assert training.link_parameters(summary(), trim_offset=-0.03)["trim_offset"] == -0.03
    with pytest.raises(training.SummaryError):
        training.link_parameters(summary(), trim_offset=math.nan)


def test_seeded_noise_repeats():
    assert trim_words(STEP, [0] * 6, count=5) == trim_words(STEP, [0] * 6, count=5)


# WORD MAP

@pytest.mark.parametrize("form", training.FORMS)
def test_each_form_round_trips_and_no_other_gives_prbs7(form):
    link = training.Link(summary(), form=form, noise=0.0)
    words = [link.word(ideal_codes(), False) for _ in range(8)][3:]
    bits = training.unpack(words, form)
    assert bits.tolist() == link.bit_stream(3 * 64 + 12, bits.size // 2).tolist()
    assert training.prbs_errors(bits) == 0
    for other in training.FORMS:
        if other != form:
            assert training.prbs_errors(training.unpack(words, other)) > 100


def test_stream_zero_of_form_zero():
    symbol, lsb = training.word_map(0)
    assert symbol[:8].tolist() == [0, 8, 16, 24, 32, 40, 48, 56]
    assert symbol[8 * 2] == 1 and not lsb[8 * 2]
    assert symbol[8 * 15 + 7] == 63 and lsb[8 * 15 + 7]
    assert training.word_map(3)[0][8 * 12] == 6 + 12


def test_decoded_stream_is_the_prbs_sent():
    assert training.prbs_errors(sources.prbs7(300)) == 0
    assert training.prbs_errors([1 - bit if k == 100 else bit for k, bit in enumerate(sources.prbs7(300))]) == 3
    with pytest.raises(ValueError):
        training.unpack([1 << 128], 0)
    with pytest.raises(ValueError):
        training.unpack([0], 4)


# SUMMARY

@pytest.mark.parametrize("change", [
    {"cursors": []}, {"cursors": [0.3, math.nan]}, {"cursors": "0.3"}, {"pre": 1}, {"pre": -1}, {"pre": True},
    {"h0": math.nan}, {"step": 0.0}, {"step": None}, {"compression": [1.0]}, {"offset": math.inf},
    {"cursors": [-0.3]},
])
def test_garbled_summary_fails(change):
    with pytest.raises(training.SummaryError):
        training.check_summary({**summary(), **change})


def test_missing_summary_fails(tmp_path):
    incomplete = summary()
    del incomplete["cursors"]
    with pytest.raises(training.SummaryError, match="cursors"):
        training.check_summary(incomplete)
    with pytest.raises(training.SummaryError, match="does not exist"):
        training.load_summary(tmp_path / "model.json")
    (tmp_path / "model.json").write_text("{\"cursors\": [0.3,")
    with pytest.raises(training.SummaryError, match="not JSON"):
        training.load_summary(tmp_path / "model.json")
    (tmp_path / "model.json").write_text(json.dumps(summary(step=-STEP)))
    assert training.load_summary(tmp_path / "model.json")["step"] == -STEP


def test_link_refuses_bad_offsets_and_codes():
    with pytest.raises(training.SummaryError):
        training.Link(summary(), [0.0] * 5)
    with pytest.raises(ValueError):
        training.Link(summary()).word([64, 0, 0, 0, 0, 0], False)
    with pytest.raises(ValueError):
        training.Link(summary(), form=4)


# SLICER STEPS AND OUTER THRESHOLDS

def test_slicer_steps_default_to_the_summary_and_refuse_garbled_lists():
    assert training.slicer_steps(summary()).tolist() == [STEP] * 6
    steps = [STEP, 4.31e-3, 4.82e-3] * 2
    assert training.slicer_steps(summary(), steps).tolist() == steps
    for garbled in ([STEP] * 5, [STEP] * 5 + [0.0], [STEP] * 5 + [math.nan], ["a"] * 6, 4.3e-3):
        with pytest.raises(training.SummaryError):
            training.slicer_steps(summary(), garbled)


def test_each_slicer_decides_on_its_own_step():
    steps = [STEP, 2 * STEP, STEP, STEP, STEP, STEP]
    link = training.Link(summary(), steps=steps, noise=0.0)
    msb, lsb = link.decide(np.full(training.WORD_SYMBOLS, 0.06), [0, 10, 0, 0, 10, 0])
    odd = np.arange(training.WORD_SYMBOLS) % 2 == 1
    assert not msb[odd].any()          # i_mid at 84 mV
    assert msb[~odd].all()             # q_mid at 42 mV
    assert training.Link(summary()).steps.tolist() == [STEP] * 6


def test_edge_codes_in_each_slicers_own_step():
    large = summary(cursors=(0.32, 0.02))
    steps = [STEP, STEP, 2 * STEP, STEP, STEP, STEP]
    edges = training.edge_codes(large, [0.0] * 6, steps)
    assert edges[2] == pytest.approx(((0.32 / 3 + 0.02) / (2 * STEP), (0.32 - 0.02) / (2 * STEP)))
    assert edges[5] == pytest.approx(((0.32 / 3 + 0.02) / STEP, (0.32 - 0.02) / STEP))
    eyes = training.reachable_eyes(large, [0.01] * 6, steps)
    assert eyes[2] == pytest.approx((0.32 / 3 + 0.02, 0.32 - 0.02))
    assert eyes[5] == pytest.approx((0.32 / 3 + 0.02, 0.01 + 63 * STEP))


def test_eye_centres_of_a_two_cursor_pulse():
    assert training.eye_centres(summary(cursors=(0.3, 0.05))) == pytest.approx([-0.2, 0.0, 0.2] * 2)
    assert training.eye_centres(summary(compression=(0.9, 1.0))) == pytest.approx([-0.185, 0.0, 0.185] * 2)


def test_outer_rule_is_half_the_middle_eye_from_the_inner_edge():
    # Levels -0.27, -0.1, 0.1 and 0.27 V: the middle eye is 0.2 V high, the outer ones 0.17 V
    rule = training.outer_rule(summary(compression=(0.9, 1.0)))
    assert rule[1] is None and rule[4] is None
    assert [rule[k] for k in (0, 2, 3, 5)] == pytest.approx([-0.2, 0.2, -0.2, 0.2])
    rule = training.outer_rule(summary(cursors=(0.3, 0.05)))
    assert [rule[k] for k in (0, 2)] == pytest.approx([-0.2, 0.2])
    with pytest.raises(training.SummaryError):
        training.outer_rule({**summary(), "cursors": []})
    with pytest.raises(training.SummaryError):
        training.eye_centres({**summary(), "compression": [0.9]})


def test_link_parameters_carry_the_steps():
    assert "steps" not in training.link_parameters(summary())
    steps = [STEP, 4.31e-3, 4.82e-3] * 2
    assert training.link_parameters(summary(), steps=steps)["steps"] == steps
    with pytest.raises(training.SummaryError):
        training.link_parameters(summary(), steps=steps[:5])
