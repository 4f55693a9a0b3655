import sys

import numpy as np

from kimladder.measure import falling_edges, sample_at, settle_time
from kimladder.waveform import run_post

STARTS = ("a", "b", "c")
INTEGRATORS = 4
SUPPLY_FRACTION = 0.95
BAND = 0.02


def supply_up(time, vdd):
    final = vdd[-1]
    if not final > 0:
        raise ValueError(f"supply ends at {final:.4g} V")
    level = SUPPLY_FRACTION * final
    index = np.nonzero(vdd >= level)[0][0]
    if index == 0:
        return float(time[0])
    t0, t1 = time[index - 1], time[index]
    v0, v1 = vdd[index - 1], vdd[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def measure(data):
    time = data["time"]
    clock_high = data["clk"].max()
    if not clock_high > 0:
        raise ValueError("clk never goes high")
    edges = falling_edges(time, data["clk"], 0.5 * clock_high)
    vcm = sample_at(time, data["vcm"], edges)

    figures = {}
    for start in STARTS:
        t_up = supply_up(time, data[f"vdd_{start}"])
        error = np.zeros(edges.size)
        for k in range(1, INTEGRATORS + 1):
            cm = sample_at(time, data[f"cm{k}_{start}"], edges)
            error = np.maximum(error, np.abs(cm - vcm))
        try:
            settled = settle_time(edges, error, 0.0, BAND)
        except ValueError as problem:
            raise ValueError(f"start {start} never settles: {problem}") from None
        figures[f"settle_{start}_us"] = (settled - t_up) * 1e6

    figures["settle_us"] = max(figures[f"settle_{start}_us"] for start in STARTS)
    return figures


def names():
    vectors = ["time", "clk", "vcm"]
    for start in STARTS:
        vectors.append(f"vdd_{start}")
        vectors.extend(f"cm{k}_{start}" for k in range(1, INTEGRATORS + 1))
    return tuple(vectors)


def main():
    return run_post("startup.data", names(), measure)


if __name__ == "__main__":
    sys.exit(main())
