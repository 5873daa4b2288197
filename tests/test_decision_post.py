import os
import subprocess
import sys
from pathlib import Path

import pytest

from letvo import decision_post
from letvo.decision_post import InputError

ROOT = Path(__file__).parent.parent
LOG = (Path(__file__).parent / "cases" / "decision_run.log").read_text()

# the case's decision times follow the model exactly, printed to six digits
TAU_PS = 5.0
GAIN = 1e-3
OFFSET_MV = -3.0
T_INT_PS = 80.0
SUPPLY = "1.2"


def post(folder, text, vdd=SUPPLY):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "letvo.decision_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, check=False)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        result[name] = float(value)
    return result


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# known log

def test_fit_returns_the_model_parameters(tmp_path):
    run = post(tmp_path, LOG)
    assert run.returncode == 0, run.stderr
    result = figures(run.stdout)
    assert set(result) == {"decision_tau_ps", "decision_gain", "decision_offset_mv", "decision_t_int_ps",
                           "model_decision_error_ps"}
    assert result["decision_tau_ps"] == pytest.approx(TAU_PS, abs=0.01)
    assert result["decision_gain"] == pytest.approx(GAIN, rel=0.01)
    assert result["decision_offset_mv"] == pytest.approx(OFFSET_MV, abs=0.01)
    assert result["decision_t_int_ps"] == pytest.approx(T_INT_PS, abs=1e-6)
    assert 0 <= result["model_decision_error_ps"] < 0.01


def test_swing_is_half_the_supply(tmp_path):
    # at twice the swing the same times need a gain twice as large
    run = post(tmp_path, LOG, vdd="2.4")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["decision_gain"] == pytest.approx(2 * GAIN, rel=0.01)


# broken logs

def test_truncated_log_fails(tmp_path):
    assert post(tmp_path / "half", LOG[:len(LOG) // 2]).returncode != 0
    without_note = LOG[:LOG.index(decision_post.CLOSING_NOTE)]
    run = post(tmp_path / "no_note", without_note)
    assert run.returncode != 0
    assert "closing note" in run.stderr


def test_garbled_figure_fails(tmp_path):
    run = post(tmp_path / "number", replaced(LOG, "decision_p15_ps = 132.072", "decision_p15_ps = 13#.072"))
    assert run.returncode != 0
    assert "decision_p15_ps" in run.stderr
    run = post(tmp_path / "value", replaced(LOG, "decision_p15_ps = 132.072", "decision_p15_ps ="))
    assert run.returncode != 0
    assert "decision_p15_ps" in run.stderr
    assert post(tmp_path / "nan", replaced(LOG, "integration_n10_ps = 79.7", "integration_n10_ps = nan")).returncode != 0


def test_figure_printed_twice_fails(tmp_path):
    run = post(tmp_path, replaced(LOG, "t_decision_ns", "decision_n60_ps = 126.308\nt_decision_ns"))
    assert run.returncode != 0
    assert "twice" in run.stderr


def test_missing_log_or_supply_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "empty"), SIGNOFF_VDD=SUPPLY)
    run = subprocess.run([sys.executable, "-m", "letvo.decision_post"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_VDD", None)
    (tmp_path / "run.log").write_text(LOG)
    run = subprocess.run([sys.executable, "-m", "letvo.decision_post"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, check=False)
    assert run.returncode != 0


def test_failed_fit_fails(tmp_path):
    # times that grow with the split have no positive tau
    text = LOG
    for name, value in (("p60", "125.808"), ("n60", "126.308"), ("p15", "132.072"), ("n15", "134.099"),
                        ("p10", "133.699"), ("n10", "136.794")):
        text = replaced(text, f"decision_{name}_ps = {value}", f"decision_{name}_ps = {100 + int(name[1:])}")
    text = replaced(text, "decision_p30_ps = 129.041", "decision_p30_ps = 130")
    text = replaced(text, "decision_n30_ps = 130.044", "decision_n30_ps = 130")
    text = replaced(text, "t_decision_ns = 0.130044", "t_decision_ns = 0.13")
    run = post(tmp_path, text)
    assert run.returncode != 0
    assert "fit" in run.stderr


# the judged figure and the split's sign

def test_worse_sense_decision_in_both_orders(tmp_path):
    assert decision_post.worse_decision_ps(decision_post.read_figures(LOG)) == pytest.approx(130.044)
    swapped = replaced(LOG, "decision_p30_ps = 129.041", "decision_p30_ps = @")
    swapped = replaced(swapped, "decision_n30_ps = 130.044", "decision_n30_ps = 129.041")
    swapped = replaced(swapped, "decision_p30_ps = @", "decision_p30_ps = 130.044")
    assert decision_post.worse_decision_ps(decision_post.read_figures(swapped)) == pytest.approx(130.044)
    assert post(tmp_path / "swapped", swapped).returncode == 0


def test_faster_sense_decision_as_figure_fails(tmp_path):
    text = replaced(LOG, "t_decision_ns = 0.130044", "t_decision_ns = 0.129041")
    with pytest.raises(InputError, match="slower"):
        decision_post.worse_decision_ps(decision_post.read_figures(text))
    assert post(tmp_path, text).returncode != 0


def test_swapped_split_sign_fails(tmp_path):
    text = replaced(LOG, "split_p15_mv = 15", "split_p15_mv = -15")
    text = replaced(text, "split_n15_mv = -15", "split_n15_mv = 15")
    with pytest.raises(InputError, match="split_p15_mv"):
        decision_post.decisions(decision_post.read_figures(text))
    assert post(tmp_path, text).returncode != 0


def test_split_short_of_its_name_fails():
    text = replaced(LOG, "split_n60_mv = -60", "split_n60_mv = -30")
    with pytest.raises(InputError, match="split_n60_mv"):
        decision_post.decisions(decision_post.read_figures(text))
