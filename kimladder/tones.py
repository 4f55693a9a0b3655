import sys

import numpy as np

from kimladder.measure import adc_instants, f3db_quadratic, sample_at, tone_phasors
from kimladder.waveform import run_post

CLOCK = 2e6
WINDOW = 100e-6
SAMPLES = 200
PASSBAND = 10e3
CORNER_TONES = (40e3, 50e3, 60e3)
STOPBAND = 200e3
ALIAS_BIN = 20e3  # where the 1.98 MHz tone lands after sampling at 2 MHz
SMALLEST_TONE = 1e-3


def measure(data):
    time = data["time"]
    instants = adc_instants(time, data["track"])
    instants = instants[instants > time[-1] - WINDOW]
    if instants.size != SAMPLES:
        raise ValueError(f"{instants.size} ADC instants in the last 100 us, expected {SAMPLES}")
    spacing = np.diff(instants)
    if np.max(np.abs(spacing - 1 / CLOCK)) > 0.01 / CLOCK:
        raise ValueError(
            f"ADC instants spaced {spacing.min() * 1e9:.2f} to {spacing.max() * 1e9:.2f} ns, expected 500 ns"
        )

    freqs = (PASSBAND, *CORNER_TONES, STOPBAND, ALIAS_BIN)
    out = tone_phasors(sample_at(time, data["out"], instants), CLOCK, freqs)
    src = tone_phasors(sample_at(time, data["src"], instants), CLOCK, freqs)
    for freq, amplitude in zip(freqs, np.abs(src)):
        if amplitude < SMALLEST_TONE:
            raise ValueError(f"source carries only {amplitude:.3g} V at {freq / 1e3:g} kHz")
    if np.any(np.abs(out) == 0):
        raise ValueError("a tone is exactly zero at the output")
    gain_db = 20 * np.log10(np.abs(out / src))

    passband_db = gain_db[0]
    f3db = f3db_quadratic(CORNER_TONES, gain_db[1:4], passband_db)
    return {
        "passband_db": passband_db,
        "gain_40k_db": gain_db[1],
        "gain_50k_db": gain_db[2],
        "gain_60k_db": gain_db[3],
        "f3db_khz": f3db / 1e3,
        "attenuation_200k_db": -gain_db[4],
        "alias_db": -gain_db[5],
    }


def main():
    return run_post("tones.data", ("time", "track", "out", "src"), measure)


if __name__ == "__main__":
    sys.exit(main())
