import math
import sys

from kimladder.measure import adc_instants, plateaus, sample_at
from kimladder.waveform import run_post

LEVELS = (-0.4, -0.1, 0.1, 0.4)
LEVEL_TOLERANCE = 0.02
SOURCE_TOLERANCE = 1e-3
SHORTEST_PLATEAU = 10e-6


def _gain_db(out_high, out_low, src_high, src_low):
    ratio = (out_high - out_low) / (src_high - src_low)
    if not ratio > 0:
        raise ValueError(f"output moves {ratio:.4g} times the source step")
    return 20 * math.log10(ratio)


def measure(data):
    time = data["time"]
    instants = adc_instants(time, data["track"])
    found = plateaus(time, data["src"], SOURCE_TOLERANCE, SHORTEST_PLATEAU)

    settled = {}
    for nominal in LEVELS:
        matches = [p for p in found if abs(p[0] - nominal) <= LEVEL_TOLERANCE]
        if not matches:
            raise ValueError(f"no source plateau at {nominal:+.1f} V")
        if len(matches) > 1:
            raise ValueError(f"{len(matches)} source plateaus at {nominal:+.1f} V")
        level, start, end = matches[0]

        inside = instants[(instants > start) & (instants <= end)]
        if inside.size < 2:
            raise ValueError(f"fewer than two ADC instants on the {nominal:+.1f} V plateau")
        last_two = inside[-2:]
        out = sample_at(time, data["out"], last_two)
        src = sample_at(time, data["src"], last_two)
        settled[nominal] = (out.mean(), out[1] - out[0], src.mean())

    def gain(high, low):
        return _gain_db(settled[high][0], settled[low][0], settled[high][2], settled[low][2])

    return {
        "dc_gain_db": gain(0.1, -0.1),
        "dc_gain_full_scale_db": gain(0.4, -0.4),
        "step_drift_mv": 1e3 * max(abs(drift) for _, drift, _ in settled.values()),
    }


def main():
    return run_post("step.data", ("time", "track", "out", "src"), measure)


if __name__ == "__main__":
    sys.exit(main())
