import math

import numpy as np
import pytest

from kimladder.measure import ADC_DELAY
from kimladder.tones import measure
from kimladder.waveform import parse_figures
from post_script import run_post as run_post_script

CLOCK = 2e6
STOP = 140e-6

# tone: (source amplitude, gain through the filter, phase of the filter)
TONES = {
    10e3: (0.05, 0.98, -0.2),
    40e3: (0.05, 0.85, -1.1),
    50e3: (0.05, 0.72, -2.0),
    60e3: (0.05, 0.55, -2.9),
    200e3: (0.08, 0.004, 1.0),
    1.98e6: (0.10, 0.20, 0.7),
}


def edge_times(stop):
    """Starts of the 1 ns rising and falling edges of track, falling through half at 250.5 ns + k * 500 ns."""
    starts = np.arange(0.0, stop, 1 / CLOCK)
    return starts, starts + 250e-9


def multitone(time, tones, gains=False):
    total = np.zeros_like(time)
    for freq, (amplitude, gain, phase) in tones.items():
        if gains:
            amplitude, shift = amplitude * gain, phase
        else:
            shift = 0.0
        total += amplitude * np.sin(2 * math.pi * freq * time + 0.3 + shift)
    return total


def bench_data(tones=TONES, stop=STOP, late_edge=0.0):
    rises, falls = edge_times(stop)
    if late_edge:
        falls[250] += late_edge
    corners = np.sort(np.concatenate([rises, rises + 1e-9, falls, falls + 1e-9]))
    levels = np.tile([0.0, 1.2, 1.2, 0.0], rises.size)
    instants = falls + 0.5e-9 + ADC_DELAY
    time = np.union1d(np.union1d(np.arange(0.0, stop, 5e-9), corners), instants)
    time = np.append(time[time < stop], stop)
    track = np.interp(time, corners, levels)

    # The sample is right only once track has fallen and the capacitors hold it, so a read of the
    # output at the track edge shows.
    held = np.where(track < 0.3, 1.0, 0.3)
    return {
        "time": time,
        "track": track,
        "out": held * multitone(time, tones, gains=True),
        "src": multitone(time, tones),
    }


def expected_db(freq):
    return 20 * math.log10(TONES[freq][1])


# KNOWN ANSWERS

def test_multitone_through_known_gains():
    figures = measure(bench_data())
    assert figures["passband_db"] == pytest.approx(expected_db(10e3), abs=0.01)
    assert figures["gain_40k_db"] == pytest.approx(expected_db(40e3), abs=0.01)
    assert figures["gain_50k_db"] == pytest.approx(expected_db(50e3), abs=0.01)
    assert figures["gain_60k_db"] == pytest.approx(expected_db(60e3), abs=0.01)
    assert figures["attenuation_200k_db"] == pytest.approx(-expected_db(200e3), abs=0.01)
    assert figures["alias_db"] == pytest.approx(-expected_db(1.98e6), abs=0.01)


def test_corner_of_a_butterworth_against_the_passband():
    corner = 48.5e3
    tones = dict(TONES)
    for freq in (10e3, 40e3, 50e3, 60e3):
        amplitude, _, phase = tones[freq]
        # A flat 0.5 dB loss on top must not move the corner.
        gain = 10 ** (-0.5 / 20) / math.sqrt(1 + (freq / corner) ** 8)
        tones[freq] = (amplitude, gain, phase)
    figures = measure(bench_data(tones))
    assert figures["f3db_khz"] == pytest.approx(corner / 1e3, rel=0.0025)


# FAILURES

def test_short_window_fails():
    with pytest.raises(ValueError, match="expected 200"):
        measure(bench_data(stop=90e-6))


def test_uneven_adc_instants_fail():
    with pytest.raises(ValueError, match="expected 500 ns"):
        measure(bench_data(late_edge=100e-9))


def test_missing_source_tone_fails():
    data = bench_data()
    data["src"] = data["src"] - 0.10 * np.sin(2 * math.pi * 1.98e6 * data["time"] + 0.3)
    with pytest.raises(ValueError, match="20 kHz"):
        measure(data)


# POST SCRIPT

def run_post(folder):
    return run_post_script("kimladder.tones", folder)


def write_data(path, data, names=("time", "track", "out", "src")):
    table = np.column_stack([data[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments=" ")


def test_post_script_prints_every_figure(tmp_path):
    write_data(tmp_path / "tones.data", bench_data())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == [
        "passband_db", "gain_40k_db", "gain_50k_db", "gain_60k_db", "f3db_khz", "attenuation_200k_db", "alias_db",
    ]
    assert figures["alias_db"] == pytest.approx(-expected_db(1.98e6), abs=0.01)


def test_post_script_fails_on_a_missing_vector(tmp_path):
    write_data(tmp_path / "tones.data", bench_data(), names=("time", "track", "out"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "src" in result.stderr
    assert result.stdout == ""


def test_post_script_fails_without_its_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "tones.data" in result.stderr
