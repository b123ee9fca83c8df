from pathlib import Path

import pytest

from kispdh.waves import MeasureError, read

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_values(tmp_path):
    (tmp_path / "waves.dat").write_text(" time v(out) det\n 0 1.5 0\n 1e-9 1.25 2e-6\n")
    waves = read(tmp_path / "waves.dat", ["out", "det"])
    assert list(waves.time) == [0.0, 1e-9]
    assert list(waves["out"]) == [1.5, 1.25]
    assert waves["det"][1] == pytest.approx(2e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "waves.dat")


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        read(CASES / "garbled_waves.dat")


def test_short_line_fails():
    with pytest.raises(MeasureError, match="columns"):
        read(CASES / "short_line_waves.dat")


def test_missing_vector_fails(tmp_path):
    (tmp_path / "waves.dat").write_text(" time v(out)\n 0 1\n 1e-9 1\n")
    with pytest.raises(MeasureError, match="no vector 'adc'"):
        read(tmp_path / "waves.dat", ["out", "adc"])


def test_time_running_backwards_fails(tmp_path):
    (tmp_path / "waves.dat").write_text(" time v(out)\n 0 1\n 2e-9 1\n 1e-9 1\n")
    with pytest.raises(MeasureError, match="backwards"):
        read(tmp_path / "waves.dat")


def test_header_without_time_fails(tmp_path):
    (tmp_path / "waves.dat").write_text(" 0 1\n 1e-9 1\n")
    with pytest.raises(MeasureError, match="header"):
        read(tmp_path / "waves.dat")
