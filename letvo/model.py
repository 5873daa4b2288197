import math

import numpy as np
from scipy import optimize, special

TRIM_BITS = 5
FULL_SCALE = 2**TRIM_BITS - 1
VOTES = 15
# rising edges of the reset synchroniser ahead of the first vote
SYNC_CYCLES = 2


class ModelError(Exception):
    pass


# offset against trim code

def binary_weights(unit_mv, bits=TRIM_BITS):
    """Bit weights of a bank whose bit k is 2^k units of one size."""
    return unit_mv * 2.0 ** np.arange(bits)


def trim_mv(magnitude, weights):
    """Sum of the weights of the bits set in magnitude (an integer or an array of them)."""
    magnitude = np.asarray(magnitude)
    weights = np.asarray(weights, dtype=float)
    bits = (magnitude[..., None] >> np.arange(weights.size)) & 1
    return bits @ weights


def offset_mv(code, offset_before, weights_p, weights_n):
    """Offset at a signed trim code: p bits (code > 0) pull a positive offset down, n bits pull it up."""
    code = np.asarray(code)
    magnitude = np.abs(code)
    trim = np.where(code > 0, trim_mv(magnitude, weights_p), -trim_mv(magnitude, weights_n))
    return offset_before - trim


# decision time

def decision_time(split, t_int, tau, gain, v_swing):
    """Integration until the latch turns on, then regeneration from gain * split to v_swing."""
    split = np.abs(np.asarray(split, dtype=float))
    return t_int + tau * np.log(v_swing / (gain * split))


# fraction of a fitted parameter's range within which it counts as on a bound
BOUND_MARGIN = 1e-6


def fit_decision_time(split, time, t_int, v_swing):
    """tau, gain and the input offset from decision times at signed splits.

    The amplifier sees split - offset, so times at both signs of a split give the offset,
    and the slope against the log of the effective input gives tau.
    """
    split = np.asarray(split, dtype=float)
    time = np.asarray(time, dtype=float)
    if split.size < 3 or split.shape != time.shape:
        raise ModelError("the fit needs three or more decision times, one for each split")
    if not (np.any(split > 0) and np.any(split < 0)):
        raise ModelError("the fit needs splits of both signs")

    # The solver works in ps and mV, because least_squares moves a start within 1e-10 of a bound to just inside
    # it. In seconds that set every tau to 100 ps, where the fit stopped.
    def residual(parameters):
        tau_ps, log_gain, offset_mv = parameters
        effective = np.abs(split - offset_mv * 1e-3)
        return (t_int + tau_ps * 1e-12 * (np.log(v_swing / effective) - log_gain) - time) * 1e12

    smallest_mv = np.min(np.abs(split)) * 1e3
    slope_ps = -np.polyfit(np.log(np.abs(split)), time, 1)[0] * 1e12
    start = [min(max(slope_ps, 1.0), 100.0), 0.0, 0.0]
    bounds = ([0.1, -20.0, -0.9 * smallest_mv], [1000.0, 20.0, 0.9 * smallest_mv])
    result = optimize.least_squares(residual, start, bounds=bounds)
    if not result.success:
        raise ModelError(f"decision time fit failed: {result.message}")
    # SciPy 1.17 can stop a parameter 1e-9 of its range short of a bound with active_mask still 0, so a parameter
    # within 1e-6 of its range of a bound counts as on it
    lower, upper = np.array(bounds[0]), np.array(bounds[1])
    margin = BOUND_MARGIN * (upper - lower)
    if np.any(result.active_mask != 0) or np.any((result.x < lower + margin) | (result.x > upper - margin)):
        raise ModelError("decision time fit ended on a bound of tau, gain or offset")
    tau_ps, log_gain, offset_mv = result.x
    tau, offset = tau_ps * 1e-12, offset_mv * 1e-3
    return tau, math.exp(log_gain), offset


# input-referred noise

def input_noise(white_density, flicker_corner, f_low, f_high):
    """Rms input noise of a white floor with a 1/f corner, integrated over the band.

    The floor and the corner come from .noise on the amplifier linearized in its integration phase, so the
    result is an estimate of what one decision sees.
    """
    if not 0 < f_low < f_high:
        raise ModelError(f"band {f_low} to {f_high} Hz is empty")
    return white_density * math.sqrt((f_high - f_low) + flicker_corner * math.log(f_high / f_low))


# calibration

def vote_probability(residual, sigma):
    """Chance that one decision is 1: the amplifier reads a negative offset."""
    residual = np.asarray(residual, dtype=float)
    if sigma <= 0:
        return (residual < 0).astype(float)
    return 0.5 * special.erfc(residual / (sigma * math.sqrt(2)))


def step_votes(chance, votes=VOTES, rng=None):
    """Decision and length of one step of the search for each trial.

    The votes come one a cycle, and the step ends on the vote that brings either count to a majority of votes, so
    the decision is that of all of them and a step takes from votes // 2 + 1 to votes cycles.
    """
    chance = np.asarray(chance, dtype=float)
    needed = votes // 2 + 1
    if rng is None:
        if np.any((chance > 0) & (chance < 1)):
            raise ModelError("a noisy search needs a seeded generator")
        draws = np.broadcast_to(chance[..., None] > 0.5, chance.shape + (votes,))
    else:
        draws = rng.random(chance.shape + (votes,)) < chance[..., None]
    ones = np.cumsum(draws, axis=-1)
    zeros = np.arange(1, votes + 1) - ones
    ended = (ones >= needed) | (zeros >= needed)
    return ones[..., -1] >= needed, np.argmax(ended, axis=-1) + 1


def search_cycles(offset_before, weights_p, weights_n, sigma=0.0, votes=VOTES, rng=None):
    """Final signed trim codes of the six-step search and the cycles from release to the final code.

    The first step sets the sign against the majority at code zero (a majority of ones trims the n side), and each
    later step sets one magnitude bit from the largest and clears it where the majority has turned.
    """
    offset_before = np.atleast_1d(np.asarray(offset_before, dtype=float))
    if sigma > 0 and rng is None:
        raise ModelError("a noisy search needs a seeded generator")
    cycles = np.full(offset_before.shape, SYNC_CYCLES)

    def majority(code):
        nonlocal cycles
        chance = vote_probability(offset_mv(code, offset_before, weights_p, weights_n), sigma)
        decision, length = step_votes(chance, votes, rng if sigma > 0 else None)
        cycles = cycles + length
        return decision

    zero = np.zeros(offset_before.shape, dtype=int)
    sign_n = majority(zero)
    magnitude = zero.copy()
    for bit in reversed(range(TRIM_BITS)):
        magnitude = magnitude | (1 << bit)
        code = np.where(sign_n, -magnitude, magnitude)
        turned = majority(code) != sign_n
        magnitude = np.where(turned, magnitude & ~(1 << bit), magnitude)
    return np.where(sign_n, -magnitude, magnitude), cycles


def search(offset_before, weights_p, weights_n, sigma=0.0, votes=VOTES, rng=None):
    """Final signed trim codes of the six-step search, for an array of offsets before trim."""
    return search_cycles(offset_before, weights_p, weights_n, sigma=sigma, votes=votes, rng=rng)[0]


def calibration_yield(offset_before, weights_p, weights_n, sigma, limit_mv, votes=VOTES, rng=None):
    """Share of calibrations whose offset plus three sigma of noise stays under limit_mv."""
    code, cycles = search_cycles(offset_before, weights_p, weights_n, sigma=sigma, votes=votes, rng=rng)
    residual = offset_mv(code, offset_before, weights_p, weights_n)
    return float(np.mean(np.abs(residual) + 3 * sigma < limit_mv)), code, residual, cycles
