
import numpy as np
import pytest

from kimladder.startup import measure, names
from kimladder.waveform import parse_figures
from post_script import run_post as run_post_script

PERIOD = 500e-9
STOP = 20e-6
VCM = 0.6
SUPPLY_START = 0.5e-6
SUPPLY_RAMP = 1e-6
T_UP = SUPPLY_START + 0.95 * SUPPLY_RAMP  # linear ramp reaches 95% here


def bench_data(last_excursions):
    """Common modes that start at 0 V and settle by 2 us, except the third, which sits 100 mV low until the given time."""
    rises = np.arange(0.0, STOP, PERIOD)
    falls = rises + 250e-9
    clock_corners = np.sort(np.concatenate([rises, rises + 1e-9, falls, falls + 1e-9]))
    clock_levels = np.tile([0.0, 1.08, 1.08, 0.0], rises.size)
    time = np.union1d(np.arange(0.0, STOP, 5e-9), clock_corners)
    time = np.append(time[time < STOP], STOP)

    data = {
        "time": time,
        "clk": np.interp(time, clock_corners, clock_levels),
        "vcm": np.full_like(time, VCM),
    }
    for start, last in zip("abc", last_excursions):
        data[f"vdd_{start}"] = np.interp(time, [0, SUPPLY_START, SUPPLY_START + SUPPLY_RAMP], [0, 0, 1.08])
        for k in range(1, 5):
            off = np.interp(time, [0, 1e-6, 2e-6], [-VCM, 0.1, 0.002])
            if k == 3:
                off = np.where(time < last, -0.1, 0.005)
            data[f"cm{k}_{start}"] = VCM + off
    return data


def edge_after(instant):
    k = np.ceil((instant - 250.5e-9) / PERIOD)
    return 250.5e-9 + k * PERIOD


def check_settle(figures, last_excursions):
    for start, last in zip("abc", last_excursions):
        assert figures[f"settle_{start}_us"] == pytest.approx((edge_after(last) - T_UP) * 1e6, abs=1e-9)
    assert figures["settle_us"] == pytest.approx((edge_after(max(last_excursions)) - T_UP) * 1e6, abs=1e-9)


# KNOWN ANSWERS

@pytest.mark.parametrize("last_excursions", [(9.1e-6, 4.3e-6, 2.2e-6), (2.2e-6, 4.3e-6, 9.1e-6), (4.3e-6, 9.1e-6, 2.2e-6)])
def test_settle_of_each_start_and_the_worst(last_excursions):
    check_settle(measure(bench_data(last_excursions)), last_excursions)


# FAILURES

def test_a_start_that_never_settles_fails():
    data = bench_data((3e-6, 4e-6, 5e-6))
    data["cm2_b"] = data["cm2_b"] + np.where(data["time"] > 15e-6, 0.03, 0.0)
    with pytest.raises(ValueError, match="start b never settles"):
        measure(data)


def test_clock_that_never_runs_fails():
    data = bench_data((3e-6, 4e-6, 5e-6))
    data["clk"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError, match="clk"):
        measure(data)


# POST SCRIPT

def run_post(folder):
    return run_post_script("kimladder.startup", folder)


def write_data(path, data, columns):
    np.savetxt(path, np.column_stack([data[n] for n in columns]), fmt="%.12e", header=" ".join(columns), comments=" ")


def test_post_script_prints_every_figure(tmp_path):
    last_excursions = (3.3e-6, 7.7e-6, 5.5e-6)
    write_data(tmp_path / "startup.data", bench_data(last_excursions), names())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["settle_a_us", "settle_b_us", "settle_c_us", "settle_us"]
    check_settle(figures, last_excursions)


def test_post_script_fails_on_a_missing_common_mode(tmp_path):
    columns = [n for n in names() if n != "cm4_c"]
    write_data(tmp_path / "startup.data", bench_data((3e-6, 4e-6, 5e-6)), columns)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cm4_c" in result.stderr


def test_post_script_fails_on_an_empty_file(tmp_path):
    (tmp_path / "startup.data").write_text("")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "empty" in result.stderr
