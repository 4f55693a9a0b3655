import numpy as np
import pytest

from kimladder.waveform import format_figures, parse_figures, read_wrdata

GOOD = """ time                track               out
 0.000000000000e+00  0.000000000000e+00  1.000000000000e-03
 5.000000000000e-09  1.200000000000e+00 -2.500000000000e-03
 1.000000000000e-08  6.000000000000e-01  4.000000000000e-03
"""


def write(tmp_path, text, name="bench.data"):
    path = tmp_path / name
    path.write_text(text)
    return path


# READING

def test_reads_columns_by_name(tmp_path):
    data = read_wrdata(write(tmp_path, GOOD), ("time", "track", "out"))
    assert list(data) == ["time", "track", "out"]
    np.testing.assert_array_equal(data["time"], [0.0, 5e-9, 1e-8])
    np.testing.assert_array_equal(data["out"], [1e-3, -2.5e-3, 4e-3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.data")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" time track out\n", "0 data rows"),
        (" time track out\n 0 0 0\n", "1 data rows"),
        (" time track out\n 0 0 0\n 1e-9 1 2 3\n", "4 fields"),
        (" time track out\n 0 0 0\n 1e-9 1\n", "2 fields"),
        (" time track out\n 0 0 0\n 1e-9 1 x\n", "not a number"),
        (" time track out\n 0 0 0\n 1e-9 1 nan\n", "non-finite"),
        (" time track out\n 2e-9 0 0\n 1e-9 1 1\n", "backwards"),
        (" track out\n 0 0\n 1 1\n", "expected 'time'"),
        (" time v(a) time v(b)\n 0 0 0 0\n 1 1 1 1\n", "repeated"),
    ],
)
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write(tmp_path, text))


def test_missing_vector_fails(tmp_path):
    with pytest.raises(ValueError, match="src"):
        read_wrdata(write(tmp_path, GOOD), ("time", "track", "out", "src"))


# FIGURES

def test_parses_figures_among_other_lines():
    log = "Circuit: bench\npassband_db = -0.125\n  code = -12 \nv(o) = 1.0\nnote: alias_db = x\nf3db_khz=4.95e1\n"
    assert parse_figures(log) == {"passband_db": -0.125, "code": -12.0, "f3db_khz": 49.5}


def test_log_without_figures_fails():
    with pytest.raises(ValueError, match="no 'name = number'"):
        parse_figures("Circuit: bench\nsimulation aborted\n")


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        parse_figures("offset_mv = 1\noffset_mv = 2\n")


def test_formats_integers_and_floats():
    assert format_figures({"code": -12, "lsb_mv": 0.2512345678}) == "code = -12\nlsb_mv = 0.251235"


def test_non_finite_figure_is_not_printed():
    with pytest.raises(ValueError, match="nan"):
        format_figures({"offset_mv": float("nan")})
