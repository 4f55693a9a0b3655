import math

import numpy as np

# The held sample is read 3 ns after track falls, once the plates are open and before the clear
# closes at 250 ns.
ADC_DELAY = 3e-9


def _series(time, values, minimum=2):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < minimum:
        raise ValueError(f"{time.size} points, at least {minimum} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("non-finite time or value")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    return time, values


def sample_at(time, values, instants):
    """Values linearly interpolated at the given instants."""
    time, values = _series(time, values)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise ValueError("no instants to sample at")
    if not np.all(np.isfinite(instants)):
        raise ValueError("non-finite instant")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(
            f"instants {instants.min():.9g} to {instants.max():.9g} s "
            f"outside the record {time[0]:.9g} to {time[-1]:.9g} s"
        )
    return np.interp(instants, time, values)


def falling_edges(time, values, level):
    """Interpolated instants where values cross level going down."""
    time, values = _series(time, values)
    above = values >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise ValueError(f"no falling crossing of {level:.6g}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def held_sample(top_p, bottom_p, top_n, bottom_n):
    """Differential voltage that the ADC's two capacitors hold, top plate against bottom plate."""
    plates = [np.asarray(v, dtype=float) for v in (top_p, bottom_p, top_n, bottom_n)]
    if any(p.shape != plates[0].shape for p in plates):
        raise ValueError("the four plate voltages differ in shape")
    return (plates[0] - plates[1]) - (plates[2] - plates[3])


def adc_instants(time, track):
    """Instants at which the held ADC sample is read."""
    time, track = _series(time, track)
    high = track.max()
    if not high > 0:
        raise ValueError("track never goes high")
    instants = falling_edges(time, track, 0.5 * high) + ADC_DELAY
    instants = instants[instants <= time[-1]]
    if instants.size == 0:
        raise ValueError("no ADC instant inside the record")
    return instants


def tone_phasors(samples, sample_rate, freqs):
    """Complex amplitude of each tone by a single-bin DFT, |A| for a sine of amplitude A."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4:
        raise ValueError(f"{samples.size} samples, at least 4 needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("non-finite sample")
    if not sample_rate > 0:
        raise ValueError(f"sample rate {sample_rate}")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    if freqs.size == 0:
        raise ValueError("no frequency requested")

    count = samples.size
    n = np.arange(count)
    phasors = []
    for freq in freqs:
        cycles = freq * count / sample_rate
        bin_index = round(cycles)
        if abs(cycles - bin_index) > 1e-6 * max(1.0, cycles):
            raise ValueError(
                f"{freq:.6g} Hz is {cycles:.6g} cycles of the {count} samples, not a whole number"
            )
        if not 0 < bin_index < count / 2:
            raise ValueError(f"{freq:.6g} Hz is not between DC and half the sample rate")
        kernel = np.exp(-2j * math.pi * bin_index * n / count)
        phasors.append(2.0 * np.dot(samples, kernel) / count)
    return np.array(phasors)


def f3db_quadratic(freqs3, gains_db3, reference_db):
    """Frequency where a quadratic through three gains falls 3.0103 dB below reference_db."""
    freqs3 = np.asarray(freqs3, dtype=float)
    gains_db3 = np.asarray(gains_db3, dtype=float)
    if freqs3.shape != (3,) or gains_db3.shape != (3,):
        raise ValueError("exactly three frequencies and three gains are needed")
    if not (np.all(np.isfinite(freqs3)) and np.all(np.isfinite(gains_db3))):
        raise ValueError("non-finite frequency or gain")
    if not math.isfinite(reference_db):
        raise ValueError(f"reference {reference_db}")
    if len(set(freqs3.tolist())) != 3:
        raise ValueError("the three frequencies must differ")

    order = np.argsort(freqs3)
    freqs3, gains_db3 = freqs3[order], gains_db3[order]

    # Fit in a normalised frequency to keep the Vandermonde matrix well conditioned.
    centre = freqs3[1]
    scale = freqs3[2] - freqs3[0]
    x = (freqs3 - centre) / scale
    coefficients = np.linalg.solve(np.vander(x, 3), gains_db3)
    coefficients[2] -= reference_db - 10 * math.log10(2)

    lowest, highest = x[0], x[2]
    tolerance = 1e-12
    roots = []
    for root in np.roots(coefficients):
        if abs(root.imag) > 1e-9:
            continue
        root = root.real
        if lowest - tolerance <= root <= highest + tolerance:
            if all(abs(root - other) > 1e-9 for other in roots):
                roots.append(root)
    if len(roots) != 1:
        raise ValueError(
            f"{len(roots)} crossings of {reference_db - 10 * math.log10(2):.4f} dB "
            f"between {freqs3[0]:.6g} and {freqs3[2]:.6g} Hz"
        )
    return centre + roots[0] * scale


def plateaus(time, src, tolerance=1e-3, min_duration=1e-6):
    """Piecewise-constant levels of a stepped source as (level, start, end) tuples."""
    time, src = _series(time, src)
    if not tolerance > 0 or not min_duration > 0:
        raise ValueError("tolerance and min_duration must be positive")

    found = []
    first = 0
    for i in range(1, time.size + 1):
        if i < time.size and abs(src[i] - src[first]) <= tolerance:
            continue
        if time[i - 1] - time[first] >= min_duration:
            found.append((float(np.mean(src[first:i])), float(time[first]), float(time[i - 1])))
        first = i
    if not found:
        raise ValueError(f"no level held for {min_duration:.3g} s within {tolerance:.3g}")
    return found


def settle_time(instants, values, target, band):
    """First instant after which every later value stays within band of target."""
    instants, values = _series(instants, values, minimum=1)
    if not band > 0:
        raise ValueError(f"band {band}")
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if outside.size == 0:
        return float(instants[0])
    last = outside[-1]
    if last == instants.size - 1:
        raise ValueError(
            f"last value {values[-1]:.6g} is outside {target:.6g} +/- {band:.3g}"
        )
    return float(instants[last + 1])
