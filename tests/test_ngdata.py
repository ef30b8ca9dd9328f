import math
from pathlib import Path

import numpy as np
import pytest

from kunra import measure
from kunra.ngdata import read_wrdata, require

CASES = Path(__file__).parent / "cases"


def test_real_vectors_one_column_each():
    data = read_wrdata(CASES / "tran_small.txt")
    assert list(data) == ["time", "v(out)", "v(in)"]
    t, out, vin = require(data, "time", "v(out)", "v(in)")
    assert not np.iscomplexobj(out)
    np.testing.assert_array_equal(t, [0.0, 1e-6, 2e-6, 3e-6])  # blank line skipped
    np.testing.assert_array_equal(out, [0.0, 0.25, 0.75, -0.5])
    np.testing.assert_array_equal(vin, [0.0, 1.0, 1.0, 0.0])


def test_complex_vectors_from_re_im_pairs():
    # written by ngspice: 1k / 1n RC low-pass, ac dec 10 1k 1meg
    data = read_wrdata(CASES / "rc_ac.txt")
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    freq, out, vin = require(data, "frequency", "v(out)", "v(in)")
    assert freq.size == out.size == 31
    assert not np.iscomplexobj(freq)
    assert np.iscomplexobj(out)
    assert out[0] == pytest.approx(9.99960523e-01 - 6.28293727e-03j)
    np.testing.assert_array_equal(vin, np.ones(31))
    # the imaginary column is the second of the pair, negative for a low-pass
    assert np.all(out.imag < 0)
    pole = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert measure.pole_frequency(freq, out) == pytest.approx(pole, rel=0.01)


def test_require_is_case_insensitive_and_ordered():
    data = read_wrdata(CASES / "tran_small.txt")
    vin, t = require(data, "V(IN)", "TIME")
    assert vin[1] == 1.0 and t[1] == 1e-6


def test_require_missing_vector():
    data = read_wrdata(CASES / "tran_small.txt")
    with pytest.raises(ValueError, match="v\\(tail\\)"):
        require(data, "v(out)", "v(tail)")


def test_scale_written_again_as_vector():
    # ngspice op: the scale is the plot's first vector, here also written
    data = read_wrdata(CASES / "op_scale_repeated.txt")
    assert list(data) == ["v(1)", "v(2)"]
    assert data["v(1)"][0] == 1.0 and data["v(2)"][0] == 0.5
    # ngspice ac: frequency written as a complex vector repeats the scale
    data = read_wrdata(CASES / "ac_frequency_vector.txt")
    assert list(data) == ["frequency", "v(out)"]
    assert not np.iscomplexobj(data["frequency"])
    np.testing.assert_array_equal(data["frequency"], [1e3, 1e4])


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing_column.txt", "2 fields where the header has 3"),
        ("bad_field.txt", "not a number"),
        ("nan_field.txt", "non-finite"),
        ("no_header.txt", "no header"),
        ("header_only.txt", "no data rows"),
        ("empty.txt", "empty file"),
        ("repeated_vector.txt", "repeated"),
        ("scale_conflict.txt", "differs from the scale"),
    ],
)
def test_garbled_file(name, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name)
