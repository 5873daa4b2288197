import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from letvo import column_post, measure
from letvo.column_post import Cycle, InputError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
DECK = (CASES / "column_tiny.sp").read_text()
SCHEDULE = (CASES / "column_schedule.csv").read_text()

# exact answers of the test waveforms
BIT_ERRORS = 0
CAL_CYCLES = 4
READ_CURRENT_UA = (20.0 * 20 + 40.0 * 10) / 30


def simulate(folder, replacements=()):
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK
    for old, new in replacements:
        assert old in deck
        deck = deck.replace(old, new)
    (folder / "column_tiny.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "column_tiny.sp"], cwd=folder,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "column.raw"


def schedule(folder, text=SCHEDULE):
    path = folder / "schedule.csv"
    path.write_text(text)
    return path


def post(folder, schedule_path, vdd="1.2", raw=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    command = [sys.executable, "-m", "letvo.column_post", "--schedule", str(schedule_path)]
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
    folder = tmp_path_factory.mktemp("column")
    simulate(folder)
    return folder


# known waveforms

def test_three_figures_exactly(good_run):
    result = column_post.measure_column(good_run / "column.raw", schedule(good_run), 1.2)
    assert result == {"bit_errors": BIT_ERRORS, "cal_cycles": CAL_CYCLES,
                      "read_current_ua": pytest.approx(READ_CURRENT_UA, rel=1e-9)}


def test_command_prints_three_lines(good_run):
    run = post(good_run, schedule(good_run))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["bit_errors", "cal_cycles", "read_current_ua"]
    assert figures(run.stdout) == {"bit_errors": BIT_ERRORS, "cal_cycles": CAL_CYCLES,
                                   "read_current_ua": pytest.approx(READ_CURRENT_UA, abs=1e-4)}


def test_ascii_raw_gives_the_same_figures(good_run):
    run = post(good_run, schedule(good_run), raw=good_run / "column_ascii.raw")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["read_current_ua"] == pytest.approx(READ_CURRENT_UA, abs=1e-4)


def test_supply_sets_the_threshold(good_run):
    result = column_post.measure_column(good_run / "column.raw", schedule(good_run), 1.32)
    assert result["bit_errors"] == 0
    # at 2.2 V the 1.2 V highs of the test waveforms fall in the unknown band
    result = column_post.measure_column(good_run / "column.raw", schedule(good_run), 2.2)
    assert result["bit_errors"] == 2


# bit errors

def test_flipped_bit_is_caught(good_run):
    flipped = SCHEDULE.replace("11,110,read,1,1,0", "11,110,read,1,1,1")
    run = post(good_run, schedule(good_run, flipped))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["bit_errors"] == 1


def test_every_bit_flipped(good_run):
    flipped = (SCHEDULE.replace("10,100,read,0,0,1", "10,100,read,0,0,0")
               .replace("11,110,read,1,1,0", "11,110,read,1,1,1")
               .replace("13,130,read,0,2,1", "13,130,read,0,2,0"))
    result = column_post.measure_column(good_run / "column.raw", schedule(good_run, flipped), 1.2)
    assert result["bit_errors"] == 3


def test_sampling_after_the_rising_edge_would_read_the_previous_decision(good_run):
    time, vectors = column_post.read_transient(good_run / "column.raw", ["v(dout)"])
    reads = [Cycle(10, 100.0, "read", 0, 0, 1), Cycle(11, 110.0, "read", 1, 1, 0), Cycle(13, 130.0, "read", 0, 2, 1)]
    early = [Cycle(read.cycle, read.start_ns - 5.0, read.op, read.sel, read.row, read.data) for read in reads]
    assert column_post.bit_errors(time, vectors["v(dout)"], reads, 1.2) == 0
    assert column_post.bit_errors(time, vectors["v(dout)"], early, 1.2) == 3


def test_unknown_level_is_an_error():
    time = np.array([0.0, 20e-9])
    reads = [Cycle(0, 0.0, "read", 0, 0, 0)]
    assert column_post.bit_errors(time, np.full(2, 0.1), reads, 1.2) == 0
    assert column_post.bit_errors(time, np.full(2, 0.6), reads, 1.2) == 1
    assert column_post.bit_errors(time, np.full(2, 0.4), reads, 1.2) == 1


def test_read_beyond_the_raw_is_an_error_and_fails_the_current(good_run):
    late = SCHEDULE + "15,150,read,1,3,0\n"
    run = post(good_run, schedule(good_run, late))
    assert run.returncode != 0
    assert figures(run.stdout) == {"bit_errors": 1, "cal_cycles": CAL_CYCLES}
    assert "read_current_ua" in run.stderr


# calibration cycles

def test_cal_cycles_count_from_release_to_busy_falling():
    time = np.linspace(0.0, 100e-9, 10001)
    clk = np.where((time % 10e-9) < 5e-9, 1.2, 0.0)
    rst_n = np.where(time > 22e-9, 1.2, 0.0)
    busy = np.where((time > 30.2e-9) & (time < 60.2e-9), 1.2, 0.0)
    assert measure.cal_cycles(time, clk, rst_n, busy, 1.2) == 4
    assert measure.cal_cycles(time, clk, rst_n, 1.2 - busy, 1.2) == 1


def test_cal_busy_never_falling_fails(tmp_path):
    raw = simulate(tmp_path, [("30.2n 1.2 60.1n 1.2 60.2n 0)", "30.2n 1.2)")])
    run = post(tmp_path, schedule(tmp_path), raw=raw)
    assert run.returncode != 0
    assert "cal_cycles" not in run.stdout
    assert "cal_cycles" in run.stderr


def test_reset_never_released_fails(tmp_path):
    raw = simulate(tmp_path, [("pwl(0 0 22n 0 22.2n 1.2)", "pwl(0 0 22n 0)")])
    run = post(tmp_path, schedule(tmp_path), raw=raw)
    assert run.returncode != 0
    assert "cal_cycles" not in run.stdout


# read current

def test_current_sign_and_windows():
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    branch = np.array([-10e-6, -10e-6, -30e-6, -30e-6])
    reads = [Cycle(0, 0.0, "read", 0, 0, 0), Cycle(2, 20.0, "read", 0, 0, 0)]
    assert column_post.read_current_ua(time, branch, reads) == pytest.approx(20.0)
    assert column_post.read_current_ua(time, branch, reads[1:]) == pytest.approx(30.0)


def test_no_reads_fails(good_run):
    text = "\n".join(line for line in SCHEDULE.splitlines() if ",read," not in line) + "\n"
    run = post(good_run, schedule(good_run, text))
    assert run.returncode != 0
    assert "bit_errors" not in run.stdout and "read_current_ua" not in run.stdout


# inputs that can't be measured

def test_truncated_raw_fails(good_run, tmp_path):
    blob = (good_run / "column.raw").read_bytes()
    (tmp_path / "column.raw").write_bytes(blob[:len(blob) // 2])
    run = post(tmp_path, schedule(tmp_path))
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_raw_fails(tmp_path):
    run = post(tmp_path, schedule(tmp_path))
    assert run.returncode != 0
    assert run.stdout == ""


def test_missing_vector_fails(tmp_path):
    raw = simulate(tmp_path, [("write column.raw v(clk) v(rst_n) v(cal_busy) v(dout) i(vcolumn)",
                               "write column.raw v(clk) v(rst_n) v(cal_busy) i(vcolumn)")])
    run = post(tmp_path, schedule(tmp_path), raw=raw)
    assert run.returncode != 0
    assert "v(dout)" in run.stderr


def test_missing_supply_fails(good_run):
    run = post(good_run, schedule(good_run), vdd=None)
    assert run.returncode != 0
    assert run.stdout == ""


@pytest.mark.parametrize("text", [
    "",
    "cycle,start,op,sel,row,data\n0,0,reset,,,\n",
    SCHEDULE + "15,150,refresh,,,\n",
    SCHEDULE + "15,150,read,0,16,1\n",
    SCHEDULE + "15,150,read,0,1,\n",
    SCHEDULE + "15,150,idle,0,,\n",
    SCHEDULE + "15,1.5e2x,idle,,,\n",
    SCHEDULE + "15,150,idle,,\n",
])
def test_bad_schedule_fails(tmp_path, text):
    with pytest.raises(InputError):
        column_post.read_schedule(schedule(tmp_path, text))
