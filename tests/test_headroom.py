import numpy as np
import pytest

from kimladder.headroom import WINDOW, measure
from kimladder.waveform import parse_figures
from post_script import run_post

STOP = 10e-6


def record(margins, glitch=0.0):
    """Margins in volts that hold still, except an early glitch outside the window."""
    time = np.linspace(0.0, STOP, 2001)
    data = {"time": time}
    for name, value in margins.items():
        values = np.full_like(time, value)
        values[time < STOP - 2 * WINDOW] += glitch
        data[name] = values
    return data


def test_known_margin():
    worst, figures = measure(record({"margin_1_tail": 0.30, "margin_4_snkp": 0.045}))
    assert worst == (4, "snkp")
    assert figures["ota_headroom_mv"] == pytest.approx(45.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.020, 0.080), (0.080, 0.020)])
def test_smaller_margin_wins_in_either_order(first, second):
    worst, figures = measure(record({"margin_2_topp": first, "margin_3_topn": second}))
    assert figures["ota_headroom_mv"] == pytest.approx(20.0, abs=0.01)
    assert worst == ((2, "topp") if first < second else (3, "topn"))


def test_early_glitch_is_outside_the_window():
    _, figures = measure(record({"margin_1_inp": 0.050}, glitch=-0.2))
    assert figures["ota_headroom_mv"] == pytest.approx(50.0, abs=0.01)


def test_negative_margin_keeps_its_sign():
    _, figures = measure(record({"margin_1_snkn": -0.012, "margin_1_inp": 0.3}))
    assert figures["ota_headroom_mv"] == pytest.approx(-12.0, abs=0.01)


def test_average_over_the_window():
    data = record({"margin_1_tail": 0.0})
    data["margin_1_tail"] = np.where(data["time"] >= STOP - WINDOW / 2, 0.04, 0.02)
    _, figures = measure(data)
    assert figures["ota_headroom_mv"] == pytest.approx(30.0, abs=0.2)


def test_unknown_column_fails():
    with pytest.raises(ValueError, match="unexpected column"):
        measure(record({"margin_1_tail": 0.1, "vds_1_tail": 0.2}))


def test_no_margin_fails():
    with pytest.raises(ValueError, match="no margin"):
        measure({"time": np.linspace(0.0, STOP, 11)})


def test_short_record_fails():
    data = record({"margin_1_tail": 0.1})
    short = {name: values[:10] for name, values in data.items()}
    with pytest.raises(ValueError, match="not longer"):
        measure(short)


def test_post_script_reads_its_file(tmp_path):
    data = record({"margin_1_tail": 0.07, "margin_2_inp": 0.03})
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (tmp_path / "headroom.data").write_text("\n".join(lines) + "\n")
    result = run_post("kimladder.headroom", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["ota_headroom_mv"] == pytest.approx(30.0, abs=0.01)


def test_post_script_fails_without_file(tmp_path):
    result = run_post("kimladder.headroom", tmp_path)
    assert result.returncode != 0
    assert "headroom.data" in result.stderr


def test_post_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "headroom.data").write_text("time margin_1_tail\n0 0.1\n1e-6 abc\n")
    result = run_post("kimladder.headroom", tmp_path)
    assert result.returncode != 0
