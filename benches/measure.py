import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# WRDATA FILES

def _parse_row(path, line, number):
    try:
        return [float(token) for token in line.split()]
    except ValueError:
        raise MeasureError(f"{path} line {number}: non-numeric text") from None


def _is_header(tokens):
    for token in tokens:
        try:
            float(token)
            return False
        except ValueError:
            pass
    return True


def load_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (t, v)}.

    names label the vectors in the order they were given to wrdata. Both the
    paired form (time, value for each vector) and the wr_singlescale form
    (one time column) are accepted, with or without a wr_vecnames header.
    Equal consecutive times are accepted because wrdata prints a fixed number
    of digits and can round two very close time points to the same text.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError("vector names repeat")

    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = None
    if _is_header(lines[0][1].split()):
        header = lines[0][1].split()
        lines = lines[1:]
    if not lines:
        raise MeasureError(f"{path} has a header but no data")

    rows = [_parse_row(path, line, number) for number, line in lines]
    columns = len(rows[0])
    for (number, _), row in zip(lines, rows):
        if len(row) != columns:
            raise MeasureError(f"{path} line {number}: {len(row)} columns, expected {columns}")
    if header is not None and len(header) != columns:
        raise MeasureError(f"{path}: header has {len(header)} names for {columns} columns")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} contains NaN or infinite values")

    count = len(names)
    time_columns_equal = columns % 2 == 0 and all(
        np.array_equal(data[:, 0], data[:, k]) for k in range(2, columns, 2))

    # With one vector both forms have two columns and read the same way
    if columns == 2 * count and (count == 1 or time_columns_equal):
        pairs = [(data[:, 2 * k], data[:, 2 * k + 1]) for k in range(count)]
    elif columns == count + 1 and not (count > 1 and time_columns_equal):
        pairs = [(data[:, 0], data[:, k + 1]) for k in range(count)]
    else:
        raise MeasureError(
            f"{path}: {columns} columns do not fit {count} vectors "
            f"(expected {2 * count} paired or {count + 1} single-scale)")

    if len(data) < 2:
        raise MeasureError(f"{path} has fewer than two time points")
    result = {}
    for name, (t, v) in zip(names, pairs):
        if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
            raise MeasureError(f"{path}: time of {name} is not increasing")
        result[name] = (t.copy(), v.copy())
    return result


def last_point(path):
    """{node: voltage} at the last time point of a binary ngspice raw file.

    Only node voltages are kept, and the body nodes that ngspice adds inside
    each kit device (names with '#') are left out, because .ic cannot reach them."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    marker = b"Binary:\n"
    at = blob.find(marker)
    if at < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    lines = blob[:at].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: raw header lacks its variable count, point count or list") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    variables = [line.split() for line in lines[start:start + count]]
    if len(variables) != count or any(len(row) < 3 for row in variables):
        raise MeasureError(f"{path}: variable list is cut short")
    values = np.frombuffer(blob[at + len(marker):], dtype="<f8")
    if points < 1 or len(values) != points * count:
        raise MeasureError(f"{path}: {len(values)} values for {points} points of {count} variables")
    last = values[-count:]
    if not np.all(np.isfinite(last)):
        raise MeasureError(f"{path}: last point is not finite")
    result = {}
    for (_, name, kind), value in zip(variables, last):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
            result[name[2:-1]] = float(value)
    if not result:
        raise MeasureError(f"{path} holds no node voltage")
    return result


# INPUT CHECKS

def _waveform(t, v, what="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"t and {what} must be 1-D arrays of equal length")
    if len(t) < 2:
        raise MeasureError("fewer than two time points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"t or {what} contains NaN or infinite values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("time is not increasing")
    return t, v


def _level(level):
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError("level must be finite")
    return level


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{what} must be 1-D")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{what} contain NaN or infinite values")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{what} are not increasing")
    return edges


# EDGES

def _all_crossings(t, v, level):
    # A sample exactly on the level keeps the state before it, so touching the
    # level is not an edge and an edge is timed where the waveform leaves the level.
    sign = np.sign(v - level)
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        return np.empty(0), np.empty(0, dtype=bool), np.empty(0, dtype=int)
    last = np.maximum.accumulate(np.where(sign != 0, np.arange(len(v)), 0))
    held = sign[last]
    held[:nonzero[0]] = sign[nonzero[0]]
    high = held > 0

    index = np.flatnonzero(high[1:] != high[:-1])
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = high[index + 1]
    return times, rising, index


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _waveform(t, v)
    times, rising, _ = _all_crossings(t, v, _level(level))
    return times[rising] if edge == "rise" else times[~rising]


def periods(t, v, level):
    """Rise-to-rise periods. MeasureError if there is no complete cycle."""
    rises = crossings(t, v, level, "rise")
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges, need at least 2 for a period")
    return np.diff(rises)


def frequency(t, v, level, skip=0):
    """Mean frequency in Hz over the complete cycles after the first skip rising edges."""
    if int(skip) != skip or skip < 0:
        raise MeasureError("skip must be a non-negative integer")
    rises = crossings(t, v, level, "rise")[int(skip):]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges after skipping {skip}, need at least 2")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty_cycles(t, v, level):
    """High time over period for each complete rise-to-rise cycle."""
    t, v = _waveform(t, v)
    times, rising, _ = _all_crossings(t, v, _level(level))
    first = np.flatnonzero(rising)
    if len(first) < 2:
        raise MeasureError(f"{len(first)} rising edges, need at least 2 for a duty cycle")

    # Rises and falls alternate, so each cycle is rise, fall, rise
    cycle = times[first[0]:first[-1] + 1]
    rises = cycle[0::2]
    falls = cycle[1::2]
    return (falls - rises[:-1]) / np.diff(rises)


def pulse_widths(t, v, level):
    """(high widths, low widths) of pulses bounded by two crossings."""
    t, v = _waveform(t, v)
    times, rising, _ = _all_crossings(t, v, _level(level))
    if len(times) < 2:
        raise MeasureError(f"{len(times)} crossings, need at least 2 for a complete pulse")
    widths = np.diff(times)
    high = rising[:-1]
    return widths[high], widths[~high]


def min_pulse(t, v, level):
    """Shortest complete high or low pulse."""
    high, low = pulse_widths(t, v, level)
    return float(np.min(np.concatenate([high, low])))


# DIFFERENTIAL SWING

def differential_peaks(t, vp, vn):
    """Largest sample of vp - vn in each complete cycle of vp - vn about zero."""
    t, vp = _waveform(t, vp, "vp")
    _, vn = _waveform(t, vn, "vn")
    difference = vp - vn
    _, rising, index = _all_crossings(t, difference, 0.0)
    starts = index[rising] + 1
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} rising zero crossings of vp - vn, need at least 2")
    return np.array([difference[a:b].max() for a, b in zip(starts[:-1], starts[1:])])


def differential_peak(t, vp, vn):
    """Peak of vp - vn over complete cycles, taken from the samples without interpolation."""
    return float(differential_peaks(t, vp, vn).max())


# PHASE

def phase_pairs(ref_edges, div_edges, period=None):
    """(reference edge times, div - ref) for reference edges with a divider edge
    within half a reference period. period defaults to the median reference
    edge spacing."""
    ref_edges = _edges(ref_edges, "reference edges")
    div_edges = _edges(div_edges, "divider edges")
    if period is None:
        if len(ref_edges) < 2:
            raise MeasureError("need two reference edges, or a period, to set the pairing window")
        period = float(np.median(np.diff(ref_edges)))
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("reference period must be positive")
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise MeasureError("no edges to pair")

    after = np.clip(np.searchsorted(div_edges, ref_edges), 1, len(div_edges) - 1)
    before = after - 1
    if len(div_edges) == 1:
        nearest = np.zeros(len(ref_edges), dtype=int)
    else:
        closer_before = np.abs(div_edges[before] - ref_edges) <= np.abs(div_edges[after] - ref_edges)
        nearest = np.where(closer_before, before, after)
    errors = div_edges[nearest] - ref_edges
    paired = np.abs(errors) < period / 2
    if not np.any(paired):
        raise MeasureError("no divider edge lies within half a reference period of a reference edge")
    return ref_edges[paired], errors[paired]


def phase_errors(ref_edges, div_edges, period=None):
    """div edge time minus ref edge time for each paired reference edge (positive = div late)."""
    return phase_pairs(ref_edges, div_edges, period)[1]


# POWER

def average_power(t, i, vdd, t_start, t_stop, sign=1.0, allow_negative=False):
    """Trapezoid mean of sign * vdd * i over [t_start, t_stop].

    i is taken as the current drawn from the supply. ngspice reports a source
    current flowing into its positive node, which is negative for a supply that
    delivers power, so pass sign=-1 with i(vdd). vdd is a number or a waveform
    sampled at t. A negative mean power raises MeasureError unless
    allow_negative is set, because it almost always means a wrong sign.
    """
    t, i = _waveform(t, i, "i")
    if np.ndim(vdd) == 0:
        vdd = np.full_like(t, float(vdd))
    else:
        _, vdd = _waveform(t, vdd, "vdd")
    if sign not in (1, -1):
        raise MeasureError("sign must be 1 or -1")
    t_start, t_stop = float(t_start), float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise MeasureError("window limits must be finite")
    if t_stop <= t_start:
        raise MeasureError(f"empty window [{t_start}, {t_stop}]")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"window [{t_start}, {t_stop}] lies outside the data [{t[0]}, {t[-1]}]")

    power = sign * vdd * i
    inside = (t > t_start) & (t < t_stop)
    window_t = np.concatenate([[t_start], t[inside], [t_stop]])
    window_p = np.concatenate([[np.interp(t_start, t, power)], power[inside],
                               [np.interp(t_stop, t, power)]])
    energy = np.sum(np.diff(window_t) * (window_p[1:] + window_p[:-1]) / 2)
    mean = energy / (t_stop - t_start)
    if mean < 0 and not allow_negative:
        raise MeasureError("mean supply power is negative, so check the sign of the current "
                           "(ngspice source currents need sign -1)")
    return float(mean)
