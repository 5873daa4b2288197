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
READ_CURRENT_COLUMN_UA = (20.0 * 20 + 40.0 * 10) / 30
# the header copy's 5 nA
READ_CURRENT_LOGIC_UA = 0.005
SPLIT_AT_SENSE_MV = 30.0
DOUT_MARGIN_NS = 1.98
FIGURES = {"bit_errors": BIT_ERRORS, "cal_cycles": CAL_CYCLES, "read_current_column_ua": READ_CURRENT_COLUMN_UA,
           "read_current_logic_ua": READ_CURRENT_LOGIC_UA,
           "read_current_ua": READ_CURRENT_COLUMN_UA + READ_CURRENT_LOGIC_UA,
           "split_at_sense_mv": SPLIT_AT_SENSE_MV, "dout_margin_ns": DOUT_MARGIN_NS}
WRITE_LINE = "write column.raw v(clk) v(rst_n) v(cal_busy) v(dout) i(vcolumn) i(vswitch) v(xcolumn.sae)"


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

def test_every_figure_exactly(good_run):
    result = column_post.measure_column(good_run / "column.raw", schedule(good_run), 1.2)
    assert result == {name: pytest.approx(value, rel=1e-9) for name, value in FIGURES.items()}


def test_command_prints_every_figure(good_run):
    run = post(good_run, schedule(good_run))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(FIGURES)
    assert figures(run.stdout) == {name: pytest.approx(value, abs=1e-4) for name, value in FIGURES.items()}


def test_ascii_raw_gives_the_same_figures(good_run):
    run = post(good_run, schedule(good_run), raw=good_run / "column_ascii.raw")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["read_current_column_ua"] == pytest.approx(READ_CURRENT_COLUMN_UA, abs=1e-4)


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
    for name in ("read_current_column_ua", "read_current_logic_ua", "read_current_ua", "split_at_sense_mv",
                 "dout_margin_ns"):
        assert name in run.stderr


# logic current

def test_logic_current_follows_the_header_copy(tmp_path):
    raw = simulate(tmp_path, [("iswitch switch 0 5n", "iswitch switch 0 pwl(0 5n 99.9n 5n 100n 8n)")])
    result = column_post.measure_column(raw, schedule(tmp_path), 1.2)
    assert result["read_current_logic_ua"] == pytest.approx(0.008, rel=1e-6)
    assert result["read_current_ua"] == pytest.approx(READ_CURRENT_COLUMN_UA + 0.008, rel=1e-9)


def test_missing_header_current_fails(tmp_path):
    raw = simulate(tmp_path, [(WRITE_LINE, WRITE_LINE.replace(" i(vswitch)", ""))])
    run = post(tmp_path, schedule(tmp_path), raw=raw)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "vswitch" in run.stderr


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
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == ["cal_cycles"]


# split at sense enable and dout margin

def clock_and_reads(starts, data):
    time = np.linspace(0.0, 10e-9 * (len(starts) + 1), 2000 * (len(starts) + 1) + 1)
    clk = np.where((time % 10e-9) < 5e-9, 1.2, 0.0)
    reads = [Cycle(index, start, "read", 0, 0, bit) for index, (start, bit) in enumerate(zip(starts, data))]
    return time, clk, reads


def step(time, moments_ns, levels, first):
    values = np.full_like(time, first)
    for moment, level in zip(moments_ns, levels):
        values[time >= moment * 1e-9] = level
    return values


def test_split_is_taken_when_sense_enable_rises_not_when_it_falls(good_run):
    time, vectors = column_post.read_transient(good_run / "column.raw", column_post.VECTORS)
    reads = [cycle for cycle in column_post.read_schedule(schedule(good_run)) if cycle.op == "read"]
    rising = column_post.split_at_sense_mv(time, vectors["v(clk)"], vectors["v(xcolumn.sae)"],
                                           vectors["v(xcolumn.dl)"], vectors["v(xcolumn.dlb)"], reads, 1.2)
    assert rising == pytest.approx(SPLIT_AT_SENSE_MV, abs=1e-9)
    falling = column_post.split_at_sense_mv(time, vectors["v(clk)"], 1.2 - vectors["v(xcolumn.sae)"],
                                            vectors["v(xcolumn.dl)"], vectors["v(xcolumn.dlb)"], reads, 1.2)
    assert falling == pytest.approx(0.0, abs=1e-9)


def test_split_of_the_wrong_sign_is_negative(good_run):
    time, vectors = column_post.read_transient(good_run / "column.raw", column_post.VECTORS)
    reads = [cycle for cycle in column_post.read_schedule(schedule(good_run)) if cycle.op == "read"]
    swapped = column_post.split_at_sense_mv(time, vectors["v(clk)"], vectors["v(xcolumn.sae)"],
                                            vectors["v(xcolumn.dlb)"], vectors["v(xcolumn.dl)"], reads, 1.2)
    assert swapped == pytest.approx(-100.0, abs=1e-9)


@pytest.mark.parametrize("splits, expected", [((0.08, 0.02), 20.0), ((0.02, 0.08), 20.0)])
def test_split_picks_the_smallest_in_either_order(splits, expected):
    time, clk, reads = clock_and_reads([0.0, 10.0], [1, 0])
    sae = step(time, [5.5, 10.0, 15.5, 20.0], [1.2, 0.0, 1.2, 0.0], 0.0)
    dl = step(time, [2.0, 9.0, 12.0], [1.2, 1.2, 1.2 - splits[1]], 1.2)
    dlb = step(time, [2.0, 9.0], [1.2 - splits[0], 1.2], 1.2)
    assert column_post.split_at_sense_mv(time, clk, sae, dl, dlb, reads, 1.2) == pytest.approx(expected)


def test_sense_enable_after_the_next_clock_edge_fails():
    time, clk, reads = clock_and_reads([0.0], [1])
    sae = step(time, [10.5], [1.2], 0.0)
    flat = np.full_like(time, 1.2)
    with pytest.raises(measure.MeasureError, match="sense enable"):
        column_post.split_at_sense_mv(time, clk, sae, flat, flat - 0.1, reads, 1.2)


@pytest.mark.parametrize("changes, expected", [((6.0, 18.0), 2.0), ((8.0, 16.0), 2.0)])
def test_dout_margin_picks_the_smallest_in_either_order(changes, expected):
    time, clk, reads = clock_and_reads([0.0, 10.0], [1, 0])
    dout = step(time, changes, [1.2, 0.0], 0.0)
    assert column_post.dout_margin_ns(time, clk, dout, reads, 1.2) == pytest.approx(expected, abs=0.01)


def test_dout_after_its_sampling_edge_gives_a_negative_margin(tmp_path):
    raw = simulate(tmp_path, [("138n 0 138.1n 1.2", "141n 0 141.1n 1.2")])
    result = column_post.measure_column(raw, schedule(tmp_path), 1.2)
    assert result["dout_margin_ns"] == pytest.approx(140.05 - 141.07, abs=1e-6)


def test_dout_margin_is_taken_at_the_rising_edge_not_the_falling_one():
    time, clk, reads = clock_and_reads([0.0], [1])
    dout = step(time, [7.0], [1.2], 0.0)
    assert column_post.dout_margin_ns(time, clk, dout, reads, 1.2) == pytest.approx(3.0, abs=0.01)


def test_dout_that_stays_wrong_fails():
    time, clk, reads = clock_and_reads([0.0], [1])
    with pytest.raises(measure.MeasureError):
        column_post.dout_margin_ns(time, clk, np.zeros_like(time), reads, 1.2)


def test_run_that_stops_before_the_last_sampling_edge_fails(tmp_path):
    raw = simulate(tmp_path, [("tran 0.05n 150n", "tran 0.05n 139.5n")])
    run = post(tmp_path, schedule(tmp_path), raw=raw)
    assert run.returncode != 0
    for name in ("split_at_sense_mv", "dout_margin_ns"):
        assert name not in run.stdout and name in run.stderr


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
    raw = simulate(tmp_path, [(WRITE_LINE, WRITE_LINE.replace(" v(dout)", ""))])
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
