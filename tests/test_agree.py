import math

import numpy as np
import pytest

from kimladder import agree


def record(gain=0.5, phase=0.3, tone=50e3, instants=None, end=62.4e-6):
    """A transient with the harness's track edges and a tone at the source and output."""
    time = np.arange(0.0, end, 1e-9)
    track = np.where(((time - 10e-9) % 500e-9) < 234e-9, 1.2, 0.0) * (time > 10e-9)
    src = 0.2 * np.sin(2 * math.pi * tone * time)
    # The sample is right only once track has fallen, so a read at the track edge shows.
    out = gain * 0.2 * np.sin(2 * math.pi * tone * time - phase) * np.where(track < 0.3, 1.0, 0.3)
    return {"time": time, "track": track, "out": out, "src": src}


def test_gain_of_a_known_tone():
    assert agree.transistor_gain_db(record(gain=0.5)) == pytest.approx(-6.0206, abs=1e-3)


def test_gain_above_unity_reads_positive():
    assert agree.transistor_gain_db(record(gain=1.1)) == pytest.approx(0.8279, abs=1e-3)


def test_phase_does_not_move_the_gain():
    assert agree.transistor_gain_db(record(phase=2.0)) == pytest.approx(agree.transistor_gain_db(record(phase=0.0)), abs=1e-6)


def test_short_record_fails():
    with pytest.raises(agree.AgreeError):
        agree.transistor_gain_db(record(end=15e-6))


def test_silent_source_fails():
    data = record()
    data["src"] = data["src"] * 0.0
    with pytest.raises(agree.AgreeError):
        agree.transistor_gain_db(data)
