"""Clock gate and reset of the calibration logic, in Icarus."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "cases" / "letvo_cal_gate_tb.sv"
LOGIC = ROOT / "rtl" / "letvo_cal.sv"
EXPECTED = {
    "first_cal_cycles": 78,
    "first_gated_edges_after_done": 0,
    "first_code_changes_after_done": 0,
    "reset_busy": 1,
    "reset_code": 0,
    "second_cal_cycles": 78,
    "second_gated_edges_after_done": 0,
    "second_code_changes_after_done": 0,
}


def run_bench(folder, logic_text):
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    logic = folder / "letvo_cal.sv"
    logic.write_text(logic_text)
    build = subprocess.run(["iverilog", "-g2012", "-o", "gate.vvp", str(BENCH), str(logic)],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", "gate.vvp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return parse(run.stdout)


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif " = " in line:
            raise AssertionError(f"unparsed figure line: {line!r}")
    missing = sorted(set(EXPECTED) - set(figures))
    assert not missing, f"bench printed no {', '.join(missing)}"
    return figures


def test_gate_stops_clock_after_done_and_reset_reopens_it(tmp_path):
    assert run_bench(tmp_path, LOGIC.read_text()) == EXPECTED


def test_bench_sees_an_open_gate(tmp_path):
    # A deliberate test bug on a copy of the logic: the gate never shuts, so
    # the registers keep their clock after the code is final.
    text, count = re.subn(r"stopped <= done;", "stopped <= 1'b0;", LOGIC.read_text())
    assert count == 1
    figures = run_bench(tmp_path, text)
    assert figures["first_gated_edges_after_done"] == 50


def test_bench_sees_a_reset_that_leaves_the_gate_shut(tmp_path):
    # A deliberate test bug on a copy of the logic: reset no longer clears
    # done, which starts at zero once, so after a reset the gate shuts again at
    # the first falling edge and the second calibration ends after one cycle.
    text = LOGIC.read_text()
    text, count = re.subn(r"            done <= 1'b0;\n", "", text)
    assert count == 1
    text, count = re.subn(r"    logic       done;", "    logic       done = 1'b0;", text)
    assert count == 1
    figures = run_bench(tmp_path, text)
    assert figures["first_cal_cycles"] == 78
    assert figures["second_cal_cycles"] == 1


def test_parse_rejects_truncated_output():
    with pytest.raises(AssertionError, match="printed no"):
        parse("first_cal_cycles = 92\n")
