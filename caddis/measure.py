"""Edge, frequency and time-error measurements on simulated waveforms."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or table that cannot give the figure asked for."""


def read_wrdata(path, columns=None):
    """Read an ngspice `wrdata` file into (time, [signal, ...]).

    wrdata writes a time column before every vector, so a file of k vectors has 2k columns.
    A missing file, a short row or a non-numeric field is an error, never a partial read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    width = None
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if width is None:
                width = len(values)
                if width < 2 or width % 2:
                    raise MeasureError(f"{path}:{number}: {width} columns, expected time/value pairs")
            elif len(values) != width:
                raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    signals = [data[:, 2 * index + 1] for index in range(width // 2)]
    if columns is not None and len(signals) != columns:
        raise MeasureError(f"{path}: {len(signals)} vectors, expected {columns}")
    return time, signals


def crossings(time, value, level, edge="rise"):
    """Times at which `value` crosses `level`, linearly interpolated.

    edge is "rise", "fall" or "both". A sample exactly on the level counts once,
    on the side it leaves toward.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"unknown edge {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite sample")
    above = value >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges):
    """Mean frequency from successive same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need at least two edges for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def time_error(edges, period):
    """Time error of each edge against an ideal grid of `period`, offset to zero mean.

    Edges are taken as consecutive: a missing or extra edge shows as a step of one period.
    """
    error = grid_offsets(edges, period)
    return error - error.mean()


def grid_offsets(edges, period):
    """Each edge's offset from an ideal grid of `period` that starts at the first edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need at least two edges for a time error")
    if not period > 0:
        raise MeasureError(f"period must be positive, got {period}")
    return edges - edges[0] - period * np.arange(edges.size)


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values for a peak-to-peak figure")
    return float(values.max() - values.min())


def duty_cycle(time, value, level):
    """Mean high time over mean period, from the whole-cycle crossings."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    if rise.size < 2 or fall.size < 1:
        raise MeasureError("need two rising and one falling edge for a duty cycle")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise MeasureError("edges do not alternate")
    high = fall - rise[:-1]
    return float(high.sum() / (rise[-1] - rise[0]))


def shortest_phase(time, value, level):
    """Shortest high or low phase between successive opposite crossings."""
    edges = crossings(time, value, level, "both")
    if edges.size < 2:
        raise MeasureError("need two crossings for a phase width")
    return float(np.diff(edges).min())


def phase_offsets(reference_edges, divider_edges, period):
    """Divider edge time minus the nearest reference edge, one value per divider edge.

    Positive when the divider lags the reference. Only offsets within half a period are kept.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if reference_edges.size == 0 or divider_edges.size == 0:
        raise MeasureError("need reference and divider edges")
    index = np.searchsorted(reference_edges, divider_edges)
    before = reference_edges[np.clip(index - 1, 0, reference_edges.size - 1)]
    after = reference_edges[np.clip(index, 0, reference_edges.size - 1)]
    nearest = np.where(np.abs(divider_edges - before) <= np.abs(after - divider_edges), before, after)
    offset = divider_edges - nearest
    keep = np.abs(offset) <= period / 2
    return divider_edges[keep], offset[keep]


def settling_time(times, values, band):
    """First time after which every value stays within +-band of the final mean.

    The final mean is taken over the last quarter of the record.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 4 or times.size != values.size:
        raise MeasureError("need at least four matching samples for a settling time")
    final = values[-max(1, values.size // 4):].mean()
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return float(times[0])
    last = outside[-1]
    if last == values.size - 1:
        return math.inf
    return float(times[last + 1])


def edge_counts(clock_edges, boundaries):
    """Clock edges in each interval (b_k, b_k+1] between successive boundary times."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.size < 2:
        raise MeasureError("need two boundaries for an edge count")
    if np.any(np.diff(boundaries) <= 0) or np.any(np.diff(clock_edges) <= 0):
        raise MeasureError("edges and boundaries must be in increasing time")
    return np.diff(np.searchsorted(clock_edges, boundaries, side="right"))


def grid_error(edges, period, instants):
    """Time error of an edge train against an ideal grid of `period`, at each instant.

    The grid starts at the first edge, so the error is zero there and grows where the edges
    come late. Between edges the error is interpolated.
    """
    edges = np.asarray(edges, dtype=float)
    error = grid_offsets(edges, period)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < edges[0]) or np.any(instants > edges[-1]):
        raise MeasureError("an instant lies outside the edges")
    return np.interp(instants, edges, error)


def interval_means(times, values, boundaries):
    """Mean of the values whose times fall in each interval [b_k, b_k+1); an empty one is an error."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    boundaries = np.asarray(boundaries, dtype=float)
    if times.shape != values.shape:
        raise MeasureError("times and values must match")
    index = np.searchsorted(boundaries, times, side="right") - 1
    means = []
    for interval in range(boundaries.size - 1):
        inside = values[index == interval]
        if inside.size == 0:
            raise MeasureError(f"no value between {boundaries[interval]:.4g} and {boundaries[interval + 1]:.4g} s")
        means.append(inside.mean())
    return np.array(means)
