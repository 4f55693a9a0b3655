import sys

import numpy as np

from kimladder.measure import adc_instants, plateaus, sample_at, settle_time
from kimladder.waveform import run_post

STEP = 0.8  # differential, twice the full-scale peak
STEP_TOLERANCE = 0.02
SOURCE_TOLERANCE = 1e-3
SHORTEST_HOLD = 15e-6
BAND = 1e-3  # the output must come back within 1 mV
RING_PERIOD = 21.7e-6  # of the slowest Butterworth pole pair at 50 kHz
TAIL = 5e-6
TAIL_DRIFT = 0.25e-3  # a quarter of the band over the last 5 us
CM_BEFORE = 1e-6
CM_WINDOW = 2e-6
INTEGRATORS = 4


def measure(data):
    time = data["time"]
    instants = adc_instants(time, data["track"])
    found = plateaus(time, data["src"], SOURCE_TOLERANCE, SHORTEST_HOLD)
    held = [p for p in found if abs(p[0] - STEP) <= STEP_TOLERANCE]
    if len(held) != 1:
        raise ValueError(f"{len(held)} source plateaus at {STEP:.1f} V, expected 1")
    _, start, end = held[0]

    # The settled output is the mean over the last period of the slow ringing, which averages the
    # ring out, and the ring must be under a quarter of the band over the last 5 us. The level
    # before the step is no reference, because the output is still leaving its reset state then.
    after = instants[instants > end]
    if after.size < 2 or after[-1] - after[0] < 2 * RING_PERIOD:
        raise ValueError("the run leaves less than two ringing periods after the release")
    samples = sample_at(time, data["out"], after)
    settled = samples[after > after[-1] - RING_PERIOD].mean()
    drift = np.max(np.abs(samples[after > after[-1] - TAIL] - settled))
    if drift > TAIL_DRIFT:
        raise ValueError(f"the output still moves by {1e3 * drift:.3f} mV at the end of the run")
    recovered = settle_time(after, samples, settled, BAND)

    inside = instants[(instants > start) & (instants <= end)]
    peak = np.max(np.abs(sample_at(time, data["out"], inside)))

    # Each integrator's output common mode over the last 2 us against its level just before the step.
    before = (time >= start - CM_BEFORE) & (time < start)
    last = time >= time[-1] - CM_WINDOW
    if not (before.any() and last.any()):
        raise ValueError("no common-mode samples before the step or at the end")
    shift, error = 0.0, 0.0
    for k in range(1, INTEGRATORS + 1):
        cm = data[f"cm{k}"] - data["vcm"]
        shift = max(shift, abs(cm[last].mean() - cm[before].mean()))
        error = max(error, np.max(np.abs(cm[last])))
    return {
        "recovery_us": (recovered - end) * 1e6,
        "held_peak_v": peak,
        "cm_shift_mv": 1e3 * shift,
        "cm_error_mv": 1e3 * error,
    }


def main():
    names = ("time", "track", "out", "src", *(f"cm{k}" for k in range(1, INTEGRATORS + 1)), "vcm")
    return run_post("overload.data", names, measure)


if __name__ == "__main__":
    sys.exit(main())
