import math

import numpy as np
import pytest

from letvo import model
from letvo.model import ModelError

UNIT = model.binary_weights(1.0)
HALF_UNIT = model.binary_weights(0.5)


# offset against trim code

def test_binary_weights():
    assert model.binary_weights(1.5).tolist() == [1.5, 3.0, 6.0, 12.0, 24.0]


def test_trim_sums_the_set_bits_from_bit_zero():
    weights = [1.0, 10.0, 100.0, 1000.0, 10000.0]
    # 13 = bits 0, 2 and 3
    assert model.trim_mv(13, weights) == pytest.approx(1101.0)
    assert model.trim_mv(31, UNIT) == pytest.approx(31.0)
    assert model.trim_mv(np.array([0, 1, 16]), UNIT).tolist() == [0.0, 1.0, 16.0]


def test_p_side_pulls_a_positive_offset_down():
    # code +3 sets bits 0 and 1 of the p bank: 10 - (1 + 2)
    assert model.offset_mv(3, 10.0, UNIT, HALF_UNIT) == pytest.approx(7.0)


def test_n_side_pulls_an_offset_up():
    # code -3 sets bits 0 and 1 of the n bank, whose unit is 0.5 mV: 10 + (0.5 + 1)
    assert model.offset_mv(-3, 10.0, UNIT, HALF_UNIT) == pytest.approx(11.5)


def test_code_zero_leaves_the_offset():
    assert model.offset_mv(0, -4.2, UNIT, HALF_UNIT) == pytest.approx(-4.2)


# decision time

def test_decision_time_hand_worked():
    # 0.6 / (5 * 0.01) = 12, so 100 ps + 20 ps * ln 12 = 149.698 ps
    time = model.decision_time(0.01, 100e-12, 20e-12, 5.0, 0.6)
    assert time == pytest.approx(149.6981e-12, rel=1e-6)
    assert model.decision_time(-0.01, 100e-12, 20e-12, 5.0, 0.6) == pytest.approx(time)


def test_decision_time_halved_split_adds_tau_ln2():
    longer = model.decision_time(0.005, 100e-12, 20e-12, 5.0, 0.6)
    shorter = model.decision_time(0.01, 100e-12, 20e-12, 5.0, 0.6)
    assert longer - shorter == pytest.approx(20e-12 * math.log(2), rel=1e-9)


@pytest.mark.parametrize("tau, gain, offset", [(20e-12, 5.0, 2e-3), (5e-12, 1e-3, -3e-3), (10e-12, 0.03, -7e-3)])
def test_fit_returns_the_parameters_of_exact_times(tau, gain, offset):
    split = np.array([60, -60, 30, -30, 15, -15, 10, -10]) * 1e-3
    time = model.decision_time(split - offset, 80e-12, tau, gain, 0.6)
    fitted_tau, fitted_gain, fitted_offset = model.fit_decision_time(split, time, 80e-12, 0.6)
    assert fitted_tau == pytest.approx(tau, rel=1e-4)
    assert fitted_gain == pytest.approx(gain, rel=1e-3)
    assert fitted_offset == pytest.approx(offset, abs=1e-6)


def test_fit_needs_both_signs_and_three_points():
    with pytest.raises(ModelError):
        model.fit_decision_time([0.01, 0.02, 0.03], [3e-10, 2e-10, 1e-10], 8e-11, 0.6)
    with pytest.raises(ModelError):
        model.fit_decision_time([0.01, -0.01], [2e-10, 2e-10], 8e-11, 0.6)


def test_fit_on_a_bound_is_an_error():
    # times that grow with the split ask for a negative tau
    split = np.array([60, -60, 30, -30, 10, -10]) * 1e-3
    time = 100e-12 + np.abs(split) * 1e-9
    with pytest.raises(ModelError, match="bound"):
        model.fit_decision_time(split, time, 80e-12, 0.6)


# input-referred noise

def test_white_noise_only():
    # 10 nV/rtHz over 1e8 Hz is 10 nV * 1e4 = 0.1 mV
    assert model.input_noise(10e-9, 0.0, 1.0, 1e8 + 1.0) == pytest.approx(1e-4, rel=1e-9)


def test_noise_with_a_flicker_corner():
    # (1e8 - 1e4) Hz of white, and 1e6 Hz * ln(1e4) = 9.2103e6 Hz more from the 1/f part
    expected = 10e-9 * math.sqrt(99_990_000 + 1e6 * 4 * math.log(10))
    assert model.input_noise(10e-9, 1e6, 1e4, 1e8) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(104.499e-6, rel=1e-5)


def test_noise_band_must_not_be_empty():
    with pytest.raises(ModelError):
        model.input_noise(10e-9, 0.0, 1e6, 1e6)
    with pytest.raises(ModelError):
        model.input_noise(10e-9, 0.0, 0.0, 1e6)


def test_vote_probability():
    assert model.vote_probability(0.0, 1.0) == pytest.approx(0.5)
    # a negative offset reads as a one
    assert model.vote_probability(-1.0, 1.0) == pytest.approx(0.841345, rel=1e-6)
    assert model.vote_probability(1.0, 1.0) == pytest.approx(0.158655, rel=1e-5)
    assert model.vote_probability(2.0, 2.0) == pytest.approx(0.158655, rel=1e-5)
    assert model.vote_probability(np.array([-0.1, 0.1]), 0.0).tolist() == [1.0, 0.0]


def test_noise_free_search():
    # 13.4 mV: 16 overshoots, 8 and 4 stay, 2 overshoots (-0.6 mV), 1 stays, so +13 leaves 0.4 mV
    codes = model.search([13.4, -13.4, 40.0, -40.0, 0.4], UNIT, UNIT)
    assert codes.tolist() == [13, -13, 31, -31, 0]


def test_noise_free_search_uses_each_side_own_weights():
    # on an n bank of 0.5 mV units, -6.2 mV needs 12 units
    assert model.search([-6.2], UNIT, HALF_UNIT).tolist() == [-12]


def test_noisy_search_is_reproducible_with_a_seed():
    offsets = np.linspace(-20.0, 20.0, 41)
    first = model.search(offsets, UNIT, UNIT, sigma=0.5, rng=np.random.default_rng(11))
    again = model.search(offsets, UNIT, UNIT, sigma=0.5, rng=np.random.default_rng(11))
    assert first.tolist() == again.tolist()
    clean = model.search(offsets, UNIT, UNIT)
    assert np.max(np.abs(first - clean)) <= 2


def test_noisy_search_needs_a_generator():
    with pytest.raises(ModelError):
        model.search([1.0], UNIT, UNIT, sigma=0.5)


def test_calibration_yield_easy_cases():
    offsets = np.linspace(-25.0, 25.0, 101)
    share, codes, residual, cycles = model.calibration_yield(offsets, UNIT, UNIT, 0.01, 4.0,
                                                             rng=np.random.default_rng(3))
    assert share == 1.0
    assert np.max(np.abs(residual)) < 1.1
    assert codes.shape == offsets.shape
    assert cycles.shape == offsets.shape
    share, _, _, _ = model.calibration_yield(np.full(10, 100.0), UNIT, UNIT, 0.01, 4.0,
                                             rng=np.random.default_rng(3))
    assert share == 0.0


class ScriptedDraws:
    """Uniform draws given in advance, one row of votes a trial."""

    def __init__(self, rows):
        self.rows = np.asarray(rows, dtype=float)

    def random(self, shape):
        assert shape == self.rows.shape
        return self.rows


def test_step_ends_on_the_eighth_agreeing_vote():
    # a draw below the chance is a one
    ones_first = [0.1] * 8 + [0.9] * 7
    zeros_first = [0.9] * 8 + [0.1] * 7
    decision, length = model.step_votes([0.5, 0.5], rng=ScriptedDraws([ones_first, zeros_first]))
    assert decision.tolist() == [True, False]
    assert length.tolist() == [8, 8]


def test_split_step_ends_on_its_fifteenth_vote_either_way():
    split = [0.1, 0.9] * 7
    decision, length = model.step_votes([0.5, 0.5], rng=ScriptedDraws([split + [0.1], split + [0.9]]))
    assert decision.tolist() == [True, False]
    assert length.tolist() == [15, 15]


def test_early_majority_is_the_majority_of_all_votes():
    rng = np.random.default_rng(5)
    chance = rng.random(2000)
    draws = np.random.default_rng(6).random((2000, model.VOTES))
    decision, length = model.step_votes(chance, rng=ScriptedDraws(draws))
    votes = draws < chance[:, None]
    assert decision.tolist() == (votes.sum(axis=1) >= 8).tolist()
    counted = np.array([max(row[:end].sum(), end - row[:end].sum()) for row, end in zip(votes, length)])
    assert np.all(counted == 8)
    assert length.min() == 8 and length.max() == 15


def test_noise_free_search_takes_eight_votes_a_step():
    codes, cycles = model.search_cycles([13.4, -40.0, 0.4], UNIT, UNIT)
    assert codes.tolist() == [13, -31, 0]
    assert cycles.tolist() == [50, 50, 50]


def test_noise_free_step_needs_no_generator_but_a_noisy_one_does():
    assert model.step_votes([1.0, 0.0])[1].tolist() == [8, 8]
    with pytest.raises(ModelError):
        model.step_votes([0.3])
