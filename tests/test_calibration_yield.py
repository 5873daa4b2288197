import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from letvo import calibration_yield as bench
from letvo import model
from letvo.calibration import BenchError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = (ROOT / "tests" / "cases" / "sense_amp_devices.spice").read_text()
MISMATCH = """.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033
"""


# netlist and kit readers

def test_signal_devices_keep_the_signal_path_only():
    devices = bench.signal_devices(NETLIST)
    assert [device.name for device in devices] == ["X26", "X7", "X101", "X69"]
    inp = devices[0]
    assert (inp.kind, inp.gate, inp.width, inp.length) == ("nmos", "inp", 8e-6, pytest.approx(0.2e-6))
    assert inp.path == "n.xsense.x26.nsg13_lv_nmos"
    assert devices[2].path == "n.xsense.x101.nsg13_lv_pmos"
    assert devices[3].is_capacitor and not inp.is_capacitor


def test_signal_devices_fail_without_an_input_device():
    with pytest.raises(BenchError, match="inp or inn"):
        bench.signal_devices(NETLIST.replace(" inp x1 ", " nokit x1 ").replace(" inn x2 ", " nokit x2 "))
    with pytest.raises(BenchError, match="no subcircuit"):
        bench.signal_devices(NETLIST.replace("sense_amp", "nokit"))


def test_device_sigmas_follow_the_kits_area_law():
    coefficients = bench.kit_mismatch(MISMATCH)
    inp = bench.signal_devices(NETLIST)[0]
    threshold, factor = bench.device_sigmas(inp, coefficients)
    # 8 um by 0.2 um is 1.6 um2
    assert threshold == pytest.approx(0.0039 / math.sqrt(1.6))
    assert factor == pytest.approx(0.005 / math.sqrt(1.6))
    reset = bench.signal_devices(NETLIST)[2]
    assert bench.device_sigmas(reset, coefficients)[0] == pytest.approx(0.0022 / math.sqrt(0.065))


def test_kit_mismatch_fails_on_a_missing_coefficient():
    with pytest.raises(BenchError, match="pmos_factuo"):
        bench.kit_mismatch(MISMATCH.replace("pmos_factuo", "nokit"))


# figures

def parameter_figures(zero=-5.0, unit=1.0, shifts=None):
    figures = {"code_p0_mv": zero}
    for bit in range(5):
        figures[f"code_p{2**bit}_mv"] = zero - unit * 2**bit
        figures[f"code_n{2**bit}_mv"] = zero + unit * 2**bit
    figures.update(shifts or {})
    return figures


def test_weights_are_binary_of_the_largest_bit():
    zero, weights_p, weights_n = bench.weights(parameter_figures(unit=1.5))
    assert zero == -5.0
    assert weights_p == pytest.approx([1.5, 3, 6, 12, 24])
    assert weights_n == pytest.approx([1.5, 3, 6, 12, 24])
    figures = parameter_figures(unit=1.5)
    figures["code_p16_mv"] = -5.0 - 32.0
    figures["code_n1_mv"] = -5.0 + 1.0
    zero, weights_p, weights_n = bench.weights(figures)
    assert weights_p == pytest.approx([2, 4, 8, 16, 32])
    assert weights_n == pytest.approx([1.5, 3, 6, 12, 24])


def test_weights_catch_a_side_that_moves_the_wrong_way():
    figures = parameter_figures()
    figures["code_n4_mv"] = -9.0
    with pytest.raises(BenchError, match="wrong way"):
        bench.weights(figures)
    del figures["code_n4_mv"]
    with pytest.raises(BenchError, match="printed no code_n4_mv"):
        bench.weights(figures)


def test_offset_sigma_adds_the_terms_in_quadrature():
    coefficients = bench.kit_mismatch(MISMATCH)
    devices = bench.signal_devices(NETLIST)
    threshold = {device.name: bench.device_sigmas(device, coefficients)[0] for device in devices}
    # 10 mV on either input moves the trip point by 10 mV, the reset device by 1 mV, the rest nothing
    shifts = {"shift_x26_delvto_mv": 5.0, "shift_x7_delvto_mv": -15.0, "shift_x101_delvto_mv": -4.0,
              "shift_x69_delvto_mv": -5.0, "shift_x26_factuo_mv": -5.0, "shift_x7_factuo_mv": -5.0,
              "shift_x101_factuo_mv": -5.0}
    sigma, terms = bench.offset_sigma(parameter_figures(shifts=shifts), devices, coefficients)
    expected = math.sqrt(2 * (threshold["X26"] * 1e3) ** 2 + (0.1 * threshold["X101"] * 1e3) ** 2)
    assert sigma == pytest.approx(expected)
    assert terms["x7_delvto"] == pytest.approx(-threshold["X7"] * 1e3)
    assert "x69_factuo" not in terms


def test_noise_sigma_uses_the_models_band_integral():
    figures = {"white_noise_nv_per_rthz": 10.0, "flicker_corner_hz": 0.0, "band_edge_ghz": 1.0}
    assert bench.noise_sigma(figures) == pytest.approx(1e-8 * math.sqrt(1e9 - 100) * 1e3)
    with pytest.raises(BenchError, match="band_edge_ghz"):
        bench.noise_sigma({"white_noise_nv_per_rthz": 10.0, "flicker_corner_hz": 0.0})


def test_parse_figures_reads_echo_lines_and_rejects_nan():
    figures = bench.parse_figures("Note: x\ncode_p0_mv = -5.125\nunresolved_decisions = 0\n")
    assert figures == {"code_p0_mv": -5.125, "unresolved_decisions": 0.0}
    with pytest.raises(BenchError, match="nan"):
        bench.parse_figures("code_p0_mv = nan\n")


# yield

def test_yields_rise_with_votes_and_repeat():
    weights = model.binary_weights(2.0)
    first = bench.yields(-5.0, 6.0, weights, weights, 1.5, trials=2000)
    second = bench.yields(-5.0, 6.0, weights, weights, 1.5, trials=2000)
    assert first == second
    assert first[15][0] > first[1][0]
    assert first[15][1] < first[1][1]
    # noise-free with the offsets inside the range: every residual is under one step
    share, residual, mean_cycles, most_cycles = bench.yields(0.0, 3.0, weights, weights, 0.0, trials=2000)[15]
    assert share == 100.0 and residual < 2.0
    assert mean_cycles == 50.0 and most_cycles == 50
    # with noise some steps split and run past their 8th vote
    assert 50.0 < first[15][2] < first[15][3] <= 92
    # beyond the range the residual grows past the limit
    assert bench.yields(80.0, 1.0, weights, weights, 0.0, trials=200)[15][0] == 0.0


def test_parameter_control_alters_each_device_and_restores_it():
    devices = bench.signal_devices(NETLIST)
    text = "\n".join(bench.parameter_control(devices))
    assert "alter @n.xsense.x26.nsg13_lv_nmos[delvto] = 0.01" in text
    assert "alter @n.xsense.x26.nsg13_lv_nmos[delvto] = 0\n" in text
    assert "alter @n.xsense.x69.nsg13_lv_nmos[factuo]" not in text
    # eleven single-bit codes and seven shifts, each decision made again when a stop left pending ends it at once
    assert text.count("while high - low gt") == 11 + 7
    assert text.count("tran 10p 4n") == 2 * (11 + 7)
    assert text.count("if length(time) lt 2") == 11 + 7
    assert "echo code_n16_mv = $&code_n16_mv" in text


# decks

def test_decks_drive_each_trim_line_through_its_product_driver():
    text = bench.parameter_deck("header.lib", "netlist.spice", None, bench.signal_devices(NETLIST))
    assert "xdrv_p4 tp4_src trim_p4 vdd 0 trim_driver_8" in text
    assert "xdrv_n0 tn0_src trim_n0 vdd 0 trim_driver_1" in text
    assert not re.search(r"(?m)^x\S+ trim_[pn]\d .*sg13g2_", text)
    assert "../spice" not in text
    noise = bench.noise_deck("header.lib", "netlist.spice", None)
    assert "xdrv_noise_p3 lo_src noise_trim_p3 vdd 0 trim_driver_4" in noise
    assert "xdrv_n2 lo_src trim_n2 vdd 0 trim_driver_2" in noise


def test_prepare_needs_the_stages_of_the_trim_drivers_in_the_netlist(tmp_path):
    header = tmp_path / "header.lib"
    header.write_text("* models\n")
    netlist = tmp_path / "netlist.spice"
    blocks = ["column_ctrl", "precharge", "colmux", "write_driver", "sense_amp", "sr_latch", "code_hold"]
    netlist.write_text("".join(f".subckt {name} a b\n.ends {name}\n" for name in blocks))
    with pytest.raises(BenchError, match="no hold_inv, trim_stage_1, trim_stage_2, trim_stage_4, trim_stage_8"):
        bench.prepare(tmp_path, header, netlist, os.environ["PDK_ROOT"])


def test_bench_drivers_come_from_code_hold_around_its_stages(tmp_path):
    defined = {"hold_inv", "trim_stage_1", "trim_stage_8"}
    path = bench.bench_drivers(tmp_path, ["trim_driver_1", "trim_driver_8"], defined, None)
    text = path.read_text()
    assert bench.subcircuit_names(text) == {"trim_driver_1", "trim_driver_8"}
    assert "xstage in_b line vdd vss trim_stage_8" in text