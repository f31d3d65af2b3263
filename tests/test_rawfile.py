# ==============================================================================
# test_rawfile.py -- raw file reader on written and real files
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.rawfile import RawFileError, read_raw, read_transient
from rawwriter import raw_bytes, write_raw

CASES = Path(__file__).resolve().parent / "cases"
KINDS = ("binary", "ascii")


def transient(points=50):
    time = np.linspace(0.0, 1e-6, points) ** 1.5 * 1e3
    return {
        "time":    time,
        "v(vout)": 1.1 + 0.01 * np.sin(time * 1e7),
        "i(iout)": -2e-3 * np.cos(time * 3e6),
        "idd":     np.full(points, 1.5e-6),
    }


# ------------------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", KINDS)
def test_round_trip(tmp_path, kind):
    data = transient()
    path = write_raw(tmp_path / "a.raw", data, kind)
    (plot,) = read_raw(path)
    assert plot.names == ["time", "v(vout)", "i(iout)", "idd"]
    assert plot.types == ["time", "voltage", "current", "notype"]
    assert plot.plotname == "Transient Analysis"
    for name, values in data.items():
        np.testing.assert_allclose(plot[name], values, rtol=1e-15, atol=0)


@pytest.mark.parametrize("kind", KINDS)
def test_bare_and_mixed_case_names(tmp_path, kind):
    data = transient()
    path = write_raw(tmp_path / "a.raw", data, kind)
    vectors = read_transient(path, ["VOUT", "iout", "Idd"])
    assert set(vectors) == {"time", "VOUT", "iout", "Idd"}
    np.testing.assert_allclose(vectors["VOUT"], data["v(vout)"], rtol=1e-15)
    np.testing.assert_allclose(vectors["iout"], data["i(iout)"], rtol=1e-15)


def test_ambiguous_bare_name_fails(tmp_path):
    data = transient()
    data["v(iout)"] = data["i(iout)"]
    path = write_raw(tmp_path / "a.raw", data)
    with pytest.raises(RawFileError, match="ambiguous"):
        read_transient(path, ["iout"])


@pytest.mark.parametrize("kind", KINDS)
def test_all_plots_returned_and_last_used(tmp_path, kind):
    first = transient(20)
    second = transient(30)
    second["v(vout)"] = second["v(vout)"] + 1.0
    path = tmp_path / "two.raw"
    write_raw(path, first, kind, plotname="Transient Analysis")
    write_raw(path, second, kind, append=True)
    plots = read_raw(path)
    assert [len(plot) for plot in plots] == [20, 30]
    vectors = read_transient(path, ["vout"])
    np.testing.assert_allclose(vectors["vout"], second["v(vout)"], rtol=1e-15)


@pytest.mark.parametrize("kind", KINDS)
def test_complex_is_read_but_is_not_a_transient(tmp_path, kind):
    frequency = np.logspace(3, 6, 7)
    response = 1 / (1 + 1j * frequency / 1e5)
    path = write_raw(tmp_path / "ac.raw", {"frequency": frequency + 0j, "v(out)": response}, kind,
                     plotname="AC Analysis")
    (plot,) = read_raw(path)
    assert plot.is_complex
    np.testing.assert_allclose(plot["out"], response, rtol=1e-14)
    with pytest.raises(RawFileError, match="not a real transient"):
        read_transient(path, ["out"])


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "none.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("kind", KINDS)
def test_missing_vector_fails(tmp_path, kind):
    path = write_raw(tmp_path / "a.raw", transient(), kind)
    with pytest.raises(RawFileError, match="no vector 'vin'"):
        read_transient(path, ["vout", "vin"])


@pytest.mark.parametrize("kind", KINDS)
def test_fewer_points_than_declared_fails(tmp_path, kind):
    path = write_raw(tmp_path / "a.raw", transient(50), kind, declared=50, kept=49)
    with pytest.raises(RawFileError, match="truncated: header declares 50 points, file holds 49"):
        read_raw(path)


@pytest.mark.parametrize("kind", KINDS)
def test_file_cut_mid_point_fails(tmp_path, kind):
    blob = raw_bytes(transient(50), kind)
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:-20])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("kind", KINDS)
def test_file_cut_in_header_fails(tmp_path, kind):
    blob = raw_bytes(transient(50), kind)
    path = tmp_path / "cut.raw"
    path.write_bytes(blob[:blob.index(b"Variables:") + 5])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("kind", KINDS)
def test_more_points_than_declared_fails(tmp_path, kind):
    path = write_raw(tmp_path / "a.raw", transient(50), kind, declared=48)
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(path)


@pytest.mark.parametrize("line, message", [
    (b"No. Points: many", "not a count"),
    (b"Points: 50", "unknown header line"),
    (b"No. Variables: 9", "bad variable line"),
])
def test_garbled_header_fails(tmp_path, line, message):
    blob = raw_bytes(transient(50), "binary")
    key = line.split(b":")[0]
    if key == b"Points":
        key = b"No. Points"
    start = blob.index(key)
    stop = blob.index(b"\n", start)
    path = tmp_path / "garbled.raw"
    path.write_bytes(blob[:start] + line + blob[stop:])
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Circuit: something\nDoing analysis at TEMP = 27\n")
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(path)


def test_non_numeric_ascii_value_fails(tmp_path):
    blob = raw_bytes(transient(50), "ascii")
    values = blob.index(b"Values:")
    target = blob.index(b"e-", values + 200)
    path = tmp_path / "text.raw"
    path.write_bytes(blob[:target] + b"x-" + blob[target + 2:])
    with pytest.raises(RawFileError, match="non-numeric"):
        read_raw(path)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_non_finite_value_fails(tmp_path, kind, bad):
    data = transient(50)
    data["i(iout)"][17] = bad
    path = write_raw(tmp_path / "a.raw", data, kind)
    with pytest.raises(RawFileError, match="'i\\(iout\\)' is not finite at point 17"):
        read_raw(path)


def test_trailing_bytes_fail(tmp_path):
    path = write_raw(tmp_path / "a.raw", transient(50), "binary")
    with open(path, "ab") as stream:
        stream.write(b"\x00\x01garbage")
    with pytest.raises(RawFileError, match="start no new plot"):
        read_raw(path)


def test_time_running_backwards_fails(tmp_path):
    data = transient(50)
    data["time"][30] = data["time"][28]
    path = write_raw(tmp_path / "a.raw", data)
    with pytest.raises(RawFileError, match="time runs backwards"):
        read_transient(path, ["vout"])


# ------------------------------------------------------------------------------
# Real ngspice output
# ------------------------------------------------------------------------------
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed; written files cover the reader")
def test_real_ngspice_files(tmp_path):
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    binary = read_transient(tmp_path / "rc_binary.raw", ["vout", "iout", "idd", "in"])
    ascii_ = read_transient(tmp_path / "rc_ascii.raw", ["vout", "iout", "idd", "in"])
    for name in binary:
        np.testing.assert_allclose(binary[name], ascii_[name], rtol=1e-14, atol=1e-30)

    time, vout = binary["time"], binary["vout"]
    tau = 1e3 * 1e-9
    late = time > 300e-9
    expected = 1 - np.exp(-(time[late] - 101e-9) / tau)
    np.testing.assert_allclose(vout[late], expected, atol=5e-3)
    np.testing.assert_allclose(binary["iout"], (binary["in"] - vout) / 1e3, atol=1e-9)
    np.testing.assert_allclose(binary["idd"], -2 * binary["iout"], rtol=1e-12, atol=1e-15)
