import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


LOG_LINE = re.compile(r"\s*([^\s=]+)\s*=(.*)")


def _text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None


def _is_number(cell):
    try:
        float(cell)
    except ValueError:
        return False
    return True


def read(path, names=(), min_rows=1):
    text = _text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file empty")
    (_, header), rows = lines[0], lines[1:]
    if any(_is_number(cell) for cell in header):
        raise MeasureError(f"{path}: header line of vector names missing")
    for number, cells in rows:
        if len(cells) != len(header):
            raise MeasureError(f"{path}: ragged row at line {number}: {len(cells)} cells, header has {len(header)}")
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: too few rows: {len(rows)}, need at least {min_rows}")
    try:
        data = np.array([cells for _, cells in rows], dtype=float)
    except ValueError:
        number, cells = next((number, cells) for number, cells in rows if not all(map(_is_number, cells)))
        cell = next(cell for cell in cells if not _is_number(cell))
        raise MeasureError(f"{path}: non-numeric cell {cell!r} at line {number}") from None
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasureError(f"{path}: non-finite cell at line {rows[row][0]}")
    table = {}
    index = 0
    while index < len(header):
        name = header[index]
        if name in table:
            raise MeasureError(f"{path}: column {name!r} appears twice apart")
        if index + 1 < len(header) and header[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1
    absent = [name for name in names if name not in table]
    if absent:
        raise MeasureError(f"{path}: column {', '.join(absent)} absent (has {', '.join(table)})")
    return table


def log_values(path, names):
    entries = {name: [] for name in names}
    for line in _text(path).splitlines():
        match = LOG_LINE.match(line)
        if match and match.group(1) in entries:
            entries[match.group(1)].append(match.group(2).split())
    values = {}
    for name, found in entries.items():
        if len(found) != 1:
            raise MeasureError(f"{path}: {name} appears {len(found)} times, need exactly once")
        cells = found[0]
        value = float(cells[0]) if cells and _is_number(cells[0]) else math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} has no finite number: {' '.join(cells)!r}")
        values[name] = value
    return values


def samples(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal) for signal in signals]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals):
        raise MeasureError(f"time and signals differ in shape: {[time.shape] + [signal.shape for signal in signals]}")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time needs at least 2 samples in rising order")
    return time, *signals


def window(time, signal, start, stop):
    time, signal = samples(time, signal)
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    # the file keeps 9 digits, so an end sample may sit a hair inside the nominal window
    slack = 1e-6 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"samples span {time[0]:g} to {time[-1]:g} s, window needs {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    return (
        np.concatenate(([start], time[inside], [stop])),
        np.concatenate((edges[:1], signal[inside], edges[1:])),
    )


def average(time, signal, start, stop):
    window_time, window_signal = window(time, signal, start, stop)
    return np.trapezoid(window_signal, window_time) / (stop - start)
