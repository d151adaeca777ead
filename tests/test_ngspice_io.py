import numpy as np
import pytest

from mosnib_meas.ngspice_io import read_wrdata


def test_reads_pairs(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0  1.5 0.0 -2e-3\n 1e-9 1.6 1e-9 -3e-3\n")
    time, first, _, second = read_wrdata(path, columns=4)
    assert np.allclose(time, [0, 1e-9])
    assert np.allclose(first, [1.5, 1.6])
    assert np.allclose(second, [-2e-3, -3e-3])


@pytest.mark.parametrize("text", ["", "0 1\n0 1 2\n", "0 abc\n", "0 nan\n"])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "none.txt")


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0 1\n")
    with pytest.raises(ValueError):
        read_wrdata(path, columns=4)
