import sys

import numpy as np

from kimladder.measure import adc_instants, sample_at, tone_phasors
from kimladder.waveform import run_post

CLOCK = 2e6
# One period of the 20 kHz alias and ten of the 200 kHz tone.
WINDOW = 50e-6
SAMPLES = 100
RIPPLE_LOW = 200e3
ALIAS_BIN = 20e3  # where the 1.98 MHz ripple lands after sampling at 2 MHz
SMALLEST_RIPPLE = 1e-3
OUTPUT_FLOOR = 1e-9


def measure(data):
    time = data["time"]
    instants = adc_instants(time, data["track"])
    instants = instants[instants > time[-1] - WINDOW]
    if instants.size != SAMPLES:
        raise ValueError(f"{instants.size} ADC instants in the last {WINDOW * 1e6:g} us, expected {SAMPLES}")

    freqs = (RIPPLE_LOW, ALIAS_BIN)
    out = np.abs(tone_phasors(sample_at(time, data["out"], instants), CLOCK, freqs))
    supply = np.abs(tone_phasors(sample_at(time, data["supply"], instants), CLOCK, freqs))
    for freq, amplitude in zip(freqs, supply):
        if amplitude < SMALLEST_RIPPLE:
            raise ValueError(f"the supply carries only {amplitude:.3g} V at the {freq / 1e3:g} kHz bin")

    # The passband gain is 0 dB, so the output ripple is also the input-referred ripple.
    out = np.maximum(out, OUTPUT_FLOOR)
    rejection = 20 * np.log10(supply / out)
    return {
        "ripple_200k_uv": 1e6 * out[0],
        "ripple_20k_uv": 1e6 * out[1],
        "rejection_200k_db": rejection[0],
        "rejection_1m98_db": rejection[1],
    }


def main():
    return run_post("supply.data", ("time", "track", "out", "supply"), measure)


if __name__ == "__main__":
    sys.exit(main())
