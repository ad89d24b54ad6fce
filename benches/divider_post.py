#!/usr/bin/env python3
"""Input periods counted in each fb and f8 period of the divider bench."""
import os
import sys

import numpy as np

WAVES = "divider_waves.txt"
WINDOWS = "divider_windows.txt"


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"garbled file {path}: {error}") from error
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"garbled file {path}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"non-finite values in {path}")
    waves = {name: data[:, index] for index, name in enumerate(names)}
    for name in ("time", "vin"):
        if name not in waves:
            raise MeasureError(f"{path} has no column {name}")
    if np.any(np.diff(waves["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return waves


def read_windows(path):
    """Segment windows as (name, start, end, ratio, signal), and the threshold of the CMOS outputs."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    windows, threshold = [], None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                if fields[0] == "threshold" and len(fields) == 2:
                    threshold = float(fields[1])
                elif fields[0] == "window" and len(fields) == 7:
                    name, start, end, ratio, signal, periods = fields[1:]
                    windows.append((name, float(start), float(end), int(ratio), signal, int(periods)))
                else:
                    raise ValueError("unknown line")
            except ValueError as error:
                raise MeasureError(f"garbled line in {path}: {line.strip()} ({error})") from error
    if threshold is None or not windows:
        raise MeasureError(f"{path} has no threshold or no window")
    return windows, threshold


def rising_crossings(time, signal, level):
    """Times where the signal rises through level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def count_window(waves, threshold, window):
    """Input rising edges in each of the first periods of the output inside the window."""
    name, start, end, ratio, signal, periods = window
    if signal not in waves:
        raise MeasureError(f"{name}: no column {signal}")
    edges = rising_crossings(waves["time"], waves[signal], threshold)
    edges = edges[(edges >= start) & (edges <= end)]
    if len(edges) < periods + 1:
        raise MeasureError(f"{name}: {len(edges)} rising edges of {signal} between {start:.4g} and {end:.4g} s, "
                           f"{periods + 1} needed")
    inputs = rising_crossings(waves["time"], waves["vin"], 0.0)
    counts = [int(np.count_nonzero((inputs > first) & (inputs <= second)))
              for first, second in zip(edges[:periods], edges[1:periods + 1])]
    span = edges[periods] - edges[0]
    inside = inputs[(inputs >= edges[0]) & (inputs <= edges[periods])]
    if len(inside) < 2:
        raise MeasureError(f"{name}: no input edges inside the window")
    input_period = (inside[-1] - inside[0]) / (len(inside) - 1)
    return counts, span / (periods * input_period)


def measure(folder):
    waves = read_waves(os.path.join(folder, WAVES))
    windows, threshold = read_windows(os.path.join(folder, WINDOWS))
    figures, errors, checked = {}, 0, 0
    for window in windows:
        name, ratio = window[0], window[3]
        counts, mean_ratio = count_window(waves, threshold, window)
        for index, count in enumerate(counts, 1):
            if count != ratio:
                print(f"{name}: period {index} holds {count} input periods, not {ratio}")
                errors += 1
        checked += len(counts)
        figures[f"div_ratio_{name}"] = mean_ratio
    figures["periods_checked"] = checked
    figures["count_errors"] = errors
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
