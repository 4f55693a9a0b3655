import math
import os
import re
import sys
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$"
)


def read_wrdata(path, names=(), scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    if header[0] != scale:
        raise ValueError(f"{path}: first column is '{header[0]}', expected '{scale}'")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: {scale} goes backwards")

    data = {name: table[:, column] for column, name in enumerate(header)}
    missing = [name for name in names if name not in data]
    if missing:
        raise ValueError(f"{path}: missing vectors {missing}, found {header}")
    return data


def parse_figures(text):
    """Collect the `name = number` lines of a log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise ValueError(f"figure '{name}' printed twice")
        figures[name] = value
    if not figures:
        raise ValueError("no 'name = number' line found")
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif math.isfinite(value):
            lines.append(f"{name} = {value:.6g}")
        else:
            raise ValueError(f"figure '{name}' is {value}")
    return "\n".join(lines)


def data_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else Path.cwd()


def run_post(file_name, names, measure):
    """Read a bench's data file, measure it and print the figures. Returns the exit code."""
    path = data_folder() / file_name
    try:
        figures = measure(read_wrdata(path, names))
        text = format_figures(figures)
    except ValueError as error:
        print(f"{file_name}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0
