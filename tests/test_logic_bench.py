"""Command benches of the calibration logic: output readers and Icarus runs."""
import re
from pathlib import Path

import pytest

from letvo import icarus, logic_bench, logic_reset

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOGIC = ROOT / "rtl" / "letvo_cal.sv"


def read_bench(name):
    output = icarus.parse((CASES / name).read_text(), logic_bench.REQUIRED)
    logic_bench.check(output)
    return output


def read_reset(name):
    output = icarus.parse((CASES / name).read_text(), logic_reset.REQUIRED)
    logic_reset.check(output)
    return output


def printed_figures(text):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, re.MULTILINE)}


def planted(folder, pattern, replacement):
    text, count = re.subn(pattern, replacement, LOGIC.read_text())
    assert count == 1
    path = folder / "letvo_cal.sv"
    path.write_text(text)
    return path


# readers

def test_bench_output_gives_its_figures():
    output = read_bench("logic_bench_pass.txt")
    assert output.misses == []
    assert output.figures["failures"] == 0
    assert output.figures["cases"] == 4000
    assert output.figures["steps_with_7_ones"] == 105
    assert output.figures["steps_with_8_ones"] == 89
    assert output.figures["steps_of_8_votes"] == 20943


def test_bench_output_lists_its_misses():
    output = read_bench("logic_bench_two_misses.txt")
    assert output.figures["failures"] == 2
    assert [miss.split(":")[0] for miss in output.misses] == ["fail case 1004", "fail case 1008"]


def test_bench_output_without_failures_line_is_an_error():
    lines = (CASES / "logic_bench_pass.txt").read_text().splitlines()
    with pytest.raises(icarus.BenchError, match="printed no failures"):
        icarus.parse("\n".join(lines[1:]), logic_bench.REQUIRED)


def test_truncated_bench_output_is_an_error():
    lines = (CASES / "logic_bench_pass.txt").read_text().splitlines()
    with pytest.raises(icarus.BenchError, match="printed no"):
        icarus.parse("\n".join(lines[:3]), logic_bench.REQUIRED)


def test_figure_that_is_not_a_number_is_an_error():
    text = (CASES / "logic_bench_pass.txt").read_text().replace("failures = 0", "failures = none")
    with pytest.raises(icarus.BenchError, match="not understood"):
        icarus.parse(text, logic_bench.REQUIRED)


def test_figure_printed_twice_is_an_error():
    text = (CASES / "logic_bench_pass.txt").read_text() + "failures = 0\n"
    with pytest.raises(icarus.BenchError, match="second time"):
        icarus.parse(text, logic_bench.REQUIRED)


def test_lost_miss_lines_are_an_error():
    lines = (CASES / "logic_bench_two_misses.txt").read_text().splitlines()
    output = icarus.parse("\n".join(lines[1:]), logic_bench.REQUIRED)
    with pytest.raises(icarus.BenchError, match="1 failing cases are listed"):
        logic_bench.check(output)


def test_reset_output_gives_its_figures():
    output = read_reset("logic_reset_pass.txt")
    assert output.figures["unknown_outputs"] == 0
    assert output.figures["calibrations"] == 30
    assert output.figures["releases"] == 50


def test_reset_output_that_checked_nothing_is_an_error():
    text = (CASES / "logic_reset_pass.txt").read_text().replace("checked_cycles = 4946", "checked_cycles = 0")
    with pytest.raises(icarus.BenchError, match="no cycle"):
        logic_reset.check(icarus.parse(text, logic_reset.REQUIRED))


# command runs

def test_missing_simulator_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main(["--folder", str(tmp_path)]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_logic_that_does_not_compile_fails_the_command(tmp_path, capsys):
    logic = planted(tmp_path, r"endmodule", "endmodul")
    assert logic_reset.main(["--folder", str(tmp_path), "--logic", str(logic)]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_command_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_passes_the_logic(tmp_path, capsys):
    assert logic_bench.main(["--folder", str(tmp_path)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["failures"] == 0
    assert figures["cases"] > 0
    assert figures["steps_with_7_ones"] > 0


def test_bench_catches_a_swapped_sign(tmp_path, capsys):
    # A deliberate test bug on a copy of the logic: a majority of ones trims
    # the p side, which moves the offset away from zero.
    logic = planted(tmp_path, r"sign_next = majority;", "sign_next = !majority;")
    assert logic_bench.main(["--folder", str(tmp_path), "--logic", str(logic)]) == 0
    captured = capsys.readouterr()
    assert printed_figures(captured.out)["failures"] > 0
    assert "logic_bench: fail case " in captured.err


def test_reset_bench_passes_the_logic(tmp_path, capsys):
    assert logic_reset.main(["--folder", str(tmp_path)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["unknown_outputs"] == 0
    assert figures["wrong_codes"] == 0
    assert figures["wrong_cycles"] == 0


def test_reset_bench_catches_a_register_without_reset(tmp_path, capsys):
    # A deliberate test bug on a copy of the logic: reset leaves trim_p alone,
    # so it stays unknown from power-up until the sign step ends.
    logic = planted(tmp_path, r"            trim_p <= '0;\n", "")
    assert logic_reset.main(["--folder", str(tmp_path), "--logic", str(logic)]) == 0
    assert printed_figures(capsys.readouterr().out)["unknown_outputs"] > 0


def test_reset_bench_catches_counts_that_a_reset_leaves(tmp_path, capsys):
    # A deliberate test bug on a copy of the logic: the vote counts start at zero once and are cleared only at a
    # step end, so a reset inside a step leaves its votes to the sign step after it.
    text, count = re.subn(r"            ones <= '0;\n            zeros <= '0;\n", "", LOGIC.read_text())
    assert count == 1
    text, count = re.subn(r"    logic \[2:0\] ones;\n    logic \[2:0\] zeros;\n",
                          "    logic [2:0] ones = '0;\n    logic [2:0] zeros = '0;\n", text)
    assert count == 1
    logic = tmp_path / "letvo_cal.sv"
    logic.write_text(text)
    assert logic_reset.main(["--folder", str(tmp_path), "--logic", str(logic)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["unknown_outputs"] == 0
    assert figures["wrong_cycles"] > 0
