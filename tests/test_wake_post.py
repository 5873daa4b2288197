import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from letvo import measure, wake_post

ROOT = Path(__file__).parent.parent
DECK = (Path(__file__).parent / "cases" / "wake_tiny.sp").read_text()
SUPPLY = 1.2

# exact answers of the test waveforms
FIGURES = {"wake_time_ns": 19.45, "release_margin_ns": 13.55, "release_edges": 3, "inrush_ma": 2.0,
           "vdd_cal_dip_pct": 0.05 / 1.2 * 100,
           "compared_cycles": 20, "first_step_ones": 8, "first_step_code": -16, "output_mismatches": 0}
DIPS = "99n 1.2 100n 1.17 101n 1.2 149n 1.2 150n 1.15 151n 1.2"


def simulate(folder, replacements=()):
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK
    for old, new in replacements:
        assert old in deck
        deck = deck.replace(old, new)
    (folder / "wake_tiny.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "wake_tiny.sp"], cwd=folder, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "wake.raw"


def post(folder, raw=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(SUPPLY))
    command = [sys.executable, "-m", "letvo.wake_post"]
    if raw is not None:
        command += ["--raw", str(raw)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, check=False)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        result[name] = float(value)
    return result


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake")
    simulate(folder)
    return folder


# known waveform

def test_every_figure_exactly(good_run):
    result = wake_post.measure_wake(good_run / "wake.raw", SUPPLY, good_run)
    assert result == {name: pytest.approx(value, abs=1e-6) for name, value in FIGURES.items()}


def test_command_prints_every_figure(good_run):
    run = post(good_run)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {name: pytest.approx(value, abs=1e-4) for name, value in FIGURES.items()}


# edges

def test_swapped_reset_edges_fail(tmp_path):
    simulate(tmp_path, [("pwl(0 1.2 2n 1.2 2.1n 0 4n 0 4.1n 1.2)", "pwl(0 0 2n 0 2.1n 1.2 4n 1.2 4.1n 0)")])
    run = post(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "rise" in run.stderr


def test_release_a_cycle_later_moves_the_margin(tmp_path):
    raw = simulate(tmp_path, [("26n 0 26.1n 1.2", "36n 0 36.1n 1.2")])
    result = wake_post.measure_wake(raw, SUPPLY, tmp_path)
    assert result["release_edges"] == 4
    assert result["release_margin_ns"] == pytest.approx(23.55, abs=1e-6)
    # the RTL sees the later release too, so the step ends an edge later than the test outputs
    assert result["output_mismatches"] == 1


def test_code_bit_a_cycle_early_is_a_mismatch(tmp_path):
    raw = simulate(tmp_path, [("195.5n 0 195.6n 1.2", "185.5n 0 185.6n 1.2")])
    assert wake_post.measure_wake(raw, SUPPLY, tmp_path)["output_mismatches"] == 1


def test_unknown_output_is_a_mismatch(tmp_path):
    raw = simulate(tmp_path, [("pwl(0 0 10n 0 10.1n 1.2)", "pwl(0 0 10n 0 10.1n 1.2 60n 1.2 60.1n 0.6 70n 0.6 70.1n 1.2)")])
    assert wake_post.measure_wake(raw, SUPPLY, tmp_path)["output_mismatches"] == 1


def test_seven_ones_turn_the_sign_in_the_rtl(tmp_path):
    # the vote at 75 ns becomes a 0, so the 8th zero comes with the 14th vote: the RTL ends the step there and trims
    # the p side, an edge before the test outputs move to the n side
    raw = simulate(tmp_path, [("61n 1.2 61.1n 0 71n 0 71.1n 1.2 91n 1.2", "61n 1.2 61.1n 0 81n 0 81.1n 1.2 91n 1.2")])
    result = wake_post.measure_wake(raw, SUPPLY, tmp_path)
    assert result["first_step_ones"] == 6
    assert result["output_mismatches"] == 3


# inrush

def test_inrush_is_taken_while_vdd_cal_charges(tmp_path):
    raw = simulate(tmp_path, [("29.9n 200u 30n 3m 30.1n 200u", "19.9n 200u 20n 3m 20.1n 200u")])
    assert wake_post.measure_wake(raw, SUPPLY, tmp_path)["inrush_ma"] == pytest.approx(3.0)


# worst dip

@pytest.mark.parametrize("dips", [DIPS, "99n 1.2 100n 1.15 101n 1.2 149n 1.2 150n 1.17 151n 1.2"])
def test_deeper_dip_wins_in_either_order(tmp_path, dips):
    raw = simulate(tmp_path, [(DIPS, dips)])
    assert wake_post.measure_wake(raw, SUPPLY, tmp_path)["vdd_cal_dip_pct"] == pytest.approx(0.05 / 1.2 * 100)


@pytest.mark.parametrize("order", [1, -1])
def test_dip_window_starts_at_the_release(order):
    time = np.linspace(0.0, 100e-9, 1001)
    vdd_cal = np.full_like(time, SUPPLY)
    early, late = (20e-9, 60e-9)[::order]
    vdd_cal[np.argmin(abs(time - early))] = 1.0
    vdd_cal[np.argmin(abs(time - late))] = 1.1
    start = 40e-9
    expected = (SUPPLY - (1.1 if order == 1 else 1.0)) / SUPPLY * 100
    assert wake_post.dip_pct(time, vdd_cal, SUPPLY, start) == pytest.approx(expected)


# wake point

def test_wake_point_waits_for_the_last_excursion():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0]) * 1e-9
    vdd_cal = np.array([0.0, 1.2, 1.2, 1.0, 1.2, 1.2, 1.0])
    # the dip at 30 ns begins before the first edge at 35 ns; the one at 60 ns is the dip figure's
    assert wake_post.wake_point(time, vdd_cal, SUPPLY, 0.0, 35e-9) * 1e9 == pytest.approx(37.0)


def test_supply_short_of_the_band_at_the_end_fails():
    time = np.array([0.0, 10.0, 20.0]) * 1e-9
    with pytest.raises(measure.MeasureError, match="does not settle"):
        wake_post.wake_point(time, np.array([0.0, 0.6, 1.1]), SUPPLY, 0.0, 15e-9)


def test_supply_already_up_fails():
    time = np.array([0.0, 10.0, 20.0]) * 1e-9
    with pytest.raises(measure.MeasureError, match="already on"):
        wake_post.wake_point(time, np.full(3, SUPPLY), SUPPLY, 0.0, 15e-9)


# broken input

@pytest.mark.parametrize("keep", [0.5, 0.99])
def test_truncated_raw_fails(good_run, tmp_path, keep):
    data = (good_run / "wake.raw").read_bytes()
    raw = tmp_path / "wake.raw"
    raw.write_bytes(data[:int(len(data) * keep)])
    run = post(tmp_path, raw)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("vector, name", [("v(code_n0)", "code_n0"), ("i(vhold)", "vhold")])
def test_missing_vector_fails(tmp_path, vector, name):
    raw = simulate(tmp_path, [(f" {vector}", "")])
    run = post(tmp_path, raw)
    assert run.returncode != 0
    assert run.stdout == ""
    assert name in run.stderr
