import numpy as np
import pytest

from heltock import cl_dsp
from heltock.dsp import taps_of

FIRST_VALID = 200                  # step index of the first valid word after reset


def feed(gaps, rate=9.68, start=0.3):
    """Outputs of every step for rings whose common phase turns at rate
    states a clock with the given gap (ring_p ahead) at each sample."""
    logic = cl_dsp.Logic()
    outputs = []
    for k, gap in enumerate(gaps):
        phase_n = int(np.floor(start + rate * k)) % 22
        outputs.append(logic.step(taps_of(phase_n + gap), taps_of(phase_n)))
    return outputs


def words(outputs):
    return [(k, code, overload) for k, (code, valid, overload, _) in enumerate(outputs) if valid]


# COUNT
def test_xor_count_is_the_triangle():
    for sp in range(22):
        for sn in range(22):
            gap = (sp - sn) % 22
            assert cl_dsp.popcount(taps_of(sp) ^ taps_of(sn)) == min(gap, 22 - gap)
            assert cl_dsp.separation(cl_dsp.decode(taps_of(sp)), cl_dsp.decode(taps_of(sn))) == gap


# WORD
def test_word_scale_and_saturation():
    assert cl_dsp.OFFSET == 687500
    assert cl_dsp.word_of(cl_dsp.OFFSET) == 0
    assert cl_dsp.word_of(cl_dsp.OFFSET + 125000) == 532        # 532.2
    assert cl_dsp.word_of(cl_dsp.OFFSET - 125000) == -532
    assert cl_dsp.word_of(9 * 125000) == 1863                   # 1862.54 rounds up
    assert cl_dsp.word_of(0) == -2048
    assert cl_dsp.word_of(11 * 125000) == 2047
    assert cl_dsp.WORD_PER_COUNT * 3.57 == pytest.approx(1900, abs=2)


@pytest.mark.parametrize("gap, word", [(9, 1863), (2, -1863), (5, -266), (6, 266)])
def test_steady_gap(gap, word):
    found = words(feed([gap] * 600))
    assert found[0][0] == FIRST_VALID
    assert [k for k, _, _ in found] == list(range(FIRST_VALID, 600, 50))
    assert all(code == word and not overload for _, code, overload in found)


def test_no_valid_word_before_the_fourth():
    outputs = feed([9] * FIRST_VALID)
    assert not any(valid for _, valid, _, _ in outputs)


# OVER RANGE
def over_range_case(entry, wrong_at=330, wrong_for=6, odd=None):
    """Gap 9 (or 2), a run of wrong gaps from the top (12 upward) or the
    bottom (21 downward), then back; odd puts one gap of 11 at that step."""
    if entry == "top":
        steady, bad = 9, [12, 14, 16, 18, 20, 13][:wrong_for]
    else:
        steady, bad = 2, [21, 19, 17, 15, 12, 20][:wrong_for]
    gaps = [steady] * 800
    gaps[wrong_at:wrong_at + len(bad)] = bad
    if odd is not None:
        gaps[odd] = 11
    return gaps


@pytest.mark.parametrize("entry, code", [("top", 2047), ("bottom", -2048)])
def test_flag_saturates_toward_the_side_of_entry(entry, code):
    found = dict((k, (c, o)) for k, c, o in words(feed(over_range_case(entry))))
    # sample k reaches the flag logic at step k + 2, so samples 330 to 335
    # fall in the window that dumps at step 349, whose word comes out at 350;
    # the tidy windows that dump at 399, 449 and 499 clear the flag
    steady = 1863 if entry == "top" else -1863
    assert found[300] == (steady, False)
    for k in (350, 400, 450):
        assert found[k] == (code, True)
    assert found[500] == (steady, False)


def test_a_gap_at_the_edge_restarts_the_clean_count():
    found = dict((k, o) for k, _, o in words(feed(over_range_case("top", odd=440))))
    assert [found[k] for k in (350, 400, 450, 500, 550, 600)] == [True] * 5 + [False]


def test_settle_follows_each_entry():
    gaps = [9] * 500
    gaps[300:302] = [12, 13]
    gaps[320] = 12
    settle = [s for _, _, _, s in feed(gaps)]
    # sample k reaches the gap register at step k + 1, so settle rises at k + 2
    high = np.flatnonzero(settle)
    assert list(high) == list(range(302, 310)) + list(range(322, 330))


def test_reset_state_is_quiet():
    logic = cl_dsp.Logic()
    assert (logic.code, logic.valid, logic.overload, logic.settle) == (0, False, False, False)


def test_convert_keeps_only_valid_words():
    phase = [int(np.floor(0.3 + 9.68 * k)) % 22 for k in range(700)]
    found, flags = cl_dsp.convert([taps_of(p + 7) for p in phase], [taps_of(p) for p in phase])
    assert len(found) == len(range(FIRST_VALID, 700, 50)) and not flags.any()
    assert (found == cl_dsp.word_of(7 * 125000)).all()
