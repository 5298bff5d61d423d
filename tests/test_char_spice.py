# ==========================================================================
#  test_char_spice.py : missing, cut or garbled ngspice output fails
# ==========================================================================
import os
import shutil

import pytest

from char import spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture
def raw(tmp_path):
    shutil.copy(os.path.join(CASES, "char_rc.sp"), tmp_path)
    spice.run(str(tmp_path / "char_rc.sp"), str(tmp_path))
    return tmp_path / "char_rc.raw"


def test_whole_raw_reads(raw):
    vectors = spice.read_raw(str(raw))
    assert set(vectors) >= {"time", "v(in)", "v(out1)", "v(out2)"}
    assert len(vectors["time"]) > 100


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        spice.read_raw(str(tmp_path / "none.raw"))


def test_raw_cut_short_fails(raw, tmp_path):
    data = raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match="cut short"):
        spice.read_raw(str(cut))


def test_raw_without_data_fails(raw, tmp_path):
    data = raw.read_bytes()
    head = tmp_path / "head.raw"
    head.write_bytes(data[:data.index(b"Binary:")])
    with pytest.raises(spice.SpiceError, match="cut short or garbled"):
        spice.read_raw(str(head))


def test_raw_with_garbled_counts_fails(raw, tmp_path):
    data = raw.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(spice.SpiceError, match="counts"):
        spice.read_raw(str(garbled))


def test_raw_with_garbled_values_fails(raw, tmp_path):
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = b"\xff" * 8
    garbled = tmp_path / "nan.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_raw(str(garbled))


def test_ngspice_error_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "char_error.sp"), tmp_path)
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(str(tmp_path / "char_error.sp"), str(tmp_path))


def test_log_cut_short_fails(tmp_path, monkeypatch):
    shutil.copy(os.path.join(CASES, "char_rc.sp"), tmp_path)
    real = spice.subprocess.run

    def truncated(command, **options):
        result = real(command, **options)
        options["stdout"].flush()
        path = options["stdout"].name
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text[:len(text) // 2])
        return result

    monkeypatch.setattr(spice.subprocess, "run", truncated)
    with pytest.raises(spice.SpiceError, match="ends early"):
        spice.run(str(tmp_path / "char_rc.sp"), str(tmp_path))
