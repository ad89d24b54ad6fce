import math
import re

import numpy as np


class MeasureError(Exception):
    pass


def printed_voltages(text):
    """Every "name = value" line of an ngspice log, as `print all` writes node voltages after an operating point."""
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", text)}


def read_columns(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per name, as arrays keyed by name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return columns


def rising_edges(time, value, level):
    """Times at which value crosses level upwards, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_errors(reference, feedback, period):
    """Feedback minus reference edge time for every reference edge that has a feedback edge within half a period."""
    feedback = np.asarray(feedback, float)
    if feedback.size == 0:
        raise MeasureError("no feedback edge")
    errors = []
    for edge in np.asarray(reference, float):
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) <= period / 2:
            errors.append((edge, nearest - edge))
    return np.array(errors).reshape(-1, 2)


def detector_errors(reference, feedback):
    """Feedback minus reference edge time for each pair that a tri-state phase detector closes.

    An edge sets its side; a second edge on a side already set is lost, as in the flop it sets;
    when both sides are set they pair and clear. So an error can exceed a period, as it does in the
    detector, and it never wraps. Returns rows of (reference edge, error).
    """
    events = sorted([(float(t), 0) for t in reference] + [(float(t), 1) for t in feedback])
    if not any(side for _, side in events) or all(side for _, side in events):
        raise MeasureError("the detector needs edges on both inputs")
    held = [None, None]
    errors = []
    for instant, side in events:
        if held[side] is None:
            held[side] = instant
        if held[0] is not None and held[1] is not None:
            errors.append((held[0], held[1] - held[0]))
            held = [None, None]
    return np.array(errors).reshape(-1, 2)


def worst_of_last(errors, count):
    """Largest magnitude of the last count errors, with its sign."""
    if len(errors) < count:
        raise MeasureError(f"only {len(errors)} paired edges, {count} needed")
    tail = errors[-count:, 1]
    return float(tail[np.argmax(np.abs(tail))])


def settling_time(errors, bound, start=0.0):
    """First reference edge after start from which every error stays within bound; None if it never settles."""
    late = errors[errors[:, 0] >= start]
    outside = np.nonzero(np.abs(late[:, 1]) > bound)[0]
    if outside.size == 0:
        return float(late[0, 0]) if len(late) else None
    if outside[-1] == len(late) - 1:
        return None
    return float(late[outside[-1] + 1, 0])


def bus_codes(time, bits, level, sample_times):
    """Integer value of a bus, bit 0 first, sampled at the given times."""
    codes = []
    for instant in sample_times:
        code = 0
        for weight, bit in enumerate(bits):
            if np.interp(instant, time, bit) >= level:
                code |= 1 << weight
        codes.append(code)
    return codes


def code_changes(codes):
    """Number of steps between successive distinct values of a sampled code."""
    return sum(1 for before, after in zip(codes, codes[1:]) if before != after)


def frequency(edges, count):
    """Mean frequency over the last count periods of a list of edge times."""
    if count < 1 or len(edges) < count + 1:
        raise MeasureError(f"only {len(edges)} edges, {max(count, 1) + 1} needed")
    span = edges[-1] - edges[-1 - count]
    if not span > 0 or not math.isfinite(span):
        raise MeasureError("edges do not advance")
    return count / span
