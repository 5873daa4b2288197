"""The calibration bench's offset search in Icarus, around an amplifier whose trip point follows its last decision."""
import shutil
import subprocess
from pathlib import Path

import pytest

from letvo import calibration
from letvo.calibration import BenchError

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "benches" / "offset_search.sv"
BENCH = ROOT / "tests" / "cases" / "offset_search_tb.sv"
UNIT_MV = 1 / 16


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    path = tmp_path_factory.mktemp("search") / "search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(SEARCH), str(BENCH)], check=True, timeout=120)
    return path


def reads(image, before_zero, before_one, largest_bit, after_zero, after_one):
    """The reads of one run, in mV, as the bench's cycles; trip points are given in 1/16 mV."""
    arguments = {"before_zero": before_zero, "before_one": before_one, "largest_bit": largest_bit,
                 "after_zero": after_zero, "after_one": after_one}
    run = subprocess.run(["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in arguments.items()],
                         capture_output=True, text=True, timeout=60, check=True)
    cycles = []
    for line in run.stdout.splitlines():
        if not line.startswith("read "):
            continue
        index, rst_n, en, busy, forced, trial, side, split, decision = (int(word) for word in line.split()[1:])
        cycles.append(calibration.Cycle(index * 10e-9, rst_n, en, busy, 0, trial, side, split * UNIT_MV, decision,
                                        0, forced))
    return cycles


def phases(cycles):
    """Reads before trim, with the largest bit forced, and after calibration."""
    before = [cycle for cycle in cycles if not cycle.rst_n and not cycle.forced]
    largest = [cycle for cycle in cycles if not cycle.rst_n and cycle.forced]
    first_after = next(index for index, cycle in enumerate(cycles) if not cycle.cal_busy)
    return before, largest, cycles[first_after + 1:]


def trips(cycles):
    before, largest, after = phases(cycles)
    found = calibration.search_trials(before, "before trim")
    assert not found[1]
    offset_before = calibration.bracket(found[0], 0).trip_mv
    found = calibration.search_trials(largest, "with the largest bit forced")
    assert not found[1]
    offset_largest = calibration.bracket(found[0], 0, calibration.MSB_RESOLUTION_MV).trip_mv
    found = calibration.search_trials(after, "after calibration")
    after_trips = {side: calibration.bracket(found[side], side).trip_mv for side in (0, 1)}
    return offset_before, offset_largest, after_trips, len(after)


@pytest.mark.parametrize("before, largest_bit, after_zero, hysteresis", [
    (33.3, 300.2, -10.4, 1.5),
    (-150.7, 180.4, 20.2, -2.7),
    (0.4, 490.0, 0.6, 0.0),
    (-3.2, 200.1, -120.3, 3.1),
    (250.5, 540.0, 119.6, -3.0),
])
def test_search_finds_every_trip_point(image, before, largest_bit, after_zero, hysteresis):
    cycles = reads(image, before, before + 0.4, largest_bit, after_zero, after_zero + hysteresis)
    offset_before, offset_largest, after_trips, after_reads = trips(cycles)
    side = 1 if before >= 0 else -1
    assert offset_before == pytest.approx(before * UNIT_MV, abs=UNIT_MV / 2)
    assert offset_largest == pytest.approx((before - side * largest_bit) * UNIT_MV, abs=0.125)
    assert after_trips[0] == pytest.approx(after_zero * UNIT_MV, abs=UNIT_MV / 2)
    assert after_trips[1] == pytest.approx((after_zero + hysteresis) * UNIT_MV, abs=UNIT_MV / 2)
    # both searches after calibration from the conditioning read: 8 and 5 trials, conditioning only at the end
    assert after_reads <= 20


def test_trials_after_calibration_follow_their_own_side(image):
    cycles = reads(image, 33.3, 34.1, 300.2, -10.4, -8.9)
    after = phases(cycles)[2]
    for previous, cycle in zip(after, after[1:]):
        if cycle.trial:
            assert cycle.side == previous.decision


def test_hysteresis_beyond_the_window_fails_the_bench(image):
    cycles = reads(image, 33.3, 34.1, 300.2, -10.4, -10.4 + 24)
    with pytest.raises(BenchError):
        trips(cycles)


def test_offset_outside_the_window_after_calibration_fails_the_bench(image):
    cycles = reads(image, 33.3, 34.1, 300.2, 140.0, 140.5)
    with pytest.raises(BenchError, match="outside the search range"):
        trips(cycles)


def test_largest_bit_outside_its_window_fails_the_bench(image):
    cycles = reads(image, 33.3, 34.1, 40.0, -10.4, -8.9)
    with pytest.raises(BenchError, match="outside the search range"):
        trips(cycles)
