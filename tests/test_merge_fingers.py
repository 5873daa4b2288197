import re
from pathlib import Path

import pytest

from layout import merge_fingers
from layout.merge_fingers import NetlistError, merge

CASE = Path(__file__).parent / "cases" / "merge_fingers_pair.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], params)
    return found


def test_fingers_of_a_pair_half_merge_with_their_junctions_on_the_right_nets():
    result = devices(merge(CASE.read_text()))
    terminals, params = result["X0"]
    assert "X1" not in result
    assert terminals == ["x1", "inp", "tail", "vss"]
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"

    # x1 is X0's drain and X1's source, the tail the other way round
    assert float(params["ad"]) == pytest.approx(0.76e-12)
    assert float(params["as"]) == pytest.approx(1.36e-12)
    assert float(params["pd"]) == pytest.approx(4.76e-6)
    assert float(params["ps"]) == pytest.approx(9.36e-6)


def test_capacitor_fingers_merge_across_a_continuation_line():
    terminals, params = devices(merge(CASE.read_text()))["X2"]
    assert terminals == ["line", "x1", "line", "vss"]
    assert float(params["w"]) == pytest.approx(0.3e-6)
    assert params["ng"] == "2"
    assert float(params["as"]) == pytest.approx(2.6e-12)
    assert float(params["l"].rstrip("u")) == pytest.approx(0.195)


def test_a_device_with_no_parallel_finger_and_every_capacitor_stay_as_written():
    text = merge(CASE.read_text())
    assert "X4 x1 tail vss vss sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.5u l=0.13u pre_layout=0" in text
    assert "Cw0 x1 vss 1.5f" in text
    assert "Cw1 x1 line 0.25f" in text
    assert len(re.findall(r"^X", text, re.M)) == 3


def test_a_different_gate_is_not_merged():
    text = CASE.read_text().replace("X1 tail inp x1", "X1 tail inn x1")
    result = devices(merge(text))
    assert float(result["X0"][1]["w"].rstrip("u")) == pytest.approx(2)
    assert "X1" in result


def test_fingers_of_another_multiplier_are_not_merged():
    text = CASE.read_text().replace("w=2u l=0.2u pre_layout=0\nX1", "w=2u l=0.2u m=2 pre_layout=0\nX1")
    result = devices(merge(text))
    assert result["X0"][1]["m"] == "2"
    assert float(result["X0"][1]["w"].rstrip("u")) == pytest.approx(2)
    assert "X1" in result


def test_an_unparsed_line_fails():
    text = CASE.read_text().replace("Cw1 x1 line 0.25f", "R1 x1 line 10")
    with pytest.raises(NetlistError, match="unparsed"):
        merge(text)


def test_a_truncated_netlist_fails(tmp_path):
    truncated = tmp_path / "truncated.spice"
    truncated.write_text(CASE.read_text().split("Cw0")[0])
    assert merge_fingers.main(["merge_fingers.py", str(truncated), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
