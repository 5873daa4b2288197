import os
import stat
import tomllib
from pathlib import Path

import pytest

from letvo import crossings
from letvo.crossings import CrossingError, Run

ROOT = Path(__file__).parent.parent

NOISE_OUTPUT = """\
noise ss_hot: t_int_ps=57.04, dl_mid=1.1009..1.1009, input_noise_mv=0.42659
row input_noise, met on the schematic: 0.426589 mV rms (at most 0.7) at ss_hot
Not a sign-off. Schematic of sg13g2_buf_2, sense_amp and 3 more; runs in build/crossings/noise.ss_hot/spec
"""

CRASHED_OUTPUT = """\
standby ss_hot: ngspice: d_cosim failed to load simulation binary; see run.log
row standby_current, not measured: 1 of 1 runs gave no value: at ss_hot
Not a sign-off. Schematic of column_ctrl and 6 more; runs in build/crossings/standby.ss_hot/spec
"""


def fake_signoff(tmp_path, monkeypatch, text, status):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_reads_figures_rows_and_netlist():
    figures, rows, netlist, error = crossings.parse_output(NOISE_OUTPUT, "noise", "ss_hot")
    assert figures == {"t_int_ps": "57.04", "dl_mid": "1.1009..1.1009", "input_noise_mv": "0.42659"}
    assert rows == [{"name": "input_noise", "status": "met on the schematic",
                     "text": "0.426589 mV rms (at most 0.7) at ss_hot"}]
    assert netlist == "schematic"
    assert error == ""


def test_crashed_run_has_no_figures():
    figures, rows, _, error = crossings.parse_output(CRASHED_OUTPUT, "standby", "ss_hot")
    assert figures == {}
    assert error.startswith("ngspice: d_cosim")
    assert rows[0]["status"] == "not measured"


def test_truncated_output_is_an_error():
    text = NOISE_OUTPUT.splitlines()[1] + "\n"
    figures, _, _, error = crossings.parse_output(text, "noise", "ss_hot")
    assert figures == {}
    assert "printed no figures" in error


def test_other_corner_is_not_taken():
    _, _, _, error = crossings.parse_output(NOISE_OUTPUT, "noise", "ff_cold")
    assert error


def test_unreadable_figure_raises():
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.parse_output("noise ss_hot: t_int_ps=57.04, what\n", "noise", "ss_hot")


def test_run_of_a_crashed_signoff_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, CRASHED_OUTPUT, 1)
    run = crossings.simulate("standby", "ss_hot", "leakage", out=tmp_path / "out")
    assert not run.ran
    assert "d_cosim" in run.error


def test_run_with_an_unknown_exit_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, NOISE_OUTPUT, 2)
    run = crossings.simulate("noise", "ss_hot", "sense_amp", out=tmp_path / "out")
    assert not run.ran
    assert "exited with 2" in run.error


def test_good_run(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, NOISE_OUTPUT, 0)
    run = crossings.simulate("noise", "ss_hot", "sense_amp", out=tmp_path / "out")
    assert run.ran
    assert run.figures["input_noise_mv"] == "0.42659"
    assert (tmp_path / "out" / "noise.ss_hot.log").read_text() == NOISE_OUTPUT


def test_table_lists_runs_and_benches_not_run():
    good = Run("noise", "ss_hot", "sense_amp", command="signoff sim", netlist="schematic",
               figures={"input_noise_mv": "0.43", "white_noise_nv_per_rthz": "4.6"},
               rows=[{"name": "input_noise", "status": "met on the schematic", "text": ""}])
    bad = Run("standby", "ss_hot", "leakage", command="signoff sim", error="timed out after 3600 s")
    table = crossings.render([good, bad], [("edges", "no edges bench")])
    assert "input_noise_mv = 0.43" in table
    assert "white_noise" not in table
    assert "no figure: timed out after 3600 s" in table
    assert "not run: no edges bench" in table


def test_table_replaces_only_between_markers(tmp_path):
    doc = tmp_path / "crossings.rst"
    doc.write_text(f"Head\n\n{crossings.TABLE_BEGIN}\n\nold\n\n{crossings.TABLE_END}\n\nTail\n")
    crossings.write_table("new\n", doc)
    text = doc.read_text()
    assert "old" not in text and "new" in text
    assert text.startswith("Head") and text.endswith("Tail\n")


def test_table_without_markers_fails(tmp_path):
    doc = tmp_path / "crossings.rst"
    doc.write_text("Head\n")
    with pytest.raises(CrossingError, match="markers"):
        crossings.write_table("new\n", doc)


def test_crossings_stay_out_of_the_signoff_configuration():
    names = {corner["name"] for corner in crossings.crossings(ROOT / crossings.CONFIG)}
    with open(ROOT / "signoff/letvo.limits.toml", "rb") as stream:
        specified = {corner["name"] for corner in tomllib.load(stream)["corner"]}
    assert names and not names & specified
    assert "crossings" not in (ROOT / "signoff/letvo.toml").read_text()
