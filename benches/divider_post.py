#!/usr/bin/env python3
"""Input periods counted in each fb and f8 period of the divider bench."""
import os
import sys

import numpy as np

from ring_post import MeasureError, read_table

WAVES = "divider_waves.txt"
WINDOWS = "divider_windows.txt"
# a differential input of 0.6 V peak to peak; a CMOS output between gnd and twice the threshold
INPUT_HYSTERESIS = 0.05
OUTPUT_HYSTERESIS = 0.2


def read_waves(path):
    """Columns of the divider bench's wrdata file, checked for the time and input columns."""
    waves = read_table(path)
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


def rising_crossings(time, signal, level, hysteresis=0.0):
    """Times where the signal rises through level, linearly interpolated.

    A crossing counts only once the signal has been below level - hysteresis since the last one
    and then reaches level + hysteresis, so that a wiggle at the level is not taken for an edge.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    crossings, armed, last = [], False, None
    for index in range(1, len(signal)):
        if signal[index - 1] < 0 <= signal[index]:
            fraction = -signal[index - 1] / (signal[index] - signal[index - 1])
            last = time[index - 1] + fraction * (time[index] - time[index - 1])
        if signal[index] < -hysteresis:
            armed = True
        elif armed and signal[index] >= hysteresis and last is not None:
            crossings.append(last)
            armed = False
    return np.array(crossings)


def count_window(waves, threshold, window):
    """Input periods in each of the first output periods inside the window, and the worst fraction left over.

    Each period is the time between rising output edges over the mean input period in the window,
    rounded, so that a latency that moves by less than half an input period moves no count.
    """
    name, start, end, ratio, signal, periods = window
    if signal not in waves:
        raise MeasureError(f"{name}: no column {signal}")
    edges = rising_crossings(waves["time"], waves[signal], threshold, OUTPUT_HYSTERESIS * threshold)
    edges = edges[(edges >= start) & (edges <= end)]
    if len(edges) < periods + 1:
        raise MeasureError(f"{name}: {len(edges)} rising edges of {signal} between {start:.4g} and {end:.4g} s, "
                           f"{periods + 1} needed")
    edges = edges[:periods + 1]
    inputs = rising_crossings(waves["time"], waves["vin"], 0.0, INPUT_HYSTERESIS)
    inside = inputs[(inputs >= edges[0]) & (inputs <= edges[-1])]
    if len(inside) < 2:
        raise MeasureError(f"{name}: no input edges inside the window")
    input_period = (inside[-1] - inside[0]) / (len(inside) - 1)
    spans = np.diff(edges) / input_period
    counts = [int(np.floor(span + 0.5)) for span in spans]
    drift = float(np.max(np.abs(spans - np.floor(spans + 0.5))))
    return counts, (edges[-1] - edges[0]) / (periods * input_period), drift


def measure(folder):
    waves = read_waves(os.path.join(folder, WAVES))
    windows, threshold = read_windows(os.path.join(folder, WINDOWS))
    figures, errors, checked, worst_drift = {}, 0, 0, 0.0
    for window in windows:
        name, ratio = window[0], window[3]
        counts, mean_ratio, drift = count_window(waves, threshold, window)
        worst_drift = max(worst_drift, drift)
        for index, count in enumerate(counts, 1):
            if count != ratio:
                print(f"{name}: period {index} holds {count} input periods, not {ratio}")
                errors += 1
        checked += len(counts)
        figures[f"div_ratio_{name}"] = mean_ratio
    figures["edge_drift_periods"] = worst_drift
    # the divider's first feedback edge after the supplies ramp; the first window opens at the bench's settle time
    first = rising_crossings(waves["time"], waves["fb_wave"], threshold) if "fb_wave" in waves else []
    if len(first) == 0:
        raise MeasureError("fb_wave has no rising edge")
    figures["fb_start_ns"] = float(first[0]) * 1e9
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
