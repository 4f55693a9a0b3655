import math

import numpy as np
import pytest

from kimladder.measure import ADC_DELAY
from kimladder.step import measure
from kimladder.waveform import parse_figures
from post_script import run_post as run_post_script

PERIOD = 500e-9
RESET = 5e-6
PLATEAU = 40e-6
GAIN = 0.99
FULL_SCALE_GAIN = 0.98
OFFSET = 3e-3
FIRST_STAGE = 1 / (1 + 0.2722)
STAGE = 10.82e-6


def bench_data(levels, drifts, gains=None, shaped=False):
    """A stepped source and an output whose last two ADC samples on each plateau differ by its drift.

    A shaped source first moves by FIRST_STAGE of each change and holds there for STAGE.
    """
    gains = gains or {level: FULL_SCALE_GAIN if abs(level) > 0.2 else GAIN for level in levels}
    stop = RESET + PLATEAU * len(levels)
    ends = RESET + PLATEAU * np.arange(1, len(levels) + 1)

    falls = np.arange(0.0, stop, PERIOD) + 250e-9
    rises = np.arange(0.0, stop, PERIOD)
    track_corners = np.sort(np.concatenate([rises, rises + 1e-9, falls, falls + 1e-9]))
    track_levels = np.tile([0.0, 1.2, 1.2, 0.0], rises.size)

    src_corners, src_levels = [0.0, RESET], [0.0, 0.0]
    stages = []
    previous = 0.0
    for end, level in zip(ends, levels):
        begin = end - PLATEAU + 1e-9
        if shaped:
            stage = previous + FIRST_STAGE * (level - previous)
            src_corners += [begin, begin + STAGE]
            src_levels += [stage, stage]
            stages.append((begin, begin + STAGE, stage))
            begin += STAGE + 1e-9
        src_corners += [begin, end]
        src_levels += [level, level]
        previous = level

    instants = falls + 0.5e-9 + ADC_DELAY
    time = np.union1d(np.arange(0.0, stop, 5e-9), np.concatenate([track_corners, src_corners, instants]))
    time = np.append(time[time < stop], stop)
    track = np.interp(time, track_corners, track_levels)
    src = np.interp(time, src_corners, src_levels)

    out = np.full_like(time, OFFSET)
    for end, level, drift in zip(ends, levels, drifts):
        last = instants[instants <= end][-1]
        inside = (time > end - PLATEAU) & (time <= end)
        out[inside] = OFFSET + gains[level] * level + drift * (time[inside] - last) / PERIOD
    for begin, end, stage in stages:
        out[(time >= begin) & (time <= end)] = OFFSET + 0.5 * stage
    out = np.where(track < 0.3, out, -out)  # only the sample that the capacitors hold is right
    return {"time": time, "track": track, "out": out, "src": src}


def expected_gain_db(levels, drifts, high, low):
    drift = dict(zip(levels, drifts))
    gain = FULL_SCALE_GAIN if high > 0.2 else GAIN
    moved = gain * (high - low) - 0.5 * (drift[high] - drift[low])
    return 20 * math.log10(moved / (high - low))


# KNOWN ANSWERS

@pytest.mark.parametrize(
    "levels, drifts",
    [
        ((-0.1, 0.1, -0.4, 0.4), (20e-6, -5e-6, 3e-6, 1e-6)),
        ((0.4, -0.4, 0.1, -0.1), (1e-6, -2e-6, 3e-6, -70e-6)),
    ],
)
def test_gains_and_largest_drift(levels, drifts):
    figures = measure(bench_data(levels, drifts))
    assert figures["dc_gain_db"] == pytest.approx(expected_gain_db(levels, drifts, 0.1, -0.1), abs=1e-9)
    assert figures["dc_gain_full_scale_db"] == pytest.approx(expected_gain_db(levels, drifts, 0.4, -0.4), abs=1e-9)
    assert figures["step_drift_mv"] == pytest.approx(1e3 * max(abs(d) for d in drifts), rel=1e-9)


@pytest.mark.parametrize(
    "levels, drifts",
    [
        ((-0.4, -0.1, 0.1, 0.4), (2e-6, -30e-6, 5e-6, 1e-6)),
        ((0.4, 0.1, -0.1, -0.4), (-1e-6, 4e-6, 30e-6, -2e-6)),
    ],
)
def test_shaped_steps_read_only_their_nominal_plateaus(levels, drifts):
    figures = measure(bench_data(levels, drifts, shaped=True))
    assert figures["dc_gain_db"] == pytest.approx(expected_gain_db(levels, drifts, 0.1, -0.1), abs=1e-9)
    assert figures["dc_gain_full_scale_db"] == pytest.approx(expected_gain_db(levels, drifts, 0.4, -0.4), abs=1e-9)
    assert figures["step_drift_mv"] == pytest.approx(1e3 * max(abs(d) for d in drifts), rel=1e-9)


def test_settled_gain_of_exactly_one_is_0_db():
    figures = measure(bench_data((-0.4, -0.1, 0.1, 0.4), (0.0,) * 4, gains={-0.4: 1, -0.1: 1, 0.1: 1, 0.4: 1}))
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dc_gain_full_scale_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_drift_mv"] == pytest.approx(0.0, abs=1e-9)


# FAILURES

def test_missing_plateau_fails():
    with pytest.raises(ValueError, match=r"no source plateau at \+0.4"):
        measure(bench_data((-0.1, 0.1, -0.4), (0.0,) * 3))


def test_repeated_plateau_fails():
    with pytest.raises(ValueError, match="2 source plateaus"):
        measure(bench_data((-0.1, 0.1, -0.4, 0.4, 0.1), (0.0,) * 5))


def test_inverted_output_fails():
    levels = (-0.4, -0.1, 0.1, 0.4)
    with pytest.raises(ValueError, match="times the source step"):
        measure(bench_data(levels, (0.0,) * 4, gains={level: -1.0 for level in levels}))


# POST SCRIPT

def run_post(folder):
    return run_post_script("kimladder.step", folder)


def test_post_script_prints_every_figure(tmp_path):
    data = bench_data((-0.1, 0.1, -0.4, 0.4), (20e-6, -5e-6, 3e-6, 1e-6))
    names = ("time", "track", "out", "src")
    np.savetxt(tmp_path / "step.data", np.column_stack([data[n] for n in names]), fmt="%.12e",
               header=" ".join(names), comments=" ")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == ["dc_gain_db", "dc_gain_full_scale_db", "step_drift_mv"]
    assert figures["step_drift_mv"] == pytest.approx(0.02, rel=1e-5)


def test_post_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "step.data").write_text(" time track out src\n 0 0 0 0\n 1e-9 1.2 0 x\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
