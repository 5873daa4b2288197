import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SUBCIRCUIT = ROOT / "spice" / "letvo_cal.spice"
LIBRARY = ROOT / "build" / "cosim" / "letvo_cal_cosim.so"

STEP_MV = 1.0
EDGE_NAMES = ["t_release", "t_edge1", "t_edge2", "t_edge50", "t_edge51", "t_busy_fall"]
BIT_NAMES = [f"v_trim_{side}{bit}" for side in "pn" for bit in range(5)]
MEASURE_NAMES = EDGE_NAMES + BIT_NAMES + ["v_busy_release", "half_supply"]

# ngspice reports these and still exits with status 0
LOG_FAULTS = [
    "d_cosim failed",
    "Cannot open shared library",
    "mismatched XSPICE/co-simulator",
    "Error",
    "failed!",
]

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def expected_code(offset_mv, step_mv):
    """Noiseless sign-magnitude search, returned as (trim_p, trim_n)."""
    def decision(trim_p, trim_n):
        return offset_mv + step_mv * (trim_p - trim_n) > 0

    sign = decision(0, 0)
    magnitude = 0
    for bit in range(4, -1, -1):
        trial = magnitude | (1 << bit)
        turned = decision(0, trial) if sign else decision(trial, 0)
        if turned == sign:
            magnitude = trial
    return (0, magnitude) if sign else (magnitude, 0)


def parse_measures(text, names=MEASURE_NAMES):
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name} has no number: {value!r}") from None
        if not math.isfinite(number):
            raise MeasureError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing measures: " + ", ".join(missing))
    return found


def log_faults(text):
    return [line.strip() for line in text.splitlines() if any(fault in line for fault in LOG_FAULTS)]


def decode_code(measures):
    supply = 2 * measures["half_supply"]
    code = {}
    for side in "pn":
        value = 0
        for bit in range(5):
            level = measures[f"v_trim_{side}{bit}"] / supply
            if 0.1 < level < 0.9:
                raise MeasureError(f"trim_{side}{bit} is between rails at {level:.2f} of the supply")
            if level >= 0.9:
                value |= 1 << bit
        code[side] = value
    return code["p"], code["n"]


def timing_faults(measures):
    faults = []
    edges = [measures[name] for name in ("t_release", "t_edge1", "t_edge2", "t_edge50", "t_edge51")]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        faults.append("edges out of order")
    if measures["v_busy_release"] < 1.8 * measures["half_supply"]:
        faults.append("cal_busy is not high at the release of rst_n")
    if not measures["t_edge50"] < measures["t_busy_fall"] < measures["t_edge51"]:
        faults.append("cal_busy does not fall between edges 50 and 51")
    return faults


# checks on known text

KNOWN_LOG = """\
t_release           =  3.610897e-08
t_edge1             =  4.007095e-08
t_edge2             =  5.007089e-08
t_edge50            =  5.300709e-07
t_edge51            =  5.400709e-07
v_busy_release      =  1.200000e+00
t_busy_fall         =  5.302970e-07
v_trim_p0           =  5.915810e-08
v_trim_p1           =  5.915810e-08
v_trim_p2           =  5.915810e-08
v_trim_p3           =  5.915810e-08
v_trim_p4           =  5.915810e-08
v_trim_n0           =  1.200000e+00
v_trim_n1           =  5.915810e-08
v_trim_n2           =  1.200000e+00
v_trim_n3           =  1.200000e+00
v_trim_n4           =  5.915810e-08
half_supply = 0.6
"""


def test_expected_code_known_offsets():
    assert expected_code(13.3, STEP_MV) == (0, 13)
    assert expected_code(-21.7, STEP_MV) == (21, 0)
    assert expected_code(-0.4, STEP_MV) == (0, 0)
    assert expected_code(40.0, STEP_MV) == (0, 31)


def test_known_log_passes():
    measures = parse_measures(KNOWN_LOG)
    assert timing_faults(measures) == []
    assert decode_code(measures) == (0, 13)


def test_bit_order_is_not_reversed():
    # 13 read msb first would be 22
    measures = parse_measures(KNOWN_LOG)
    assert decode_code(measures) != (0, 22)
    assert decode_code(measures)[1] == 0b01101


def test_busy_low_in_reset_or_early_fall_fails():
    measures = parse_measures(KNOWN_LOG)
    low = dict(measures, v_busy_release=0.0)
    early = dict(measures, t_busy_fall=measures["t_edge1"] + 0.2e-9)
    assert timing_faults(low) == ["cal_busy is not high at the release of rst_n"]
    assert timing_faults(early) == ["cal_busy does not fall between edges 50 and 51"]


def test_busy_one_edge_late_or_early_fails():
    measures = parse_measures(KNOWN_LOG)
    late = dict(measures, t_busy_fall=measures["t_edge51"] + 0.2e-9)
    early = dict(measures, t_busy_fall=measures["t_edge50"] - 9.8e-9)
    assert timing_faults(late) == ["cal_busy does not fall between edges 50 and 51"]
    assert timing_faults(early) == ["cal_busy does not fall between edges 50 and 51"]


def test_swapped_clock_edges_fail():
    measures = parse_measures(KNOWN_LOG)
    measures["t_edge50"], measures["t_edge51"] = measures["t_edge51"], measures["t_edge50"]
    assert "edges out of order" in timing_faults(measures)


def test_truncated_log_fails():
    truncated = KNOWN_LOG[: KNOWN_LOG.index("v_trim_n2")]
    with pytest.raises(MeasureError, match="missing"):
        parse_measures(truncated)


def test_garbled_log_fails():
    with pytest.raises(MeasureError, match="no number"):
        parse_measures(KNOWN_LOG.replace("5.302970e-07", "5.30#970e-07"))
    with pytest.raises(MeasureError, match="twice"):
        parse_measures(KNOWN_LOG + "t_edge1 = 4.0e-08\n")
    with pytest.raises(MeasureError, match="not finite"):
        parse_measures(KNOWN_LOG.replace("5.302970e-07", "nan"))


def test_output_between_rails_fails():
    measures = parse_measures(KNOWN_LOG)
    measures["v_trim_n2"] = 0.6
    with pytest.raises(MeasureError, match="between rails"):
        decode_code(measures)


def test_cosim_load_failure_is_seen():
    text = ("Instance: a.xcal.acal   Message: d_cosim failed to load simulation binary "
            "/nokit/letvo_cal_cosim.so.\n" + KNOWN_LOG)
    assert log_faults(text)
    assert log_faults(KNOWN_LOG) == []


# co-simulation

@pytest.fixture(scope="module")
def library():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert shutil.which("verilator"), "verilator is not on PATH"
    build = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    assert LIBRARY.is_file(), f"{LIBRARY} was not built"
    return LIBRARY


def kit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = Path(pdk_root) / "ihp-sg13g2"
    assert kit.is_dir(), f"{kit} is missing"
    return kit


def run_deck(folder, offset_mv):
    kit = kit_path()
    models = kit / "libs.tech" / "ngspice"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice"

    # the kit's own init file reads $PDK, which may name another kit
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"setcs sourcepath = ( $sourcepath {models / 'models'} {cells} )\n"
        f"osdi '{models / 'osdi' / 'psp103.osdi'}'\n"
        f"osdi '{models / 'osdi' / 'psp103_nqs.osdi'}'\n"
    )
    subcircuit = folder / "letvo_cal.spice"
    subcircuit.write_text(SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT)))

    deck = DECK.read_text()
    deck, count = re.subn(r"(?m)^\.param offset=\S+$", f".param offset={offset_mv}m", deck)
    assert count == 1, "offset parameter not found in the deck"
    deck = deck.replace("$ROOT/spice/letvo_cal.spice", str(subcircuit)).replace("$ROOT", str(ROOT))
    (folder / "cosim_smoke.sp").write_text(deck)

    run = subprocess.run(["ngspice", "-b", "cosim_smoke.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    assert run.returncode == 0, log[-3000:]
    assert log_faults(log) == [], "\n".join(log_faults(log))
    return parse_measures(run.stdout)


@pytest.mark.parametrize("offset_mv", [13.3, -21.7])
def test_cosim_calibrates(library, tmp_path, offset_mv):
    measures = run_deck(tmp_path, offset_mv)
    assert timing_faults(measures) == []
    assert decode_code(measures) == expected_code(offset_mv, STEP_MV)
