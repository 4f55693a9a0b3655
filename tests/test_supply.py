import math

import numpy as np
import pytest

from kimladder.measure import ADC_DELAY
from kimladder.supply import measure
from kimladder.waveform import parse_figures
from post_script import run_post as run_post_script

CLOCK = 2e6
STOP = 92e-6
VDD = 1.2


def bench_data(out_200k=200e-6, out_20k=20e-6, ripple=0.02, stop=STOP):
    """Supply ripple of the bench and a held sample that carries the given tones only once track has fallen."""
    starts = np.arange(0.0, stop, 1 / CLOCK)
    corners = np.sort(np.concatenate([starts, starts + 1e-9, starts + 250e-9, starts + 251e-9]))
    levels = np.tile([0.0, VDD, VDD, 0.0], starts.size)
    instants = starts + 250.5e-9 + ADC_DELAY
    time = np.union1d(np.union1d(np.arange(0.0, stop, 5e-9), corners), instants)
    time = np.append(time[time < stop], stop)
    track = np.interp(time, corners, levels)
    held = np.where(track < 0.3 * VDD, 1.0, 0.2)
    out = out_200k * np.sin(2 * math.pi * 200e3 * time + 0.4) + out_20k * np.sin(2 * math.pi * 20e3 * time - 1.1)
    supply = VDD + ripple * (np.sin(2 * math.pi * 200e3 * time) + np.sin(2 * math.pi * 1.98e6 * time + 0.2))
    return {"time": time, "track": track, "out": held * (out + 1e-3), "supply": supply}


# KNOWN ANSWERS

def test_rejection_of_each_tone():
    figures = measure(bench_data())
    assert figures["ripple_200k_uv"] == pytest.approx(200.0, rel=0.01)
    assert figures["ripple_20k_uv"] == pytest.approx(20.0, rel=0.01)
    assert figures["rejection_200k_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["rejection_1m98_db"] == pytest.approx(60.0, abs=0.1)


@pytest.mark.parametrize("tones", [(400e-6, 63e-6), (63e-6, 400e-6)])
def test_each_tone_keeps_its_own_bin(tones):
    figures = measure(bench_data(*tones))
    assert figures["rejection_200k_db"] == pytest.approx(20 * math.log10(0.02 / tones[0]), abs=0.1)
    assert figures["rejection_1m98_db"] == pytest.approx(20 * math.log10(0.02 / tones[1]), abs=0.1)


def test_quiet_output_reads_at_the_floor():
    figures = measure(bench_data(0.0, 0.0))
    assert figures["rejection_200k_db"] == pytest.approx(20 * math.log10(0.02 / 1e-9), abs=0.1)


# FAILURES

def test_supply_without_ripple_fails():
    with pytest.raises(ValueError, match="supply carries only"):
        measure(bench_data(ripple=0.0))


def test_short_run_fails():
    with pytest.raises(ValueError, match="ADC instants"):
        measure(bench_data(stop=40e-6))


# POST SCRIPT

def write_data(path, data, columns):
    np.savetxt(path, np.column_stack([data[n] for n in columns]), fmt="%.12e", header=" ".join(columns), comments=" ")


def test_post_script_prints_every_figure(tmp_path):
    write_data(tmp_path / "supply.data", bench_data(), ("time", "track", "out", "supply"))
    result = run_post_script("kimladder.supply", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["ripple_200k_uv", "ripple_20k_uv", "rejection_200k_db", "rejection_1m98_db"]


def test_post_script_fails_on_a_missing_supply(tmp_path):
    write_data(tmp_path / "supply.data", bench_data(), ("time", "track", "out"))
    result = run_post_script("kimladder.supply", tmp_path)
    assert result.returncode != 0
    assert "supply" in result.stderr
