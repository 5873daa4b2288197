import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


def write_run(folder, corner, sample, text):
    run = folder / f"{corner}_sample_{sample}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_offsets_by_row_corner_and_sample(tmp_path):
    write_run(tmp_path, "tt", 2, "offset_before_mv = 7.25\noffset_after_mv = 1.5\nfinal_code = -2\n")
    write_run(tmp_path, "tt", 1, "offset_before_mv = 3.0\noffset_after_mv = 0.5\n")
    write_run(tmp_path, "ff_hot", 1, "calibration: starting\noffset_before_mv = 9.0\noffset_after_mv = 2.25\n")
    offsets = plots.read_offsets(tmp_path)
    assert offsets[("offset_before", "tt")] == {1: 3.0, 2: 7.25}
    assert offsets[("offset_after", "tt")] == {1: 0.5, 2: 1.5}
    assert offsets[("offset_after", "ff_hot")] == {1: 2.25}


def test_run_without_offset_fails(tmp_path):
    write_run(tmp_path, "tt", 1, "offset_before_mv = 3.0\ncalibration: ngspice reported: error\n")
    with pytest.raises(ValueError, match="no offset_after_mv"):
        plots.read_offsets(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no calibration runs"):
        plots.read_offsets(tmp_path)


def test_offset_plot_is_written(tmp_path):
    write_run(tmp_path / "runs", "tt", 1, "offset_before_mv = 3.0\noffset_after_mv = 0.5\n")
    plots.plot_offsets(tmp_path / "runs", tmp_path / "offsets.png")
    assert (tmp_path / "offsets.png").stat().st_size > 1000


def write_staircase(folder, corner, unit_mv, skip=None):
    run = folder / corner
    run.mkdir(parents=True)
    lines = ["trim: no decision at code p1 split -0.0007"]
    for side, sign in (("p", -1), ("n", 1)):
        for code in plots.STAIRCASE_CODES:
            if (side, code) != skip:
                lines.append(f"offset_{side}{code}_mv = {sign * code * unit_mv}")
    lines.append("trim_step_mv = 1.5")
    lines += [f"trim_unit_{side}_mv = {unit_mv}" for side in "pn" if (side, "unit") != skip]
    (run / "run.log").write_text("\n".join(lines) + "\n")


def test_staircase_by_corner_and_signed_code(tmp_path):
    write_staircase(tmp_path, "tt", 1.5)
    write_staircase(tmp_path, "ff_hot", 2.25)
    staircase = plots.read_staircase(tmp_path)
    assert staircase["tt"][31] == pytest.approx(-46.5)
    assert staircase["tt"][-31] == pytest.approx(46.5)
    assert staircase["ff_hot"][8] == pytest.approx(-18.0)
    assert len(staircase["tt"]) == 2 * len(plots.STAIRCASE_CODES) - 1


def test_staircase_with_a_missing_code_fails(tmp_path):
    write_staircase(tmp_path, "tt", 1.5, skip=("n", 16))
    with pytest.raises(ValueError, match=r"codes \[16\]"):
        plots.read_staircase(tmp_path)


def test_no_trim_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no trim runs"):
        plots.read_staircase(tmp_path)


def test_staircase_plot_is_written(tmp_path):
    write_staircase(tmp_path / "runs", "tt", 1.5)
    plots.plot_staircase(tmp_path / "runs", tmp_path / "staircase.png")
    assert (tmp_path / "staircase.png").stat().st_size > 1000


def write_yield(folder, text, corner="ss_cold_temp_85.0"):
    run = folder / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_yield_against_votes(tmp_path):
    write_yield(tmp_path, "yield_pct = 99.95\nyield_votes_15_pct = 99.95\nyield_votes_1_pct = 98.5\n"
                          "residual_999_votes_1_mv = 2.0\nresidual_999_votes_15_mv = 1.2\n")
    corner, shares, residuals = plots.read_yield(tmp_path)
    assert corner == "ss_cold_temp_85.0"
    assert shares == {1: 98.5, 15: 99.95}
    assert residuals == {1: 2.0, 15: 1.2}
    plots.plot_yield(tmp_path, tmp_path / "yield.png")
    assert (tmp_path / "yield.png").stat().st_size > 0


def test_yield_without_residuals_fails(tmp_path):
    write_yield(tmp_path, "yield_votes_15_pct = 99.95\nyield_votes_1_pct = 98.5\nresidual_999_votes_1_mv = 2.0\n")
    with pytest.raises(ValueError, match="same vote counts"):
        plots.read_yield(tmp_path)
    with pytest.raises(ValueError, match="0 yield runs"):
        plots.read_yield(tmp_path / "nokit")


def write_log(folder, corner, name, text):
    run = folder / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / name).write_text(text)


def test_units_from_the_trim_bench(tmp_path):
    write_log(tmp_path, "tt", "run.log", "offset_p0_mv = -5.2\ntrim_unit_p_mv = 1.26\ntrim_unit_n_mv = 1.27\n")
    assert plots.read_units(tmp_path) == {"tt": (-5.2, 1.26, 1.27)}
    write_log(tmp_path, "ff_hot", "run.log", "offset_p0_mv = -4.7\ntrim_unit_p_mv = 1.88\n")
    with pytest.raises(ValueError, match="trim_unit_n_mv"):
        plots.read_units(tmp_path)


def test_model_plot_from_the_trim_runs_alone(tmp_path):
    write_staircase(tmp_path / "runs", "tt", 1.5)
    write_staircase(tmp_path / "runs", "fs_hot", 1.4)
    assert plots.read_units(tmp_path / "runs")["tt"] == (0.0, 1.5, 1.5)
    plots.plot_staircase_model(tmp_path / "runs", tmp_path / "model.png")
    assert (tmp_path / "model.png").stat().st_size > 1000


def test_model_plot_without_a_unit_fails(tmp_path):
    write_staircase(tmp_path, "tt", 1.5, skip=("n", "unit"))
    with pytest.raises(ValueError, match="no trim_unit_n_mv"):
        plots.plot_staircase_model(tmp_path, tmp_path / "model.png")


def test_model_plot_without_a_model_corner_fails(tmp_path):
    write_staircase(tmp_path / "runs", "fs_hot", 1.4)
    with pytest.raises(ValueError, match="no trim run at tt, ss_cold, ff_hot"):
        plots.plot_staircase_model(tmp_path / "runs", tmp_path / "model.png")


DECISION_LOG = ("decision_p30_ps = 127.7\ndecision_n30_ps = 129.5\ndecision_p10_ps = 131.0\n"
                "decision_n10_ps = 134.2\n")
FIT_LOG = "decision_tau_ps = 4.8\ndecision_gain = 0.00094\ndecision_offset_mv = -2.97\ndecision_t_int_ps = 80.3\n"


def test_decisions_by_signed_split_with_the_fit(tmp_path):
    write_log(tmp_path, "tt", "run.log", DECISION_LOG)
    write_log(tmp_path, "tt", "post.log", FIT_LOG)
    times, fit = plots.read_decisions(tmp_path)["tt"]
    assert times == {30: 127.7, -30: 129.5, 10: 131.0, -10: 134.2}
    assert fit["decision_offset_mv"] == -2.97
    plots.plot_decision(tmp_path, tmp_path / "decision.png")
    assert (tmp_path / "decision.png").stat().st_size > 0


def test_decisions_without_the_fit_fail(tmp_path):
    write_log(tmp_path, "tt", "run.log", DECISION_LOG)
    with pytest.raises(ValueError, match="no decision_tau_ps"):
        plots.read_decisions(tmp_path)


def write_raw(folder, name, vectors, stop_ns=100):
    """A raw file of the named vectors from a tiny ngspice run, each a ramp of its own slope."""
    folder.mkdir(parents=True)
    sources = "\n".join(f"b{index} n{index} 0 v=time*{index + 1}e7" for index in range(len(vectors)))
    saved = " ".join(f"v(n{index})" for index in range(len(vectors)))
    deck = f"power plot test\n{sources}\nr0 n0 0 1k\n.control\ntran 1n {stop_ns}n\nwrite {name} {saved}\n.endc\n.end\n"
    (folder / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    raw = folder / name
    text = raw.read_bytes()
    for index, vector in enumerate(vectors):
        text = text.replace(f"v(n{index})".encode(), vector.encode())
    raw.write_bytes(text)
    return raw


def test_power_plot_is_written(tmp_path):
    wake = write_raw(tmp_path / "ss_cold", "wake.raw", plots.WAKE_TRACES)
    standby = write_raw(tmp_path / "ff_hot", "standby.raw", plots.HANDOVER_TRACES)
    plots.plot_power(wake, standby, tmp_path / "power.png")
    assert (tmp_path / "power.png").stat().st_size > 1000


def test_power_plot_without_a_trace_fails(tmp_path):
    wake = write_raw(tmp_path / "ss_cold", "wake.raw", plots.WAKE_TRACES[:-1] + ["v(other)"])
    standby = write_raw(tmp_path / "ff_hot", "standby.raw", plots.HANDOVER_TRACES)
    with pytest.raises(Exception, match="release"):
        plots.plot_power(wake, standby, tmp_path / "power.png")
