"""Measurements on ngspice wrdata tables for the model's block runs."""

import math


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, {len(names)} names")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no vector {name}")
    return table[name]


# READS

def value_at(x, y, at):
    """y at x = at, linearly interpolated; at must lie inside the run."""
    if not x or at < x[0] or at > x[-1]:
        raise MeasureError(f"read at {at:g} outside {x[0] if x else 'nothing'} to {x[-1] if x else 'nothing'}")
    for index in range(1, len(x)):
        if x[index] >= at:
            x0, x1 = x[index - 1], x[index]
            if x1 == x0:
                return y[index]
            return y[index - 1] + (y[index] - y[index - 1]) * (at - x0) / (x1 - x0)
    return y[-1]


def settled_value(x, y, at, since, tolerance):
    """y at x = at, provided it moved by at most tolerance (a fraction of its
    value there) from x = since."""
    late = value_at(x, y, at)
    early = value_at(x, y, since)
    if late == 0 or abs(late - early) > tolerance * abs(late):
        raise MeasureError(f"not settled: {early:g} at {since:g}, {late:g} at {at:g}")
    return late


def crossing(x, y, level, start=None, rising=None):
    """First x after start where y crosses level (rising, falling or either)."""
    first = 0
    if start is not None:
        first = next((index for index, value in enumerate(x) if value >= start), len(x))
    for index in range(max(first, 1), len(x)):
        below_before = y[index - 1] < level
        below_now = y[index] < level
        if below_before == below_now:
            continue
        if rising is True and not below_before:
            continue
        if rising is False and below_before:
            continue
        span = y[index] - y[index - 1]
        return x[index - 1] + (level - y[index - 1]) * (x[index] - x[index - 1]) / span
    raise MeasureError(f"no crossing of {level:g}")


def settling_tau(x, y, edge, settled):
    """First-order time constant of a step that starts at edge and has settled
    by the time settled: the half-way time over ln 2."""
    before = value_at(x, y, edge)
    after = value_at(x, y, settled)
    if abs(after - before) <= 1e-3 * max(abs(after), abs(before), 1e-30):
        raise MeasureError("no step between the edge and the settled read")
    half = crossing(x, y, 0.5 * (before + after), start=edge, rising=after > before)
    if half > settled:
        raise MeasureError("step not half way by the settled read")
    return (half - edge) / math.log(2)


# FITS

def line_through(point_a, point_b):
    """Gain and offset of the line through two (input, output) points."""
    (xa, ya), (xb, yb) = point_a, point_b
    if xa == xb:
        raise MeasureError("two points at one input")
    gain = (yb - ya) / (xb - xa)
    return gain, ya - gain * xa


def worst_error(pairs):
    """Largest |measured - expected| over (measured, expected) pairs."""
    if not pairs:
        raise MeasureError("nothing to compare")
    return max(abs(measured - expected) for measured, expected in pairs)
