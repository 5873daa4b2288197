import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from letvo.raw import RawFileError, read_transient

CASES = Path(__file__).parent / "cases"
MARK = b"Binary:\n"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "column_tiny.sp", folder)
    run = subprocess.run(["ngspice", "-b", "column_tiny.sp"], cwd=folder,
                         capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "column.raw", folder / "column_ascii.raw"


def binary_parts(path):
    blob = path.read_bytes()
    start = blob.index(MARK) + len(MARK)
    header = blob[:start]
    points = int(re.search(rb"No\. Points:\s*(\d+)", header).group(1))
    data = np.frombuffer(blob[start:], dtype="<f8").reshape(points, -1).copy()
    return header, data


def write(path, header, data):
    path.write_bytes(header + data.astype("<f8").tobytes())
    return path


# good files

def test_binary_and_ascii_give_the_same_waveforms(raws):
    binary, ascii_file = raws
    time, vectors = read_transient(binary)
    ascii_time, ascii_vectors = read_transient(ascii_file)
    assert time.size > 100
    assert np.allclose(time, ascii_time, rtol=1e-12, atol=0)
    for name in ("v(clk)", "v(rst_n)", "v(cal_busy)", "v(dout)", "i(vcolumn)"):
        assert np.allclose(vectors[name], ascii_vectors[name], rtol=1e-12, atol=1e-18)


def test_known_values_and_both_spellings(raws):
    time, vectors = read_transient(raws[0], ["V(RST_N)", "vcolumn#branch", "clk"])
    assert set(vectors) == {"v(rst_n)", "vcolumn#branch", "clk"}
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(150e-9, rel=1e-12)
    assert np.interp(10e-9, time, vectors["v(rst_n)"]) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(100e-9, time, vectors["v(rst_n)"]) == pytest.approx(1.2, rel=1e-12)
    # ngspice's sign: current into the + terminal, so a load reads negative
    assert np.interp(50e-9, time, vectors["vcolumn#branch"]) == pytest.approx(-50e-6, rel=1e-9)
    assert np.interp(110e-9, time, vectors["vcolumn#branch"]) == pytest.approx(-20e-6, rel=1e-9)
    assert np.interp(2.5e-9, time, vectors["clk"]) == pytest.approx(1.2, rel=1e-12)
    assert np.interp(7.5e-9, time, vectors["clk"]) == pytest.approx(0.0, abs=1e-12)


def test_all_vectors_when_none_are_named(raws):
    _, vectors = read_transient(raws[0])
    assert {"v(clk)", "clk", "i(vcolumn)", "vcolumn#branch"} <= set(vectors)
    assert vectors["i(vcolumn)"] is vectors["vcolumn#branch"]


# bad files

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_transient(tmp_path / "column.raw")


def test_missing_vector(raws):
    with pytest.raises(RawFileError, match="v\\(sae\\)"):
        read_transient(raws[0], ["v(clk)", "v(sae)"])


@pytest.mark.parametrize("cut", [8, 4000, 0.5])
def test_truncated_binary(raws, tmp_path, cut):
    blob = raws[0].read_bytes()
    keep = int(len(blob) * cut) if cut < 1 else len(blob) - cut
    short = tmp_path / "short.raw"
    short.write_bytes(blob[:keep])
    with pytest.raises(RawFileError):
        read_transient(short, ["v(clk)"])


def test_truncated_inside_the_header(raws, tmp_path):
    blob = raws[0].read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(blob[:blob.index(MARK) - 20])
    with pytest.raises(RawFileError):
        read_transient(short)


def test_truncated_ascii(raws, tmp_path):
    lines = raws[1].read_text().splitlines(keepends=True)
    short = tmp_path / "short.raw"
    short.write_text("".join(lines[:-20]))
    with pytest.raises(RawFileError):
        read_transient(short, ["v(clk)"])


@pytest.mark.parametrize("change", [+1, -1])
def test_point_count_not_matching_the_data(raws, tmp_path, change):
    header, data = binary_parts(raws[0])
    points = data.shape[0]
    header = header.replace(f"No. Points: {points}".encode(), f"No. Points: {points + change}".encode())
    with pytest.raises(RawFileError):
        read_transient(write(tmp_path / "count.raw", header, data), ["v(clk)"])


def test_fewer_ascii_points_than_the_header(raws, tmp_path):
    text = raws[1].read_text()
    points = int(re.search(r"No\. Points:\s*(\d+)", text).group(1))
    bad = tmp_path / "count.raw"
    bad.write_text(text.replace(f"No. Points: {points}", f"No. Points: {points + 1}"))
    with pytest.raises(RawFileError):
        read_transient(bad, ["v(clk)"])


def test_garbled_header(raws, tmp_path):
    header, data = binary_parts(raws[0])
    assert b"No. Variables: 10" in header
    header = header.replace(b"No. Variables: 10", b"No. Variables: x")
    with pytest.raises(RawFileError):
        read_transient(write(tmp_path / "garbled.raw", header, data))


def test_garbled_title(raws, tmp_path):
    blob = bytearray(raws[0].read_bytes())
    blob[0:6] = b"\x00\xff\x13\x37\x00\xff"
    bad = tmp_path / "garbled.raw"
    bad.write_bytes(bytes(blob))
    with pytest.raises(RawFileError):
        read_transient(bad)


def test_garbled_ascii_value(raws, tmp_path):
    text = raws[1].read_text()
    bad = tmp_path / "garbled.raw"
    bad.write_text(text.replace("-5.000000000000000e-05", "-5.0000000000#0000e-05", 1))
    with pytest.raises(RawFileError):
        read_transient(bad)


def test_empty_and_random_files(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    noise = tmp_path / "noise.raw"
    noise.write_bytes(np.random.default_rng(7).bytes(5000))
    for path in (empty, noise):
        with pytest.raises(RawFileError):
            read_transient(path)


def test_time_going_backwards(raws, tmp_path):
    header, data = binary_parts(raws[0])
    data[[40, 41], 0] = data[[41, 40], 0]
    with pytest.raises(RawFileError, match="monotonic"):
        read_transient(write(tmp_path / "backwards.raw", header, data), ["v(clk)"])


def test_negative_time_is_not_hidden(raws, tmp_path):
    header, data = binary_parts(raws[0])
    data[1:, 0] = -data[1:, 0]
    with pytest.raises(RawFileError, match="monotonic"):
        read_transient(write(tmp_path / "negative.raw", header, data), ["v(clk)"])


def test_value_not_a_number(raws, tmp_path):
    header, data = binary_parts(raws[0])
    data[100, 4] = np.nan
    path = write(tmp_path / "nan.raw", header, data)
    with pytest.raises(RawFileError, match="v\\(dout\\)"):
        read_transient(path, ["v(dout)"])
    assert read_transient(path, ["v(clk)"])[0].size == data.shape[0]


def test_no_transient(raws, tmp_path):
    header, data = binary_parts(raws[0])
    header = header.replace(b"Plotname: Transient Analysis", b"Plotname: DC transfer characteristic")
    with pytest.raises(RawFileError, match="no complete transient"):
        read_transient(write(tmp_path / "dc.raw", header, data))


def test_two_transients(raws, tmp_path):
    blob = raws[0].read_bytes()
    double = tmp_path / "double.raw"
    double.write_bytes(blob + blob)
    with pytest.raises(RawFileError, match="2 transient"):
        read_transient(double)
