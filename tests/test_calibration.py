import re
from pathlib import Path
import numpy as np
import pytest

from letvo import calibration
from letvo.calibration import BenchError, Trial

SUPPLY = 1.2
ROOT = Path(__file__).resolve().parents[1]


# bisection result from a logged sequence

def search_log(trip_mv, side, start_mv=64.0, hysteresis_mv=0.0):
    """Trials of an ideal bisection on an amplifier whose trip point is trip_mv."""
    low, high = -start_mv, start_mv
    trials = []
    while high - low > calibration.RESOLUTION_MV:
        middle = (low + high) / 2
        decision = int(middle > trip_mv + (hysteresis_mv / 2 if side == 0 else -hysteresis_mv / 2))
        trials.append(Trial(middle, decision, side))
        if decision:
            high = middle
        else:
            low = middle
    return trials


def test_bracket_finds_known_trip():
    search = calibration.bracket(search_log(7.3, 0), 0)
    assert search.low_mv < 7.3 < search.high_mv
    assert search.high_mv - search.low_mv == pytest.approx(0.0625)
    assert search.trip_mv == pytest.approx(7.3, abs=0.04)


def test_bracket_negative_trip():
    search = calibration.bracket(search_log(-21.7, 1), 1)
    assert search.trip_mv == pytest.approx(-21.7, abs=0.04)


def test_bracket_order_of_trials_does_not_matter():
    trials = search_log(-3.2, 0)
    forward = calibration.bracket(trials, 0)
    backward = calibration.bracket(list(reversed(trials)), 0)
    assert forward == backward


def test_bracket_from_logged_sequence():
    # a logged search after a 1, in mV: 0 -> 1, 32 -> 1, 16 -> 1, 8 -> 0, ...
    log = [(0.0, 0), (32.0, 1), (16.0, 1), (8.0, 1), (4.0, 0), (6.0, 0), (7.0, 0), (7.5, 1),
           (7.25, 1), (7.125, 1), (7.0625, 0)]
    trials = [Trial(split, decision, 1) for split, decision in log]
    search = calibration.bracket(trials, 1)
    assert (search.low_mv, search.high_mv) == (7.0625, 7.125)
    assert search.trip_mv == pytest.approx(7.09375)


def test_bracket_rejects_swapped_decisions():
    trials = [Trial(t.split_mv, 1 - t.decision, t.previous) for t in search_log(7.3, 0)]
    with pytest.raises(BenchError, match="monotonic|outside"):
        calibration.bracket(trials, 0)


def test_bracket_rejects_wrong_previous_decision():
    trials = search_log(7.3, 0)
    trials[3] = Trial(trials[3].split_mv, trials[3].decision, 1)
    with pytest.raises(BenchError, match="follows a 1"):
        calibration.bracket(trials, 0)


def test_bracket_rejects_offset_outside_range():
    trials = search_log(70.0, 0)
    with pytest.raises(BenchError, match="outside the search range"):
        calibration.bracket(trials, 0)


def test_bracket_rejects_coarse_search():
    trials = search_log(7.3, 0)[:-2]
    with pytest.raises(BenchError, match="wider than"):
        calibration.bracket(trials, 0)


def test_bracket_rejects_empty_search():
    with pytest.raises(BenchError, match="no trials"):
        calibration.bracket([], 1)


# arithmetic

def test_offset_and_hysteresis():
    trips = {0: calibration.bracket(search_log(5.0, 0, hysteresis_mv=0.5), 0).trip_mv,
             1: calibration.bracket(search_log(5.0, 1, hysteresis_mv=0.5), 1).trip_mv}
    offset, hysteresis = calibration.offsets(trips)
    assert offset == pytest.approx(5.0, abs=0.04)
    assert hysteresis == pytest.approx(0.5, abs=0.07)


def test_hysteresis_sign_follows_order():
    assert calibration.offsets({0: 2.0, 1: 1.5}) == (1.75, 0.5)
    assert calibration.offsets({0: 1.5, 1: 2.0}) == (1.75, -0.5)


def test_trim_step():
    # +12 mV before, code +5 on the p side, -1 mV after: 13 mV over 5 units
    assert calibration.trim_step(12.0, -1.0, 5) == pytest.approx(2.6)
    assert calibration.trim_step(-12.0, 1.0, -5) == pytest.approx(2.6)
    assert calibration.trim_step(3.0, 3.0, 0) is None


def test_trim_step_catches_swapped_sign():
    assert calibration.trim_step(12.0, -1.0, -5) < 0
    with pytest.raises(BenchError, match="wrong sign"):
        calibration.check_sign(12.0, 0.1, -5)
    with pytest.raises(BenchError, match="wrong sign"):
        calibration.check_sign(-12.0, 0.1, 5)
    calibration.check_sign(12.0, 0.1, 5)
    calibration.check_sign(-12.0, 0.1, -5)
    # within the margin either side is possible
    calibration.check_sign(0.4, 0.1, -1)


def test_decode_code():
    levels = {name: 0 for name in calibration.TRIM_BITS}
    assert calibration.decode_code(levels) == 0
    levels.update(trim_p0=1, trim_p2=1, trim_p3=1)
    assert calibration.decode_code(levels) == 13
    levels = {name: 0 for name in calibration.TRIM_BITS}
    levels.update(trim_n4=1, trim_n0=1)
    assert calibration.decode_code(levels) == -17
    levels.update(trim_p1=1)
    with pytest.raises(BenchError, match="both trim sides"):
        calibration.decode_code(levels)


def test_format_figures():
    text = calibration.format_figures({"offset_after_mv": 2.345678, "final_code": -7, "cal_cycles": 92})
    assert text.splitlines() == ["offset_after_mv = 2.3457", "final_code = -7", "cal_cycles = 92"]
    with pytest.raises(BenchError, match="nan"):
        calibration.format_figures({"trim_step_mv": float("nan")})


def test_log_faults():
    assert calibration.log_faults("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 100\n") == []
    assert calibration.log_faults("Error: no such vector v(nokit)\n")
    assert calibration.log_faults("Instance: a.asearch Message: d_cosim failed to load /nokit/x.so\n")
    assert calibration.log_faults("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")


def test_log_faults_gmin_rescued_by_source_stepping():
    rescued = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
               "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert calibration.log_faults(rescued) == []
    failed = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nWarning: source stepping failed\n")
    assert len(calibration.log_faults(failed)) == 3
    unfinished = "Warning: Dynamic gmin stepping failed\n"
    assert calibration.log_faults(unfinished) == ["Warning: Dynamic gmin stepping failed"]


def test_kit_subcircuits():
    kit = ".subckt a X A VDD VSS\nm1 x\n.ends\n.SUBCKT b Y A VDD VSS\nm2 y\n.ENDS b\n"
    assert calibration.kit_subcircuits(kit, ["b"]).startswith(".SUBCKT b")
    assert calibration.subcircuit_names(kit) == {"a", "b"}
    with pytest.raises(BenchError, match="no nokit"):
        calibration.kit_subcircuits(kit, ["nokit"])


# waveforms

CYCLES = [
    # rst_n, en, busy, trial, side, split_mv, decision, code, forced
    (0, 1, 1, 0, 0, -96.0, 0, 0),
    (0, 1, 1, 1, 0, 0.0, 1, 0),
    (0, 1, 1, 0, 0, -96.0, 0, 0),
    (0, 1, 1, 1, 0, -0.5, 0, 0),
    (1, 0, 1, 0, 0, 0.0, 0, 3),
]


def synthetic_vectors(cycles, supply=SUPPLY):
    """A clean waveform of the given cycles with 20 ps edges, ending at the rise after the last."""
    step = 10e-12
    time = np.arange(0, len(cycles) * 10e-9 + 1.6e-9, step)
    vectors = {name: np.zeros_like(time) for name in calibration.VECTORS}
    phase = (time - 1e-9) % 10e-9
    vectors["v(clk)"] = np.where((time >= 1e-9) & (phase < 5e-9), supply, 0.0)
    for index, row in enumerate(cycles):
        rst_n, en, busy, trial, side, split, decision, code = row[:8]
        forced = row[8] if len(row) > 8 else 0
        start = 1e-9 + index * 10e-9
        inside = (time >= start + 0.2e-9) & (time < start + 10.2e-9)
        vectors["v(rst_n)"][inside] = rst_n * supply
        vectors["v(en)"][inside] = en * supply
        vectors["v(cal_busy)"][inside] = busy * supply
        vectors["v(trial)"][inside] = trial
        vectors["v(side)"][inside] = side
        vectors["v(force_p)"][inside] = forced
        vectors["v(split)"][inside] = split * 1e-3
        for bit in range(5):
            vectors[f"v(trim_{'p' if code > 0 else 'n'}{bit})"][inside] = ((abs(code) >> bit) & 1) * supply
        # dout follows 1.5 ns after the fall and holds to the next fall
        decided = time >= start + 6.5e-9
        vectors["v(dout)"][decided] = decision * supply
    return time, vectors


def test_read_cycles_on_known_waveform():
    time, vectors = synthetic_vectors(CYCLES)
    cycles = calibration.read_cycles(time, vectors, SUPPLY)
    assert len(cycles) == len(CYCLES)
    assert [cycle.decision for cycle in cycles] == [row[6] for row in CYCLES]
    assert [cycle.split_mv for cycle in cycles] == pytest.approx([row[5] for row in CYCLES])
    assert [cycle.trial for cycle in cycles] == [row[3] for row in CYCLES]
    assert cycles[-1].code == 3 and cycles[-1].rst_n == 1 and cycles[-1].cal_busy == 1
    found = calibration.trials_of(cycles, lambda cycle: not cycle.rst_n)
    assert found[1] == []
    assert found[0] == [Trial(0.0, 1, 0), Trial(-0.5, 0, 0)]


def test_decision_is_taken_at_the_next_rising_edge():
    # each trial's own decision differs from the one before it, so pairing a
    # trial with dout at its own rising edge would swap every decision
    rows = [(0, 1, 0, 1, 0, -0.5 + 0.25 * index, index % 2, 0) for index in range(6)]
    time, vectors = synthetic_vectors(rows)
    cycles = calibration.read_cycles(time, vectors, SUPPLY)
    assert [cycle.decision for cycle in cycles] == [0, 1, 0, 1, 0, 1]
    found = calibration.trials_of(cycles, lambda cycle: True)
    assert [trial.previous for trial in found[0]] == [0, 1, 0, 1, 0]


# the bench's order: before trim, largest bit, calibration, after it

ORDERED = [
    (0, 1, 1, 0, 0, -96.0, 0, 0),
    (0, 1, 1, 1, 0, 0.0, 0, 0),
    (0, 1, 1, 0, 0, -96.0, 0, 16, 1),
    (0, 1, 1, 1, 0, -20.0, 1, 16, 1),
    (1, 0, 1, 0, 0, 0.0, 0, 0),
    (1, 0, 0, 0, 0, 0.0, 0, 5),
    (1, 1, 0, 0, 0, -96.0, 0, 5),
    (1, 1, 0, 1, 0, 0.5, 1, 5),
]


def test_phases_in_the_bench_order():
    time, vectors = synthetic_vectors(ORDERED)
    before, largest, calibrating, after = calibration.split_phases(calibration.read_cycles(time, vectors, SUPPLY))
    assert [len(before), len(largest), len(calibrating), len(after)] == [2, 2, 2, 2]
    assert {cycle.code for cycle in largest} == {16}
    assert calibration.search_trials(largest, "at the largest bit")[0] == [Trial(-20.0, 1, 0)]


def test_phases_refuse_a_force_after_calibration():
    # the old order: the largest bit forced after calibration, where the latches have closed
    rows = ORDERED[:2] + ORDERED[4:] + [(1, 1, 0, 0, 0, -96.0, 0, 16, 1), (1, 1, 0, 1, 0, -20.0, 1, 16, 1)]
    time, vectors = synthetic_vectors(rows)
    cycles = calibration.read_cycles(time, vectors, SUPPLY)
    with pytest.raises(BenchError, match="forced after the release of rst_n"):
        calibration.split_phases(cycles)
    # a force left on into calibration
    rows = ORDERED[:4] + [(1, 0, 1, 0, 0, 0.0, 0, 16, 1)] + ORDERED[5:]
    time, vectors = synthetic_vectors(rows)
    with pytest.raises(BenchError, match="forced after the release of rst_n, in the cycle from 41.00 ns"):
        calibration.split_phases(calibration.read_cycles(time, vectors, SUPPLY))


def test_phases_refuse_a_search_out_of_order():
    # the largest bit forced ahead of the search before trim
    rows = ORDERED[2:4] + ORDERED[:2] + ORDERED[4:]
    time, vectors = synthetic_vectors(rows)
    with pytest.raises(BenchError, match="before trim at .* comes after the cycles with the largest bit forced"):
        calibration.split_phases(calibration.read_cycles(time, vectors, SUPPLY))
    # reads at code zero after calibration has begun
    rows = ORDERED[:4] + ORDERED[4:5] + [(0, 1, 1, 0, 0, -96.0, 0, 0)] + ORDERED[5:]
    time, vectors = synthetic_vectors(rows)
    with pytest.raises(BenchError, match="comes after the cycles in calibration"):
        calibration.split_phases(calibration.read_cycles(time, vectors, SUPPLY))


def test_phases_need_every_phase():
    time, vectors = synthetic_vectors(ORDERED[:2] + ORDERED[4:])
    with pytest.raises(BenchError, match="no cycles with the largest bit forced"):
        calibration.split_phases(calibration.read_cycles(time, vectors, SUPPLY))


def test_search_trials_refuse_a_trial_without_its_own_previous_decision():
    time, vectors = synthetic_vectors(ORDERED[:2] + [ORDERED[3]] + ORDERED[4:])
    _, largest, _, _ = calibration.split_phases(calibration.read_cycles(time, vectors, SUPPLY))
    with pytest.raises(BenchError, match="no decision of its own phase"):
        calibration.search_trials(largest, "at the largest bit")


def test_read_cycles_see_the_logic_outputs():
    time, vectors = synthetic_vectors(ORDERED)
    vectors["v(code_n2)"][time > 71e-9] = SUPPLY
    cycles = calibration.read_cycles(time, vectors, SUPPLY)
    assert [cycle.logic_high for cycle in cycles] == [0] * 7 + [1]


def test_read_cycles_rejects_level_between_rails():
    time, vectors = synthetic_vectors(CYCLES)
    vectors["v(dout)"][(time > 20e-9) & (time < 22e-9)] = 0.5 * SUPPLY
    with pytest.raises(BenchError, match="between"):
        calibration.read_cycles(time, vectors, SUPPLY)


def test_cal_cycles_on_known_waveform():
    time = np.arange(0, 1000e-9, 10e-12)
    phase = (time - 1e-9) % 10e-9
    clk = np.where((time >= 1e-9) & (phase < 5e-9), SUPPLY, 0.0)
    release = 16e-9
    rst_n = np.where(time > release, SUPPLY, 0.0)
    # busy from edge 1 after the release to edge 92
    busy = np.where((time > 21.3e-9) & (time < 21.3e-9 + 91 * 10e-9), SUPPLY, 0.0)
    vectors = {"v(clk)": clk, "v(rst_n)": rst_n, "v(cal_busy)": busy}
    assert calibration.cal_cycles(time, vectors, SUPPLY) == 92
    # busy edges swapped: low through calibration and high on either side
    swapped = dict(vectors, **{"v(cal_busy)": SUPPLY - busy})
    with pytest.raises(BenchError, match="not high after the first clk edge"):
        calibration.cal_cycles(time, swapped, SUPPLY)
    # busy already high in reset, as the logic holds it
    held = dict(vectors, **{"v(cal_busy)": np.where(time < 21.3e-9 + 91 * 10e-9, SUPPLY, 0.0)})
    assert calibration.cal_cycles(time, held, SUPPLY) == 92
    idle = dict(vectors, **{"v(cal_busy)": np.zeros_like(time)})
    with pytest.raises(BenchError):
        calibration.cal_cycles(time, idle, SUPPLY)


# raw files

def write_ascii_raw(path, time, vectors):
    names = list(vectors)
    lines = ["Title: calibration test", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {time.size}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point in range(time.size):
        lines.append(f" {point}\t{time[point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def short_vectors():
    time, vectors = synthetic_vectors(CYCLES[:2])
    return time[::20], {name: values[::20] for name, values in vectors.items()}


def search_rows(trip_mv, side, low_mv, high_mv, width_mv, state):
    """One search of the bench on an ideal amplifier: trials after a decision equal to side, conditioned."""
    rst_n, en, busy, code, forced = state
    condition = 96.0 if side else -96.0
    rows = [(rst_n, en, busy, 0, side, condition, side, code, forced)]
    while high_mv - low_mv > width_mv:
        middle = (low_mv + high_mv) / 2
        decision = int(middle > trip_mv)
        rows.append((rst_n, en, busy, 1, side, middle, decision, code, forced))
        low_mv, high_mv = (low_mv, middle) if decision else (middle, high_mv)
        if decision != side:
            rows.append((rst_n, en, busy, 0, side, condition, side, code, forced))
    return rows


def bench_run(offset_before=7.3, unit=1.0, code=7, offset_after=0.3, after_busy=0, logic_code=None):
    """The bench's whole sequence on an ideal amplifier, with 200 ps between points."""
    logic_code = code if logic_code is None else logic_code
    rows = search_rows(offset_before, 0, -32.0, 32.0, 1 / 16, (0, 1, 1, 0, 0))
    rows += search_rows(offset_before - 16 * unit, 0, offset_before - 40.0, offset_before, 0.25, (0, 1, 1, 16, 1))
    first = len(rows)
    rows += [(1, 0, 1, 0, 0, 0.0, 0, 0)] * 3 + [(1, 0, 0, 0, 0, 0.0, 0, code)]
    rows += search_rows(offset_after, 0, -8.0, 8.0, 1 / 16, (1, 1, after_busy, code, 0))
    rows += search_rows(offset_after, 1, offset_after - 1.0, offset_after + 1.0, 1 / 16, (1, 1, after_busy, code, 0))
    time, vectors = synthetic_vectors(rows)
    vectors["v(finished)"][time > time[-1] - 0.5e-9] = 1.0
    # the logic: busy from the release, its final code with the fall of cal_busy_l a cycle ahead of awake, and
    # zero 2 ns after awake falls
    final = 1e-9 + (first + 2) * 10e-9 + 0.2e-9
    vectors["v(cal_busy_l)"][(time >= 1e-9 + first * 10e-9) & (time < final)] = SUPPLY
    driven = (time >= final) & (time < final + 12e-9)
    for bit in range(5):
        vectors[f"v(code_{'p' if logic_code > 0 else 'n'}{bit})"][driven] = ((abs(logic_code) >> bit) & 1) * SUPPLY
    return time[::20], {name: values[::20] for name, values in vectors.items()}


def test_analyse_on_a_known_run(tmp_path):
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, *bench_run())
    figures, signed = calibration.analyse(raw, SUPPLY)
    assert signed["offset_before"] == pytest.approx(7.3, abs=0.04)
    assert signed["offset_largest"] == pytest.approx(-8.7, abs=0.13)
    assert signed["offset_after"] == pytest.approx(0.3, abs=0.04)
    assert figures["final_code"] == 7 and figures["model_final_code"] == 7
    assert figures["model_code_error_steps"] == 0
    assert figures["model_residual_error_mv"] < 0.15
    assert figures["cal_cycles"] == 3


@pytest.mark.parametrize("logic_code", [6, -7])
def test_analyse_refuses_a_held_code_that_is_not_the_logic_s(tmp_path, logic_code):
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, *bench_run(logic_code=logic_code))
    with pytest.raises(BenchError, match=re.escape(f"held code +7 is not the logic's final code {logic_code:+d}")):
        calibration.analyse(raw, SUPPLY)


def test_analyse_refuses_a_logic_still_driving_after_calibration(tmp_path):
    time, vectors = bench_run()
    release = time[np.argmax(vectors["v(rst_n)"] > SUPPLY / 2)]
    vectors["v(code_p1)"][time > release + 40e-9] = SUPPLY
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, time, vectors)
    with pytest.raises(BenchError, match="output of the logic is high after calibration"):
        calibration.analyse(raw, SUPPLY)


def test_analyse_refuses_cal_busy_in_the_wrong_phase(tmp_path):
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, *bench_run(after_busy=1))
    with pytest.raises(BenchError, match="cal_busy is high in a read cycle after calibration"):
        calibration.analyse(raw, SUPPLY)
    time, vectors = bench_run()
    vectors["v(cal_busy)"][time < 20e-9] = 0.0
    write_ascii_raw(raw, time, vectors)
    with pytest.raises(BenchError, match="latches do not pass the code before calibration"):
        calibration.analyse(raw, SUPPLY)


def test_analyse_refuses_the_largest_bit_on_the_wrong_side(tmp_path):
    time, vectors = bench_run()
    forced = vectors["v(force_p)"] > 0.5
    vectors["v(trim_n4)"][forced] = vectors["v(trim_p4)"][forced]
    vectors["v(trim_p4)"][forced] = 0.0
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, time, vectors)
    with pytest.raises(BenchError, match="forced on the n side for an offset before trim of 7.28"):
        calibration.analyse(raw, SUPPLY)


def test_analyse_fails_on_truncated_raw(tmp_path):
    time, vectors = short_vectors()
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, time, vectors)
    text = raw.read_text()
    raw.write_text(text[: int(len(text) * 0.7)])
    with pytest.raises(BenchError):
        calibration.analyse(raw, SUPPLY)


def test_analyse_fails_on_garbled_raw(tmp_path):
    time, vectors = short_vectors()
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, time, vectors)
    raw.write_text(raw.read_text().replace("No. Points:", "No. Pints:"))
    with pytest.raises(BenchError):
        calibration.analyse(raw, SUPPLY)


def test_analyse_fails_on_missing_vector(tmp_path):
    time, vectors = short_vectors()
    del vectors["v(trial)"]
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, time, vectors)
    with pytest.raises(BenchError, match="no vector"):
        calibration.analyse(raw, SUPPLY)


def test_analyse_fails_on_unfinished_search(tmp_path):
    time, vectors = short_vectors()
    raw = tmp_path / "calibration.raw"
    write_ascii_raw(raw, time, vectors)
    with pytest.raises(BenchError, match="did not finish"):
        calibration.analyse(raw, SUPPLY)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="no such raw file"):
        calibration.analyse(tmp_path / "nokit.raw", SUPPLY)


def test_main_fails_without_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert calibration.main([]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


# the rerun at trtol 1 after a time step stop

STOPPED_LOG = """Note: Starting dynamic gmin stepping
doAnalyses: TRAN:  Timestep too small; time = 8.71802e-08, timestep = 1.25e-21: cause unrecorded.

tran simulation(s) aborted
"""


def test_time_step_stop_found_with_its_time():
    assert calibration.time_step_stop(STOPPED_LOG) == pytest.approx(87.1802e-9)
    assert calibration.time_step_stop("No. of Data Rows : 26397\n") is None


def filled_deck(extra_cells=Path("/e.spice")):
    return calibration.fill_deck(calibration.DECK_TEMPLATE.read_text(), Path("/h.spice"), Path("/n.spice"),
                                 extra_cells, Path("/l.spice"), Path("/root"))


def test_slow_deck_drops_only_the_xtrtol_line():
    deck = filled_deck()
    slow = calibration.slow_deck(deck)
    assert calibration.FAST_TRTOL in deck
    assert calibration.FAST_TRTOL not in slow
    assert len(slow.splitlines()) == len(deck.splitlines()) - 1
    with pytest.raises(BenchError, match="no single"):
        calibration.slow_deck(slow)


def test_short_step_deck_changes_only_the_transient_line():
    deck = filled_deck()
    short = calibration.short_step_deck(deck)
    assert calibration.TRANSIENT in deck and calibration.SHORT_STEP not in deck
    assert calibration.SHORT_STEP in short and calibration.TRANSIENT not in short
    assert len(short.splitlines()) == len(deck.splitlines())
    with pytest.raises(BenchError, match="no single"):
        calibration.short_step_deck(short)


def scripted_runs(monkeypatch, folder, results):
    """_run replaced by results in order, each (status, log); records the deck that each run saw."""
    decks = []

    def run(place):
        decks.append((place / calibration.DECK_NAME).read_text())
        status, log = results[len(decks) - 1]
        (place / calibration.LOG_NAME).write_text(log)
        return status, log, 10.0

    monkeypatch.setattr(calibration, "_run", run)
    (folder / calibration.DECK_NAME).write_text(filled_deck())
    return decks


def test_stopped_run_goes_to_a_shorter_step_then_to_trtol_1(tmp_path, monkeypatch):
    decks = scripted_runs(monkeypatch, tmp_path, [(1, STOPPED_LOG), (1, STOPPED_LOG), (0, "")])
    assert calibration.simulate(tmp_path) == pytest.approx(30.0)
    assert calibration.TRANSIENT in decks[0] and calibration.FAST_TRTOL in decks[0]
    assert calibration.SHORT_STEP in decks[1] and calibration.FAST_TRTOL in decks[1]
    assert calibration.SHORT_STEP in decks[2] and calibration.FAST_TRTOL not in decks[2]
    assert (tmp_path / ("long_step_" + calibration.LOG_NAME)).is_file()
    assert (tmp_path / ("xtrtol_" + calibration.LOG_NAME)).is_file()


def test_run_that_a_shorter_step_rescues_keeps_xtrtol(tmp_path, monkeypatch):
    decks = scripted_runs(monkeypatch, tmp_path, [(1, STOPPED_LOG), (0, "")])
    assert calibration.simulate(tmp_path) == pytest.approx(20.0)
    assert len(decks) == 2 and calibration.FAST_TRTOL in decks[1]


def test_run_that_stops_at_every_setting_fails(tmp_path, monkeypatch):
    scripted_runs(monkeypatch, tmp_path, [(1, STOPPED_LOG)] * 3)
    with pytest.raises(BenchError, match="exited with status 1"):
        calibration.simulate(tmp_path)


# the rerun with a shunt after a failed operating point

NO_OPERATING_POINT_LOG = """Warning: source stepping failed
Error: Transient op failed, timestep too small
doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.
"""


def test_failed_operating_point_is_told_from_a_time_step_stop():
    assert calibration.OPERATING_POINT_FAILED.search(NO_OPERATING_POINT_LOG)
    assert calibration.time_step_stop(NO_OPERATING_POINT_LOG) is None
    assert not calibration.OPERATING_POINT_FAILED.search(STOPPED_LOG)


def test_shunted_deck_adds_the_shunt_to_the_options_once():
    deck = filled_deck()
    shunted = calibration.shunted_deck(deck)
    assert ".options method=gear reltol=1e-4 rshunt=1e12" in shunted
    assert len(shunted.splitlines()) == len(deck.splitlines())
    with pytest.raises(BenchError, match="no single"):
        calibration.shunted_deck(shunted)


# the deck as filled in

def test_fill_deck_sets_every_include_and_the_root():
    deck = filled_deck()
    includes = re.findall(r"(?m)^\.include (\S+)$", deck)
    assert includes == ["/h.spice", "/n.spice", "/e.spice", "/l.spice"]
    assert 'simulation="/root/build/search/offset_search_cosim.so"' in deck
    assert "$" not in deck
    # a netlist that holds every kit cell leaves the deck with no include of them
    assert re.findall(r"(?m)^\.include (\S+)$", filled_deck(None)) == ["/h.spice", "/n.spice", "/l.spice"]


def test_fill_deck_refuses_a_missing_or_unknown_field():
    template = calibration.DECK_TEMPLATE.read_text()
    with pytest.raises(BenchError, match="no \\$LOGIC_MODEL"):
        calibration.fill_deck(template.replace("$LOGIC_MODEL", "/l.spice"), "/h", "/n", "/e", "/l", "/r")
    with pytest.raises(BenchError, match="unknown field \\$NOKIT"):
        calibration.fill_deck(template + "* $NOKIT\n", "/h", "/n", "/e", "/l", "/r")


def test_deck_saves_and_writes_what_the_analysis_reads():
    deck = filled_deck().replace("\n+", "")
    for command in ("save", "write calibration.raw"):
        line = re.search(rf"(?m)^{command} (.*)$", deck).group(1)
        assert line.split() == calibration.SAVED
    assert "stop when v(finished) > 0.5" in deck


def test_deck_wires_code_hold_between_the_logic_and_the_amplifier():
    deck = filled_deck().replace("\n+", "")
    lines = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("x")}
    trims = calibration.TRIM_BITS
    codes = [name.replace("trim", "code") for name in trims]
    assert lines["xsense"][6:16] == trims
    assert lines["xhold"][:14] == ["xhold", "clk", "rst_n", "dout", "cal_busy_l"] + codes[:9]
    assert lines["xhold"][14:19] == [codes[9], "cal_busy", "clk_cal", "dout_cal", "release"]
    assert lines["xhold"][19:] == trims + ["vdd_cal", "vdd", "0", "code_hold"]
    assert lines["xcal"] == (["xcal", "clk_cal", "release", "dout_cal", "cal_busy_l"] + codes
                             + ["vdd_cal", "0", "force_p_d", "force_n_d", "cal_busy", calibration.BENCH_LOGIC])
    # column control sees code hold's cal_busy masked by rst_n
    assert lines["xbusy_mask"][1:4] == ["ctrl_busy", "cal_busy", "rst_n"]
    assert lines["xctrl"][5] == "ctrl_busy"
    for net in ("clk_cal", "dout_cal", "release"):
        assert lines[f"xw_{net}"] == [f"xw_{net}", net, "0", "cparasitic", "c=5f"]


# the bench's copy of the logic

def test_bench_logic_renames_only_the_bridge_inputs():
    text = (ROOT / "spice" / "letvo_cal.spice").read_text()
    logic = calibration.bench_logic(text)
    head = logic.split("\n* input bridges")[0]
    assert ".subckt letvo_cal_bench" in head and head.rstrip().endswith("vss force_p_d force_n_d awake")
    bridge = logic[logic.index("aout"):logic.index("cal_out")]
    assert "trim_p0_d" not in bridge and "trim_n4_o" in bridge and "cal_busy_o" in bridge
    assert "cal_busy_d" not in bridge
    # the logic still drives its own nodes, which now feed the bench's gates
    cosim = logic[logic.index("acal"):logic.index("cal_logic")]
    assert "trim_p0_d" in cosim and "cal_busy_d" in cosim and "_o" not in cosim
    assert re.search(r"(?m)^\.ends letvo_cal_bench", logic)


def test_bench_logic_forces_the_largest_bit():
    logic = calibration.bench_logic((ROOT / "spice" / "letvo_cal.spice").read_text())
    # the lower bits are cleared while either side is forced, the largest set on its own side
    assert "akeep_n3 [trim_n3_d hold_d] trim_n3_k bench_and" in logic
    assert "akeep_n4 [trim_n4_d hold_d] trim_n4_k bench_and" in logic
    assert "aforce_n4 [trim_n4_k force_n_d] trim_n4_f bench_or" in logic
    assert "aforce_n3" not in logic and logic.count("bench_or") == 3


def test_bench_logic_zeroes_every_output_once_awake_falls():
    logic = calibration.bench_logic((ROOT / "spice" / "letvo_cal.spice").read_text())
    assert "aawake [awake] [awake_d] bench_awake" in logic
    gated = re.findall(r"(?m)^aoff_\w+ \[(\w+) awake_d\] (\w+) bench_and$", logic)
    assert sorted(output for _, output in gated) == sorted(["cal_busy_o"] + [f"{name}_o" for name in
                                                             calibration.TRIM_BITS])
    assert ("trim_p4_f", "trim_p4_o") in gated and ("trim_p3_k", "trim_p3_o") in gated
    # every bridge and gate has its delays written out; the outputs fall once the latches have closed
    models = dict(re.findall(r"(?m)^\.model (bench_\w+) (.*(?:\n\+.*)*)", logic))
    assert sorted(models) == ["bench_and", "bench_awake", "bench_nor", "bench_or"]
    assert all("rise_delay=10p" in model for model in models.values())
    assert "fall_delay=2n" in models["bench_awake"]
    assert all("fall_delay=10p" in models[name] for name in ("bench_and", "bench_nor", "bench_or"))


def test_bench_logic_fails_without_its_bridge():
    text = (ROOT / "spice" / "letvo_cal.spice").read_text()
    with pytest.raises(BenchError, match="single"):
        calibration.bench_logic(text.replace("aout ", "anokit "))
    with pytest.raises(BenchError, match="11 outputs"):
        calibration.bench_logic(text.replace("trim_n4_d]", "trim_n4_x]"))


# the model's figures


def test_model_figures_on_a_linear_sample():
    # 1 mV steps, 13.4 mV before trim: the largest bit on the p side reads 13.4 - 16 mV
    figures = calibration.model_figures(13.4, 0.4, 13, 13.4 - 16, 16)
    assert figures["model_step_mv"] == pytest.approx(1.0)
    assert figures["model_final_code"] == 13
    assert figures["model_code_error_steps"] == 0
    assert figures["model_residual_error_mv"] == pytest.approx(0.0, abs=1e-9)
    # the same on the n side
    figures = calibration.model_figures(-13.4, -0.4, -13, -13.4 + 16, -16)
    assert figures["model_final_code"] == -13
    assert figures["model_residual_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_model_figures_catch_codes_apart_and_a_swapped_side():
    # transistors stopped one code short: 1.4 mV left, the model 0.4 mV
    figures = calibration.model_figures(13.4, 1.4, 12, 13.4 - 16, 16)
    assert figures["model_code_error_steps"] == 1
    assert figures["model_residual_error_mv"] == pytest.approx(1.0)
    # two codes apart with residuals 1.5 mV apart, which a comparison of null codes would not see
    figures = calibration.model_figures(-6.825, -1.185, -7, -6.825 + 12, -16)
    assert figures["model_final_code"] == -9
    assert figures["model_code_error_steps"] == 2
    # a transistor code on the wrong side
    figures = calibration.model_figures(13.4, 0.4, -13, 13.4 - 16, 16)
    assert figures["model_code_error_steps"] == 26
    # a largest bit twice as heavy halves the model's code
    figures = calibration.model_figures(13.4, 0.4, 13, 13.4 - 32, 16)
    assert figures["model_final_code"] == 6


def test_model_figures_reject_a_largest_bit_the_wrong_way():
    with pytest.raises(BenchError, match="wrong way"):
        calibration.model_figures(13.4, 0.4, 13, 13.4 + 16, 16)
