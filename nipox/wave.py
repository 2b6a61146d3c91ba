"""Measurements on sampled waveforms from ngspice."""

import math

import numpy as np


class MeasureError(ValueError):
    """The record does not hold what the measurement needs."""


def read_table(path, names):
    """Read an ngspice wrdata file into {name: array}, with "time" first.

    The deck writes it with wr_singlescale and wr_vecnames set: a header row, then a time
    column and one column for each vector.
    """
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if rows and not _is_number(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 3:
        raise MeasureError(f"{path} holds {len(rows)} rows, too few for a record")
    width = 1 + len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: every row needs {width} columns for {len(names)} vectors")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a word that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise from row to row")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names, 1):
        table[name] = data[:, index]
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 3:
        raise MeasureError("time and values need one equal length of three or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise")
    return time, values


def _window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds fewer than three samples")
    return time[keep], values[keep]


def crossings(time, values, level=0.0, rising=True):
    """Times at which the signal crosses level, by linear interpolation."""
    time, values = _check(time, values)
    shifted = values - level
    if rising:
        found = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    else:
        found = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    share = -shifted[found] / (shifted[found + 1] - shifted[found])
    return time[found] + share * (time[found + 1] - time[found])


def frequency(time, values, start, stop):
    """Mean frequency over the whole periods between rising zero crossings in the window."""
    time, values = _check(time, values)
    edges = crossings(*_window(time, values, start, stop))
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def edge_time(time, values, level, rising=True, after=0.0):
    """The first crossing of level after a given time."""
    time, values = _check(time, values)
    found = [moment for moment in crossings(time, values, level, rising) if moment >= after]
    if not found:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")
    return found[0]


def envelope(time, values):
    """Peak magnitude of each half cycle, at the time of the peak.

    The record is cut at its zero crossings, and the partial half cycles at either end are
    dropped, because their peak may lie outside the record. A stretch that never crosses zero
    gives one point, so a dead or clipped signal still shows its size.
    """
    time, values = _check(time, values)
    sign = np.signbit(values)
    cuts = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    pieces = np.split(np.arange(len(time)), cuts)
    if len(pieces) > 2:
        pieces = pieces[1:-1]
    times, peaks = [], []
    for piece in pieces:
        top = piece[np.argmax(np.abs(values[piece]))]
        times.append(time[top])
        peaks.append(abs(values[top]))
    return np.array(times), np.array(peaks)


def settle_time(time, values, start, final_window, tolerance_db=1.0):
    """Time from start until the envelope last lies outside tolerance_db of its final mean.

    The final value is the mean envelope over final_window (start, stop). The envelope must
    lie inside the tolerance at the end of the window, or the signal has not settled.
    """
    times, peaks = envelope(time, values)
    low, high = final_window
    inside = (times >= low) & (times <= high)
    if inside.sum() < 4:
        raise MeasureError("the final window holds fewer than four half cycles")
    final = peaks[inside].mean()
    if final <= 0:
        raise MeasureError("the final envelope is zero")
    ratio = 20 * np.log10(np.maximum(peaks, 1e-30) / final)
    outside = np.nonzero((np.abs(ratio) > tolerance_db) & (times >= start) & (times <= high))[0]
    if len(outside) and times[outside[-1]] >= times[inside][-4]:
        raise MeasureError("the envelope is still outside the tolerance at the end of the record")
    if not len(outside):
        return 0.0
    # the envelope crosses into the band between the last peak outside and the next one
    last = outside[-1]
    before, after = abs(ratio[last]), abs(ratio[last + 1])
    share = (before - tolerance_db) / (before - after) if before > after else 0.0
    return times[last] + share * (times[last + 1] - times[last]) - start


def whole_periods(time, values, start, stop):
    """(first, last) rising zero crossings in the window, bounding a whole number of periods."""
    edges = crossings(*_window(*_check(time, values), start, stop))
    if len(edges) < 2:
        raise MeasureError(f"fewer than two rising crossings between {start:g} and {stop:g} s")
    return edges[0], edges[-1]


def mean_over(time, values, start, stop):
    """Time average of a sampled signal from start to stop, trapezoidal."""
    time, values = _check(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the span {start:g} to {stop:g} s lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def power_dbm(watts):
    if not watts > 0:
        raise MeasureError(f"power {watts!r} W has no level in dBm")
    return 10 * math.log10(watts / 1e-3)


def worst_stress(devices, voltages):
    """The largest of |vgs|, |vgd| and |vds| for each oxide group.

    devices holds (name, oxide, drain, gate, source) with node names; voltages maps each
    node name to its waveform, all on one time base. Returns {oxide: (volts, device, pair)}.
    """
    worst = {}
    for name, oxide, drain, gate, source in devices:
        try:
            nodes = [np.asarray(voltages[node], dtype=float) for node in (drain, gate, source)]
        except KeyError as error:
            raise MeasureError(f"device {name} has no waveform for node {error.args[0]}") from None
        for label, (one, other) in (("gs", (1, 2)), ("gd", (1, 0)), ("ds", (0, 2))):
            difference = nodes[one] - nodes[other]
            if not np.all(np.isfinite(difference)):
                raise MeasureError(f"device {name} has a value that is not finite")
            peak = float(np.max(np.abs(difference)))
            if oxide not in worst or peak > worst[oxide][0]:
                worst[oxide] = (peak, name, label)
    if not worst:
        raise MeasureError("no device was given")
    return worst


def code_table(text, label, count):
    """Values from lines 'label CODE VALUE' of a log, one for each code from 0 to count - 1."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        if len(words) != 3:
            raise MeasureError(f"cannot read the line {line.strip()!r}")
        try:
            code, value = int(float(words[1])), float(words[2])
        except ValueError:
            raise MeasureError(f"cannot read the line {line.strip()!r}") from None
        if code in found or not 0 <= code < count or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the line {line.strip()!r} repeats a code or holds no valid value")
        found[code] = value
    if len(found) != count:
        raise MeasureError(f"{len(found)} of {count} codes have a '{label}' line")
    return [found[code] for code in range(count)]


def code_steps(frequencies):
    """(monotonic, smallest step, largest step) of a bank whose frequency must fall with code."""
    if len(frequencies) < 2:
        raise MeasureError("a bank needs two codes or more")
    steps = -np.diff(np.asarray(frequencies, dtype=float))
    return bool(np.all(steps > 0)), float(steps.min()), float(steps.max())


def amplitude(time, values, start, stop):
    """Mean envelope over a window; zero where the signal never crosses zero there."""
    times, peaks = envelope(*_window(*_check(time, values), start, stop))
    if len(times) < 3:
        return 0.0
    return float(peaks[1:-1].mean() if len(peaks) > 3 else peaks.mean())


def stop_time(time, values, edge, reference, fraction=0.1):
    """Time from edge until the envelope falls for good below fraction of reference."""
    times, peaks = envelope(time, values)
    if reference <= 0:
        raise MeasureError("the reference amplitude is not positive")
    after = times >= edge
    if not after.any():
        raise MeasureError(f"the record ends before {edge:g} s")
    loud = np.nonzero(after & (peaks >= fraction * reference))[0]
    if len(loud) and loud[-1] == len(times) - 1:
        raise MeasureError("the signal has not died down by the end of the record")
    return float(times[loud[-1]] - edge) if len(loud) else 0.0
