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
    # rst_n, en, busy, trial, side, split_mv, decision, trim_p
    (0, 1, 0, 0, 0, -96.0, 0, 0),
    (0, 1, 0, 1, 0, 0.0, 1, 0),
    (0, 1, 0, 0, 0, -96.0, 0, 0),
    (0, 1, 0, 1, 0, -0.5, 0, 0),
    (1, 0, 1, 0, 0, 0.0, 0, 3),
]


def synthetic_vectors(cycles, supply=SUPPLY):
    """A clean waveform of the given cycles with 20 ps edges, ending at the rise after the last."""
    step = 10e-12
    time = np.arange(0, len(cycles) * 10e-9 + 1.6e-9, step)
    vectors = {name: np.zeros_like(time) for name in calibration.VECTORS}
    phase = (time - 1e-9) % 10e-9
    vectors["v(clk)"] = np.where((time >= 1e-9) & (phase < 5e-9), supply, 0.0)
    for index, (rst_n, en, busy, trial, side, split, decision, trim_p) in enumerate(cycles):
        start = 1e-9 + index * 10e-9
        inside = (time >= start + 0.2e-9) & (time < start + 10.2e-9)
        vectors["v(rst_n)"][inside] = rst_n * supply
        vectors["v(en)"][inside] = en * supply
        vectors["v(cal_busy)"][inside] = busy * supply
        vectors["v(trial)"][inside] = trial
        vectors["v(side)"][inside] = side
        vectors["v(split)"][inside] = split * 1e-3
        for bit in range(5):
            vectors[f"v(trim_p{bit})"][inside] = ((trim_p >> bit) & 1) * supply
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


def test_slow_deck_drops_only_the_xtrtol_line():
    deck = calibration.deck_text(Path("/h.spice"), Path("/n.spice"), None, Path("/l.spice"), Path("/s.so"))
    slow = calibration.slow_deck(deck)
    assert calibration.FAST_TRTOL in deck
    assert calibration.FAST_TRTOL not in slow
    assert len(slow.splitlines()) == len(deck.splitlines()) - 1
    with pytest.raises(BenchError, match="no single"):
        calibration.slow_deck(slow)


# full-scale override and the model's figures

def test_forced_logic_renames_only_the_bridge_inputs():
    text = (ROOT / "spice" / "letvo_cal.spice").read_text()
    forced = calibration.forced_logic(text)
    head = forced.split("\n* input bridges")[0]
    assert ".subckt letvo_cal_forced" in head and head.rstrip().endswith("vss force_p_d force_n_d")
    bridge = forced[forced.index("aout"):forced.index("cal_out")]
    assert "trim_p0_d" not in bridge and "trim_n4_o" in bridge and "cal_busy_d" in bridge
    # the logic still drives its own code nodes, which now feed the override
    cosim = forced[forced.index("acal"):forced.index("cal_logic")]
    assert "trim_p0_d" in cosim and "trim_p0_o" not in cosim
    # the lower bits are cleared while either side is forced, the largest set on its own side
    assert "akeep_n3 [trim_n3_d hold_d] trim_n3_o force_and" in forced
    assert "akeep_n4 [trim_n4_d hold_d] trim_n4_k force_and" in forced
    assert "aforce_n4 [trim_n4_k force_n_d] trim_n4_o force_or" in forced
    assert "aforce_n3" not in forced and forced.count("force_or") == 3
    assert re.search(r"(?m)^\.ends letvo_cal_forced", forced)


def test_forced_logic_fails_without_its_bridge():
    text = (ROOT / "spice" / "letvo_cal.spice").read_text()
    with pytest.raises(BenchError, match="single"):
        calibration.forced_logic(text.replace("aout ", "anokit "))
    with pytest.raises(BenchError, match="10 trim bits"):
        calibration.forced_logic(text.replace("trim_n4_d]", "trim_n4_x]"))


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
