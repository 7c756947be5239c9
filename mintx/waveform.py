import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 8


class WaveformError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise WaveformError(f"{path}: cannot read ({err.strerror})") from None


def read_wrdata(path, columns, scale="time"):
    if isinstance(columns, str):
        columns = [columns]
    lines = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header, matched without case because ngspice lowercases vector names
    header = [name.lower() for name in lines[0][1]]
    if header[0] != scale:
        raise WaveformError(f"{path}: first column is {lines[0][1][0]!r}, not {scale} "
                            "(write with wr_singlescale and wr_vecnames)")
    indices = []
    for name in columns:
        if name.lower() not in header:
            raise WaveformError(f"{path}: no column {name!r} (header: {' '.join(lines[0][1])})")
        indices.append(header.index(name.lower()))

    rows = lines[1:]
    if len(rows) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {MIN_POINTS} needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        raise
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise WaveformError(f"{path}:{rows[bad[0]][0]}: NaN or infinite value")

    steps = np.diff(data[:, 0])
    bad = np.flatnonzero(steps < 0)
    if bad.size:
        raise WaveformError(f"{path}:{rows[bad[0] + 1][0]}: time does not increase")

    # ngspice prints 9 significant digits unless numdgt is raised, so steps of a few attoseconds (the
    # last one before the stop time) print as equal times. Such rows are merged and the later one kept.
    data = data[np.append(steps > 0, True)]
    if len(data) < MIN_POINTS:
        raise WaveformError(f"{path}: {len(data)} distinct time points, at least {MIN_POINTS} needed")
    return (data[:, 0], *(data[:, index] for index in indices))


def as_record(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise WaveformError(f"time and value arrays differ in shape ({t.shape}, {v.shape})")
    if t.size < MIN_POINTS:
        raise WaveformError(f"{t.size} points, at least {MIN_POINTS} needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise WaveformError("NaN or infinite value in the record")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase")
    return t, v


def require_span(t, start, stop, what):
    slack = 1e-15
    if start < t[0] - slack or stop > t[-1] + slack:
        raise WaveformError(f"{what} needs the record from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, "
                            f"it covers {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns (truncated?)")


def uniform(t, v, dt, start=None, stop=None):
    if not dt > 0:
        raise WaveformError(f"resampling step must be positive, got {dt}")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    require_span(t, start, stop, "resampling")
    count = int(math.floor((stop - start) / dt + 1e-6)) + 1
    if count < 2:
        raise WaveformError(f"resampling span {stop - start:.3g} s is shorter than the step {dt:.3g} s")
    grid = start + dt * np.arange(count)
    return grid, np.interp(grid, t, v)


def read_value(path, name):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise WaveformError(f"{path}: expected one line '{name} = <number>', found {len(lines)} lines")
    key, equals, text = lines[0].partition("=")
    if not equals or key.strip() != name:
        raise WaveformError(f"{path}: expected '{name} = <number>', found {lines[0]!r}")
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"{path}: {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}: {name} is {text.strip()}")
    return value


def print_figures(figures):
    # check every figure before printing any, so a failure leaves stdout empty
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} could not be computed ({value})")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_raw(path):
    """An ASCII rawfile (ngspice 'write' with filetype=ascii): the variable names and a points-by-variables array."""
    lines = read_text(path).splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise WaveformError(f"{path}: not an ASCII rawfile") from None

    # a name may hold spaces (device noise sources do), so it is all between the index and the type
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise WaveformError(f"{path}: garbled variable line {line!r}")
        names.append(" ".join(fields[1:-1]) if not fields[-1].startswith("grid=") else " ".join(fields[1:-2]))

    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise WaveformError(f"{path}: {len(numbers)} numbers, {points} points of {count} variables expected")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise WaveformError(f"{path}: not a number in the values") from None
    if not np.isfinite(data).all():
        raise WaveformError(f"{path}: NaN or infinite value")
    return names, data


def post_command(name, description, record, figures_of, argv=None):
    """A bench's post script: figures_of(folder, column) from the run folder, printed as name = value."""
    parser = argparse.ArgumentParser(prog=f"python3 -m mintx.{name}", description=description)
    parser.add_argument("--column", default="v(out_load)", help=f"load voltage column in {record}")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help=f"folder with {record} (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise WaveformError("SIGNOFF_DIR is not set and no --dir given")
        print_figures(figures_of(Path(args.dir), args.column))
    except ValueError as err:
        sys.exit(f"{name}: {err}")


def crossing(t, v, level, sense, after=-math.inf):
    """First time after 'after' that v crosses level rising (sense 1) or falling (-1), and |dv/dt| there.

    Returns None where there is no such crossing.
    """
    if sense not in (1, -1):
        raise ValueError(f"sense must be 1 or -1, got {sense}")
    side = sense * (np.asarray(v) - level)
    index = np.flatnonzero((side[:-1] < 0) & (side[1:] >= 0) & (np.asarray(t)[:-1] >= after))
    if not index.size:
        return None
    i = index[0]
    slope = (v[i + 1] - v[i]) / (t[i + 1] - t[i])
    return t[i] + (level - v[i]) / slope, abs(slope)


def tip_time(t, v, sense):
    """Time of a triangle's tip (a maximum for sense 1, a minimum for -1): the vertex of a parabola
    fitted to every sample in its top tenth, so it does not depend on where the time points fell."""
    y = sense * np.asarray(v)
    top = int(np.argmax(y))
    if top in (0, len(y) - 1):
        raise WaveformError("triangle tip at the edge of the window")
    near = y >= y[top] - 0.1 * (y[top] - y.min())
    first, last = top, top
    while first > 0 and near[first - 1]:
        first -= 1
    while last < len(y) - 1 and near[last + 1]:
        last += 1
    if last - first < 2:
        first, last = top - 1, top + 1
    centre = t[top]
    curvature, slope, _ = np.polyfit(t[first:last + 1] - centre, y[first:last + 1], 2)
    if curvature >= 0:
        raise WaveformError("triangle tip is not an extremum")
    return centre - slope / (2 * curvature)
