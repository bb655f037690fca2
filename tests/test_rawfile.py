"""ngspice raw files: binary and ascii, real and complex, several plots, and
every kind of damage raising RawFileError."""

import numpy as np
import pytest

from conftest import CASES
from wisla import ngspice
from wisla.errors import MeasureError, RawFileError
from wisla.rawfile import read_raw, vector


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """Raw files of an R-C low pass written by ngspice in both formats."""
    folder = tmp_path_factory.mktemp("raw")
    ngspice.run((CASES / "raw_sample.sp").read_text(), folder, "raw_sample")
    return folder


def test_complex_ac_matches_rc_formula(raws):
    for fmt in ("bin", "asc"):
        (plot,) = read_raw(raws / f"ac_{fmt}.raw")
        assert plot.name == "AC Analysis" and plot.scale == "frequency"
        f = plot.vectors["frequency"]
        assert f.dtype == float and f[0] == pytest.approx(1e6) and len(f) == 21
        out = vector([plot], "ac1.out")
        assert np.iscomplexobj(out)
        expected = 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12)
        assert np.allclose(out, expected, rtol=1e-9)


def test_binary_and_ascii_agree_on_real_and_several_plots(raws):
    for kind in ("tran", "both"):
        binary, ascii_ = read_raw(raws / f"{kind}_bin.raw"), read_raw(raws / f"{kind}_asc.raw")
        assert [p.name for p in binary] == [p.name for p in ascii_]
        for pb, pa in zip(binary, ascii_):
            assert list(pb.vectors) == list(pa.vectors)
            for name in pb.vectors:
                assert np.allclose(pb.vectors[name], pa.vectors[name], rtol=1e-12, atol=1e-15)
    both = read_raw(raws / "both_bin.raw")
    assert [p.name for p in both] == ["AC Analysis", "Transient Analysis"]
    assert both[1].scale == "time" and not np.iscomplexobj(both[1].vectors["v(tran1.out)"])
    out = vector(both, "tran1.out", "Transient Analysis")
    assert out.max() == pytest.approx(1 / np.hypot(1, 2 * np.pi * 100e6 * 1e-9), abs=0.02)


def test_vector_lookup_errors(raws):
    both = read_raw(raws / "both_asc.raw")
    with pytest.raises(RawFileError, match="no vector 'nope'"):
        vector(both, "nope")
    with pytest.raises(RawFileError, match="no vector"):
        vector(both, "ac1.out", "Transient Analysis")


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    assert issubclass(RawFileError, MeasureError)


@pytest.mark.parametrize("fmt", ["bin", "asc"])
@pytest.mark.parametrize("kind", ["ac", "tran"])
def test_truncated_file(raws, tmp_path, fmt, kind):
    data = (raws / f"{kind}_{fmt}.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 200])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


@pytest.mark.parametrize("fmt", ["bin", "asc"])
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 21", b"No. Points: 2l", "not a whole number"),
    (b"Plotname: AC Analysis\n", b"", "no 'plotname'"),
    (b"Flags: complex", b"Flags: fancy", "neither real nor complex"),
    (b"\t2\tv(ac1.out)\tvoltage", b"\t7\tv(ac1.out)\tvoltage", "variable 2"),
    (b"No. Variables: 3", b"No. Varia%les: 3", "garbled"),
])
def test_garbled_header(raws, tmp_path, fmt, old, new, message):
    data = (raws / f"ac_{fmt}.raw").read_bytes()
    assert old in data
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(bad)


def test_more_points_in_header_than_in_file(raws, tmp_path):
    for fmt in ("bin", "asc"):
        data = (raws / f"ac_{fmt}.raw").read_bytes()
        bad = tmp_path / f"long_{fmt}.raw"
        bad.write_bytes(data.replace(b"No. Points: 21", b"No. Points: 22", 1))
        with pytest.raises(RawFileError, match="22 points"):
            read_raw(bad)


def test_nan_in_binary_data(raws, tmp_path):
    data = bytearray((raws / "tran_bin.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 10: start + 8 * 11] = np.array([np.nan], "<f8").tobytes()
    bad = tmp_path / "nan.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="NaN"):
        read_raw(bad)


def test_nan_and_garbage_in_ascii_data(raws, tmp_path):
    text = (raws / "tran_asc.raw").read_text()
    head, values = text.split("Values:\n")
    lines = values.split("\n")
    lines[5] = "\tnan"
    bad = tmp_path / "nan.raw"
    bad.write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(RawFileError, match="NaN"):
        read_raw(bad)
    lines[5] = "\t1.0e-3x"
    bad.write_text(head + "Values:\n" + "\n".join(lines))
    with pytest.raises(RawFileError, match="not a number"):
        read_raw(bad)


def test_not_a_raw_file(tmp_path):
    bad = tmp_path / "log.raw"
    bad.write_text("Circuit: * a deck\nDoing analysis at TEMP = 27\n")
    with pytest.raises(RawFileError):
        read_raw(bad)
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)
