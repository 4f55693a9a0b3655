import sys

import numpy as np

from kimladder.measure import adc_instants, plateaus, sample_at, settle_time
from kimladder.waveform import run_post

STEP = 0.8  # differential, twice the full-scale peak
STEP_TOLERANCE = 0.02
SOURCE_TOLERANCE = 1e-3
SHORTEST_HOLD = 15e-6
BAND = 1e-3  # the output must come back within 1 mV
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

    before = instants[instants < start]
    if before.size < 2:
        raise ValueError("fewer than two ADC instants before the step")
    reference = sample_at(time, data["out"], before[-2:]).mean()

    after = instants[instants > end]
    if after.size < 2:
        raise ValueError("fewer than two ADC instants after the release")
    recovered = settle_time(after, sample_at(time, data["out"], after), reference, BAND)

    inside = instants[(instants > start) & (instants <= end)]
    peak = np.max(np.abs(sample_at(time, data["out"], inside)))

    last = time >= time[-1] - CM_WINDOW
    cm_error = max(np.max(np.abs(data[f"cm{k}"][last] - data["vcm"][last])) for k in range(1, INTEGRATORS + 1))
    return {
        "recovery_us": (recovered - end) * 1e6,
        "held_peak_v": peak,
        "cm_error_mv": 1e3 * cm_error,
    }


def main():
    names = ("time", "track", "out", "src", *(f"cm{k}" for k in range(1, INTEGRATORS + 1)), "vcm")
    return run_post("overload.data", names, measure)


if __name__ == "__main__":
    sys.exit(main())
