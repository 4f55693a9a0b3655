import math

import numpy as np
import pytest

from kimladder.measure import (
    adc_instants,
    f3db_quadratic,
    falling_edges,
    held_sample,
    plateaus,
    sample_at,
    settle_time,
    tone_phasors,
)


def track_wave(stop, period=500e-9, high=1.2):
    """Track pulse with 1 ns edges, falling from 250 to 251 ns in every period."""
    corners = []
    start = 0.0
    while start < stop:
        corners += [start, start + 1e-9, start + 250e-9, start + 251e-9]
        start += period
    levels = [0.0, high, high, 0.0] * (len(corners) // 4)
    return np.array(corners), np.array(levels)


# SAMPLING

def test_sample_at_interpolates_linearly():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, -2.0])
    np.testing.assert_allclose(sample_at(time, values, [0.5, 1.0, 2.0, 3.0]), [1.0, 2.0, 0.0, -2.0])


@pytest.mark.parametrize("instants", [[-0.1], [3.0001], [], [float("nan")]])
def test_sample_at_rejects_instants_outside_or_missing(instants):
    with pytest.raises(ValueError):
        sample_at([0.0, 1.0, 3.0], [0.0, 2.0, -2.0], instants)


@pytest.mark.parametrize(
    "time, values",
    [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([], []), ([0.0, 1.0], [1.0, float("inf")]), ([1.0, 0.0], [0.0, 0.0])],
)
def test_sample_at_rejects_short_or_garbled_series(time, values):
    with pytest.raises(ValueError):
        sample_at(time, values, [0.5])


# EDGES

def test_falling_edges_only_and_interpolated():
    time, track = track_wave(2e-6)
    edges = falling_edges(time, track, 0.6)
    np.testing.assert_allclose(edges, 250.5e-9 + 500e-9 * np.arange(4), rtol=0, atol=1e-18)


def test_falling_edges_at_an_uneven_level():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    np.testing.assert_allclose(falling_edges(time, values, 0.25), [2.75e-9], rtol=1e-12)


def test_no_falling_edge_fails():
    with pytest.raises(ValueError, match="no falling crossing"):
        falling_edges([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5)


def test_adc_instants_are_3_ns_after_the_falling_edges_of_track():
    time, track = track_wave(2e-6)
    time = np.append(time, 1.7559e-6)
    track = np.append(track, 0.0)
    instants = adc_instants(time, track)
    np.testing.assert_allclose(instants, 253.5e-9 + 500e-9 * np.arange(4), rtol=0, atol=1e-18)


def test_held_sample_is_top_against_bottom_on_each_side():
    held = held_sample([0.70, 0.61], [0.60, 0.60], [0.50, 0.59], [0.60, 0.62])
    np.testing.assert_allclose(held, [0.2, 0.04], rtol=0, atol=1e-15)
    # A kick that moves both plates of a side together leaves the sample alone.
    np.testing.assert_allclose(held_sample([0.75], [0.65], [0.50], [0.60]), [0.2], rtol=0, atol=1e-15)


def test_held_sample_needs_four_plates_of_one_shape():
    with pytest.raises(ValueError, match="differ in shape"):
        held_sample([0.7, 0.7], [0.6], [0.5, 0.5], [0.6, 0.6])


def test_adc_instants_need_a_track():
    with pytest.raises(ValueError, match="never goes high"):
        adc_instants([0.0, 1e-6], [0.0, 0.0])


# TONES

def test_tone_phasors_give_amplitude_and_phase():
    rate = 2e6
    n = np.arange(200)
    samples = 0.3 * np.sin(2 * math.pi * 10e3 * n / rate + 0.4) + 0.05 * np.cos(2 * math.pi * 50e3 * n / rate)
    samples += 0.2  # DC stays out of every bin
    phasors = tone_phasors(samples, rate, [10e3, 50e3, 60e3])
    assert abs(phasors[0]) == pytest.approx(0.3, rel=1e-12)
    assert abs(phasors[1]) == pytest.approx(0.05, rel=1e-12)
    assert abs(phasors[2]) < 1e-14
    # sin(x + 0.4) is cos(x + 0.4 - pi/2)
    assert np.angle(phasors[0]) == pytest.approx(0.4 - math.pi / 2, abs=1e-12)
    assert np.angle(phasors[1]) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("freqs", [[15e3], [0.0], [1e6], [1.2e6], []])
def test_tone_phasors_need_whole_cycles_inside_the_band(freqs):
    with pytest.raises(ValueError):
        tone_phasors(np.ones(200), 2e6, freqs)


@pytest.mark.parametrize("samples", [[], [1.0, 2.0], [0.0, 1.0, float("nan"), 2.0, 3.0]])
def test_tone_phasors_reject_short_or_garbled_samples(samples):
    with pytest.raises(ValueError):
        tone_phasors(samples, 2e6, [10e3])


# CORNER FREQUENCY

def butterworth_db(freqs, corner):
    return -10 * np.log10(1 + (np.asarray(freqs) / corner) ** 8)


@pytest.mark.parametrize("corner", [48.5e3, 50e3, 51.5e3])
def test_f3db_quadratic_on_a_fourth_order_butterworth(corner):
    freqs = [40e3, 50e3, 60e3]
    found = f3db_quadratic(freqs, butterworth_db(freqs, corner), 0.0)
    assert found == pytest.approx(corner, rel=0.0025)


def test_f3db_quadratic_follows_the_reference_and_any_order():
    freqs = np.array([60e3, 40e3, 50e3])
    gains = butterworth_db(freqs, 50e3) + 1.5
    assert f3db_quadratic(freqs, gains, 1.5) == pytest.approx(50e3, rel=1e-6)


def test_f3db_quadratic_without_a_crossing_fails():
    with pytest.raises(ValueError, match="0 crossings"):
        f3db_quadratic([40e3, 50e3, 60e3], [-0.1, -0.2, -0.4], 0.0)


def test_f3db_quadratic_with_two_crossings_fails():
    with pytest.raises(ValueError, match="2 crossings"):
        f3db_quadratic([40e3, 50e3, 60e3], [-2.0, -4.0, -2.0], 0.0)


@pytest.mark.parametrize(
    "freqs, gains",
    [([40e3, 50e3], [-1.0, -3.0]), ([40e3, 40e3, 60e3], [-1.0, -3.0, -5.0]), ([40e3, 50e3, 60e3], [-1.0, float("nan"), -5.0])],
)
def test_f3db_quadratic_rejects_bad_points(freqs, gains):
    with pytest.raises(ValueError):
        f3db_quadratic(freqs, gains, 0.0)


# PLATEAUS

def test_plateaus_of_a_stepped_source():
    corners = [0.0, 5e-6, 5.001e-6, 45e-6, 45.001e-6, 85e-6, 85.001e-6, 125e-6]
    levels = [0.0, 0.0, -0.1, -0.1, 0.4, 0.4, 0.1, 0.1]
    time = np.union1d(np.arange(0.0, 125e-6, 0.37e-6), corners)
    src = np.interp(time, corners, levels)
    found = plateaus(time, src)
    assert [round(level, 9) for level, _, _ in found] == [0.0, -0.1, 0.4, 0.1]
    starts = [start for _, start, _ in found]
    ends = [end for _, _, end in found]
    np.testing.assert_allclose(starts, [0.0, 5.001e-6, 45.001e-6, 85.001e-6], rtol=1e-12)
    np.testing.assert_allclose(ends, [5e-6, 45e-6, 85e-6, 125e-6], rtol=1e-12)


def test_a_ramp_has_no_plateau():
    time = np.linspace(0.0, 100e-6, 1001)
    with pytest.raises(ValueError, match="no level held"):
        plateaus(time, time * 1e4)


# SETTLING

def test_settle_time_after_the_last_excursion():
    instants = np.arange(10.0)
    values = np.array([5.0, 0.0, 0.0, -3.0, 0.5, -0.5, 0.0, 0.2, 0.0, 0.1])
    assert settle_time(instants, values, 0.0, 1.0) == 4.0
    assert settle_time(instants, values + 7.0, 7.0, 1.0) == 4.0


def test_settle_time_when_always_inside():
    assert settle_time([2.0, 3.0], [0.1, 0.2], 0.0, 1.0) == 2.0


def test_settle_time_fails_when_the_last_value_is_outside():
    with pytest.raises(ValueError, match="outside"):
        settle_time([0.0, 1.0, 2.0], [0.0, 0.0, 1.5], 0.0, 1.0)


def test_settle_time_rejects_empty_input():
    with pytest.raises(ValueError):
        settle_time([], [], 0.0, 1.0)
