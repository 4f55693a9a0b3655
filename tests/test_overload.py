import math

import numpy as np
import pytest

from kimladder import overload


def record(decay=8e-6, release=26.2e-6, offset=0.2e-3, cm_shift=0.0, cm_static=-0.03, end=106.2e-6):
    """A held 0.8 V step whose output decays exponentially back to a small offset."""
    time = np.arange(0.0, end, 5e-9)
    track = np.where(((time - 10e-9) % 500e-9) < 234e-9, 1.2, 0.0) * (time > 10e-9)
    src = np.interp(time, [0, 6e-6, 6.1e-6, 26.1e-6, release, end], [0, 0, 0.8, 0.8, 0, 0])
    out = np.where(time < 6.1e-6, offset, 0.8)
    falling = time > release
    out = np.where(falling, offset + (0.8 - offset) * np.exp(-(time - release) / decay), out)
    data = {"time": time, "track": track, "out": out, "src": src, "vcm": np.full(time.size, 0.6)}
    for k in range(1, 5):
        shifted = np.where(time > 30e-6, cm_shift, 0.0) if k == 3 else 0.0
        data[f"cm{k}"] = 0.6 + cm_static + shifted
    return data


def test_recovery_of_a_known_exponential():
    figures = overload.measure(record(decay=5e-6))
    # 0.8 V falls within 1 mV after 5 us x ln(799.8), rounded up to the next ADC instant
    assert figures["recovery_us"] == pytest.approx(5 * math.log(0.7998 / 1e-3), abs=0.6)
    assert figures["held_peak_v"] == pytest.approx(0.8, abs=1e-6)


def test_twice_the_decay_takes_twice_as_long():
    fast = overload.measure(record(decay=3e-6))["recovery_us"]
    slow = overload.measure(record(decay=6e-6))["recovery_us"]
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_common_mode_shift_is_taken_against_the_level_before_the_step():
    figures = overload.measure(record(cm_shift=-12e-3, cm_static=-0.03))
    assert figures["cm_shift_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(42.0, abs=1e-6)
    figures = overload.measure(record(cm_shift=7e-3, cm_static=-0.03))
    assert figures["cm_shift_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(30.0, abs=1e-6)


def test_static_common_mode_error_is_no_shift():
    assert overload.measure(record(cm_shift=0.0, cm_static=0.045))["cm_shift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_output_that_never_comes_back_fails():
    with pytest.raises(ValueError):
        overload.measure(record(decay=40e-6))


def test_level_before_the_step_is_no_reference():
    data = record(decay=5e-6)
    data["out"] = np.where(data["time"] < 6.1e-6, -1.3e-3, data["out"])
    assert overload.measure(data)["recovery_us"] == pytest.approx(5 * math.log(0.7998 / 1e-3), abs=0.6)


def test_missing_step_fails():
    data = record()
    data["src"] = np.zeros_like(data["src"])
    with pytest.raises(ValueError):
        overload.measure(data)
