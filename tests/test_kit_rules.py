import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = ROOT / "tests" / "cases"

FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+)$")

# the case's boxes in um, written as one top cell at 1 nm
BUILD_GDS = """
import sys
import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("kit_case")
for line in open(sys.argv[1]):
    words = line.split()
    if not words or words[0].startswith("#"):
        continue
    layer, datatype = (int(part) for part in words[0].split("/"))
    box = db.DBox(*(float(word) for word in words[1:5]))
    cell.shapes(layout.layer(layer, datatype)).insert(box)
layout.write(sys.argv[2])
"""


@pytest.fixture(scope="module")
def python_exe():
    path = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    try:
        subprocess.run([path, "-c", "import klayout.db"], check=True, capture_output=True)
    except (OSError, subprocess.CalledProcessError):
        pytest.fail(f"PYTHON_EXE ({path}) must be a Python with the klayout module")
    return path


def build(python_exe, case_text, gds):
    text = gds.with_suffix(".txt")
    text.write_text(case_text)
    subprocess.run([python_exe, "-c", BUILD_GDS, str(text), str(gds)], check=True)
    return gds


def check(python_exe, gds, *cell):
    result = subprocess.run([python_exe, str(SCRIPT), str(gds), *cell], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def run_case(python_exe, tmp_path, name):
    gds = build(python_exe, (CASES / f"{name}.txt").read_text(), tmp_path / f"{name}.gds")
    return check(python_exe, gds)


# latch-up

@pytest.mark.parametrize("name, worst, status", [
    ("kit_rules_lub_pass", math.hypot(17, 1), 0),
    ("kit_rules_lub_fail", 26.0, 1),
    ("kit_rules_lub_two_areas", math.hypot(12, 13), 0),
    ("kit_rules_lub_ring", 12.0, 0),
])
def test_lub_worst_distance(python_exe, tmp_path, name, worst, status):
    result, figures = run_case(python_exe, tmp_path, name)
    assert result.returncode == status, result.stdout + result.stderr
    assert figures["lub_worst_distance_um"] == pytest.approx(worst, abs=0.005)
    assert figures["lub_limit_um"] == 20


def test_lub_two_areas_in_reverse_order(python_exe, tmp_path):
    lines = (CASES / "kit_rules_lub_two_areas.txt").read_text().splitlines()
    gds = build(python_exe, "\n".join(reversed(lines)) + "\n", tmp_path / "reversed.gds")
    result, figures = check(python_exe, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_worst_distance_um"] == pytest.approx(math.hypot(12, 13), abs=0.005)


def test_lub_well_tap_is_not_judged(python_exe, tmp_path):
    result, figures = run_case(python_exe, tmp_path, "kit_rules_lub_well")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["lub_worst_distance_um"] == 0
    assert "no N+ active outside an NWell" in result.stdout


def test_lub_without_tie_is_an_error(python_exe, tmp_path):
    result, figures = run_case(python_exe, tmp_path, "kit_rules_lub_no_tie")
    assert result.returncode == 2
    assert "no substrate tie" in result.stderr
    assert "kit rules pass" not in result.stdout


# wide-line spacing

@pytest.mark.parametrize("name, layer, count", [
    ("kit_rules_wide_metal1_pass", "metal1", 0),
    ("kit_rules_wide_metal1_fail", "metal1", 1),
    ("kit_rules_wide_metal2_pass", "metal2", 0),
    ("kit_rules_wide_metal2_fail", "metal2", 1),
    ("kit_rules_wide_narrow", "metal1", 0),
    ("kit_rules_wide_short_run", "metal1", 0),
    ("kit_rules_wide_metal3_large", "metal3", 1),
    ("kit_rules_wide_topmetal2", "topmetal2", 1),
])
def test_wide_spacing(python_exe, tmp_path, name, layer, count):
    result, figures = run_case(python_exe, tmp_path, name)
    assert result.returncode == (1 if count else 0), result.stdout + result.stderr
    assert figures[f"wide_spacing_violations_{layer}"] == count
    assert figures["wide_spacing_violations"] == count


def test_wide_spacing_place(python_exe, tmp_path):
    result, figures = run_case(python_exe, tmp_path, "kit_rules_wide_metal1_fail")
    assert "metal1 space 0.200 um beside a wide line at (0.600, 2.500) um, needs 0.22 um" in result.stdout


# unreadable input

def test_truncated_gds_fails(python_exe, tmp_path):
    gds = build(python_exe, (CASES / "kit_rules_lub_pass.txt").read_text(), tmp_path / "whole.gds")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    result, figures = check(python_exe, truncated)
    assert result.returncode == 2
    assert "kit rules pass" not in result.stdout


@pytest.mark.parametrize("content", [None, b"", b"not a stream file\n"])
def test_missing_or_foreign_file_fails(python_exe, tmp_path, content):
    gds = tmp_path / "cell.gds"
    if content is not None:
        gds.write_bytes(content)
    result, figures = check(python_exe, gds)
    assert result.returncode == 2
    assert result.stderr.startswith("error:")


def test_missing_cell_fails(python_exe, tmp_path):
    gds = build(python_exe, (CASES / "kit_rules_lub_pass.txt").read_text(), tmp_path / "cell.gds")
    result, figures = check(python_exe, gds, "sense_amp")
    assert result.returncode == 2
    assert "no cell sense_amp" in result.stderr
