# ============================================================================
# test_raw.py    Raw file reader on real and garbled files
# ============================================================================

import numpy as np
import pytest

from habrad import raw
from habrad.raw import RawFileError

R = 1e3
C = 1e-12


# ----------------------------------------------------------------------------
# Good files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_transient_vectors(rc_raw, name):
    data = raw.read(rc_raw / name)
    assert data.variables == ["time", "v(out)", "v(in)", "i(vport)"]
    assert data.plot.name == "Transient Analysis"
    assert not data.plot.is_complex

    time = data.vector("time")
    source = data.vector("v(in)")
    out = data.vector("v(out)")
    current = data.vector("i(vport)")
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(10e-9)

    # pulse: 0 V until 1 ns, 1 V from 2 ns to 7 ns
    assert np.all(source[time <= 1e-9] == 0)
    assert np.allclose(source[(time >= 2e-9) & (time <= 7e-9)], 1, atol=1e-12)

    # source current flows into the + terminal, so it is negative here
    assert np.allclose(current, -(source - out) / R, atol=1e-12)
    assert out.max() == pytest.approx(1 - np.exp(-5), abs=0.02)


def test_binary_and_ascii_agree(rc_raw):
    binary = raw.read(rc_raw / "rc_binary.raw")
    ascii = raw.read(rc_raw / "rc_ascii.raw")
    for name in binary.variables:
        assert np.allclose(binary.vector(name), ascii.vector(name),
                           rtol=1e-14, atol=1e-24)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_vectors(rc_raw, name):
    data = raw.read(rc_raw / name)
    assert data.plot.is_complex
    frequency = data.vector("frequency")
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e6)
    assert frequency[-1] == pytest.approx(1e9)

    out = data.vector("v(out)")
    expected = 1 / (1 + 2j * np.pi * frequency * R * C)
    assert np.allclose(out, expected, rtol=1e-9)
    assert np.allclose(data.vector("i(vport)"), -(1 - expected) / R,
                       rtol=1e-9)


def test_plot_choice(rc_raw):
    data = raw.read(rc_raw / "two_plots.raw")
    assert [plot.name for plot in data.plots] == ["Transient Analysis",
                                                  "Operating Point"]
    assert data.plot.name == "Operating Point"
    assert data.plot.points == 1

    first = raw.read(rc_raw / "two_plots.raw", plot=0)
    assert first.plot.points > 1
    assert first.vector("time")[-1] == pytest.approx(5e-9)
    assert raw.read(rc_raw / "two_plots.raw",
                    plot="transient analysis").plot.points > 1
    with pytest.raises(RawFileError):
        raw.read(rc_raw / "two_plots.raw", plot=2)


def test_vector_names(rc_raw):
    data = raw.read(rc_raw / "rc_binary.raw")
    assert np.array_equal(data.vector("V(OUT)"), data.vector("v(out)"))
    assert np.array_equal(data.vector("out"), data.vector("v(out)"))
    assert np.array_equal(data.vector("vport#branch"),
                          data.vector("i(vport)"))
    with pytest.raises(RawFileError, match="no vector"):
        data.vector("v(vout)")


# ----------------------------------------------------------------------------
# Garbled files
# ----------------------------------------------------------------------------

def garble(source, target, change):
    blob = source.read_bytes()
    target.write_bytes(change(blob))
    return target


def replace(old, new):
    def change(blob):
        assert old in blob
        return blob.replace(old, new, 1)
    return change


def points_line(blob):
    start = blob.index(b"No. Points:")
    return blob[start:blob.index(b"\n", start)]


def point_count(blob, delta):
    line = points_line(blob)
    count = int(line.split(b":")[1])
    return blob.replace(line, b"No. Points: %d" % (count + delta), 1)


def flip_digit(blob):
    line = points_line(blob)
    return blob.replace(line, line[:-1] + b"\x07", 1)


def nan_in_data(blob):
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    return blob[:start + 80] + np.array([np.nan]).tobytes() + \
        blob[start + 88:]


GARBLES = {
    "truncated":       lambda blob: blob[:-100],
    "half header":     lambda blob: blob[:blob.index(b"Variables:")],
    "one point more":  lambda blob: point_count(blob, 1),
    "one point less":  lambda blob: point_count(blob, -1),
    "flipped count":   flip_digit,
    "count not digit": replace(b"No. Points:", b"No. Points: x"),
    "unknown flags":   replace(b"Flags: real", b"Flags: real unpadded"),
    "damaged flags":   replace(b"Flags: real", b"Flags: rea1"),
    "damaged key":     replace(b"No. Variables:", b"No. Vari@bles:"),
    "lost colon":      replace(b"Plotname:", b"Plotname"),
    "variable count":  replace(b"No. Variables: 4", b"No. Variables: 3"),
    "variable index":  replace(b"\t1\tv(out)", b"\t7\tv(out)"),
    "no title":        replace(b"Title:", b"Tilte:"),
    "empty":           lambda blob: b"",
    "nan value":       nan_in_data,
}


@pytest.mark.parametrize("kind", sorted(GARBLES))
def test_garbled_binary_fails(rc_raw, tmp_path, kind):
    path = garble(rc_raw / "rc_binary.raw", tmp_path / "bad.raw",
                  GARBLES[kind])
    with pytest.raises(RawFileError):
        raw.read(path)


ASCII_GARBLES = {
    "truncated":      lambda blob: blob[:len(blob) // 2],
    "one point more": lambda blob: point_count(blob, 1),
    "one point less": lambda blob: point_count(blob, -1),
    "bad number":     replace(b"e-12", b"q-12"),
    "point index":    replace(b"\n 3\t", b"\n 4\t"),
}


@pytest.mark.parametrize("kind", sorted(ASCII_GARBLES))
def test_garbled_ascii_fails(rc_raw, tmp_path, kind):
    path = garble(rc_raw / "rc_ascii.raw", tmp_path / "bad.raw",
                  ASCII_GARBLES[kind])
    with pytest.raises(RawFileError):
        raw.read(path)


def test_garbled_second_plot_fails(rc_raw, tmp_path):
    path = garble(rc_raw / "two_plots.raw", tmp_path / "bad.raw",
                  lambda blob: blob[:-4])
    with pytest.raises(RawFileError):
        raw.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


def test_error_is_value_error():
    assert issubclass(RawFileError, ValueError)
