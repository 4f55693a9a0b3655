import re
import sys

import numpy as np

from kimladder.waveform import data_folder, format_figures, read_wrdata

COLUMN = re.compile(r"^margin_(\d)_(\w+)$")
WINDOW = 2e-6


def measure(data):
    """Smallest time-averaged |Vds| - Vdsat over the last WINDOW of the record."""
    time = data["time"]
    if time[-1] - time[0] <= WINDOW:
        raise ValueError(f"record of {time[-1] - time[0]:.3g} s is not longer than the {WINDOW:.3g} s window")
    inside = time >= time[-1] - WINDOW
    span = time[inside][-1] - time[inside][0]

    margins = {}
    for name, values in data.items():
        if name == "time":
            continue
        match = COLUMN.match(name)
        if not match:
            raise ValueError(f"unexpected column '{name}'")
        margins[(int(match.group(1)), match.group(2))] = np.trapezoid(values[inside], time[inside]) / span
    if not margins:
        raise ValueError("no margin columns")

    worst = min(margins, key=margins.get)
    return worst, {"ota_headroom_mv": 1e3 * margins[worst]}


def main():
    path = data_folder() / "headroom.data"
    try:
        (integrator, device), figures = measure(read_wrdata(path))
        text = format_figures(figures)
    except ValueError as error:
        print(f"headroom.data: {error}", file=sys.stderr)
        return 1
    print(f"smallest margin in integrator {integrator}, device x{device}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
