#!/usr/bin/env python3
"""Band table, control gain, vctrl capacitance and device voltages of the ring bench."""
import csv
import math
import os
import sys

import numpy as np

CODES = range(32)
VCTRL = (0.3, 0.4, 0.6, 0.8, 0.9)
CYCLES = 6
STEP_MHZ = 25.0
STAGES = range(4)


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as err:
            raise MeasureError(f"garbled file {path}: {err}") from err
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise MeasureError(f"garbled file {path}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"non-finite values in {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def rising_crossings(time, signal):
    """Times where the signal rises through zero, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, cycles=None):
    """Frequency over the first whole cycles of a differential signal."""
    cycles = CYCLES if cycles is None else cycles
    crossings = rising_crossings(time, signal)
    if len(crossings) < cycles + 1:
        raise MeasureError(f"only {max(len(crossings) - 1, 0)} cycles, {cycles} needed")
    span = crossings[cycles] - crossings[0]
    if span <= 0:
        raise MeasureError("crossings out of order")
    return cycles / span


def interval(freqs):
    return min(freqs), max(freqs)


def overlap_pct(band_a, band_b):
    """Overlap of two bands as a share of the narrower band's span."""
    low_a, high_a = interval(band_a)
    low_b, high_b = interval(band_b)
    narrow = min(high_a - low_a, high_b - low_b)
    if narrow <= 0:
        raise MeasureError("a band has no span")
    return 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrow


def band_range(bands):
    """Lowest frequency of the slowest band and highest of the fastest, at mid window."""
    mid = VCTRL.index(0.6)
    slowest = min(bands, key=lambda c: bands[c][mid])
    fastest = max(bands, key=lambda c: bands[c][mid])
    return min(bands[slowest]), max(bands[fastest])


def least_overlap(bands):
    codes = sorted(bands)
    return min(overlap_pct(bands[a], bands[b]) for a, b in zip(codes, codes[1:]))


def least_span_steps(bands):
    """Smallest ratio of the narrower span of two adjacent bands to their step at mid window."""
    mid = VCTRL.index(0.6)
    codes = sorted(bands)
    ratios = []
    for a, b in zip(codes, codes[1:]):
        step = bands[a][mid] - bands[b][mid]
        if step <= 0:
            raise MeasureError(f"code {b} is not slower than code {a}")
        span = min(max(bands[a]) - min(bands[a]), max(bands[b]) - min(bands[b]))
        ratios.append(span / step)
    return min(ratios)


def kvco(vctrl, freqs):
    """Gain at 0.35, 0.6 and 0.85 V from the five control points."""
    table = dict(zip(vctrl, freqs))
    try:
        low = (table[0.4] - table[0.3]) / 0.1
        mid = (table[0.8] - table[0.4]) / 0.4
        high = (table[0.9] - table[0.8]) / 0.1
    except KeyError as err:
        raise MeasureError(f"control point {err} missing") from err
    return low, mid, high


def law_fit(codes, freqs):
    """Fit 1/f = k (alpha + code) and return alpha and the worst misfit in codes."""
    codes = np.asarray(codes, dtype=float)
    period = 1.0 / np.asarray(freqs, dtype=float)
    slope, offset = np.polyfit(codes, period, 1)
    if slope <= 0:
        raise MeasureError("1/f does not grow with code")
    misfit = (period - (offset + slope * codes)) / slope
    return offset / slope, float(np.max(np.abs(misfit)))


def charge_step(time, current, signal, start, stop):
    """Charge delivered between two instants, each averaged over the cycle before it."""
    crossings = rising_crossings(time, signal)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))))

    def settled(at):
        before = crossings[crossings <= at]
        if len(before) < 2:
            raise MeasureError(f"no whole cycle before {at:g} s")
        window = (time >= before[-2]) & (time <= before[-1])
        return np.trapezoid(charge[window], time[window]) / (before[-1] - before[-2])

    return settled(stop) - settled(start)


def load_bands(folder):
    bands = {}
    for code in CODES:
        bands[code] = []
        for vc in VCTRL:
            table = read_table(os.path.join(folder, f"ring_c{code}_v{vc:g}.txt"))
            bands[code].append(frequency(table["time"], table["diff"]) / 1e9)
    return bands


def device_voltages(folder):
    """Largest npn13G2 Vce and largest lv MOS terminal voltage over the saved cycles."""
    vce = -math.inf
    lv = -math.inf
    for code in (0, 31):
        v = read_table(os.path.join(folder, f"ring_nodes_c{code}.txt"))
        node = lambda name: v[f"v({name})"]
        vcc = node("vcc_ring")
        ctrl = node("vctrl")
        for k in STAGES:
            for side in "pn":
                collector = node(f"xring.c{k}{side}")
                emitter = node(f"xring.e{k}{side}")
                vce = max(vce, np.max(collector - emitter))
                vce = max(vce, np.max(emitter - node(f"xring.t{k}")))
                vce = max(vce, np.max(vcc - node(f"ph{k}{side}")))
                for slice_ in (1, 2, 3):
                    gate = node(f"xring.g{k}{side}{slice_}")
                    lv = max(lv, np.max(np.abs(gate)), np.max(np.abs(gate - ctrl)))
                for bit in range(5):
                    drain = node(f"xring.s{k}{side}{bit}")
                    gate = node(f"b{bit}")
                    lv = max(lv, np.max(np.abs(drain)), np.max(np.abs(drain - gate)), np.max(np.abs(gate)))
        lv = max(lv, np.max(np.abs(ctrl)))
    return float(vce), float(lv)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    bands = load_bands(folder)
    mid = VCTRL.index(0.6)
    figures = []

    f_low, f_high = band_range(bands)
    figures.append(("f_low_ghz", f_low))
    figures.append(("f_high_ghz", f_high))
    figures.append(("f_code00_ghz", bands[0][mid]))
    figures.append(("f_code31_ghz", bands[31][mid]))
    figures.append(("overlap_min_pct", least_overlap(bands)))
    figures.append(("span_steps_min", least_span_steps(bands)))

    alpha, misfit = law_fit(list(CODES), [bands[c][mid] for c in CODES])
    figures.append(("alpha", alpha))
    figures.append(("law_misfit_codes", misfit))

    edge_ratios = []
    for c in CODES:
        low, centre, high = (1e3 * g for g in kvco(VCTRL, bands[c]))
        if centre <= 0:
            raise MeasureError(f"code {c} has no positive gain at 0.6 V")
        figures.append((f"kvco_c{c:02d}_v0p35_mhz_v", low))
        figures.append((f"kvco_c{c:02d}_v0p60_mhz_v", centre))
        figures.append((f"kvco_c{c:02d}_v0p85_mhz_v", high))
        edge_ratios += [low / centre, high / centre]
    figures.append(("kvco_edge_ratio_min", min(edge_ratios)))
    figures.append(("kvco_edge_ratio_max", max(edge_ratios)))

    cap = read_table(os.path.join(folder, "ring_vctrl_cap.txt"))
    ctrl = cap["v(vctrl)"]
    delta_v = ctrl[-1] - ctrl[0]
    if abs(delta_v) < 1e-3:
        raise MeasureError("vctrl was not stepped")
    start = cap["time"][np.argmax(np.abs(ctrl - ctrl[0]) > 1e-4 * abs(delta_v))]
    stop = cap["time"][-1]
    delivered = -charge_step(cap["time"], cap["ictrl"], cap["diff"], start, stop)
    figures.append(("vctrl_cap_ff", 1e15 * delivered / delta_v))

    vce, lv = device_voltages(folder)
    figures.append(("vce_max_v", vce))
    figures.append(("lv_vmax_v", lv))

    current = [read_table(os.path.join(folder, f"ring_icc_c{c}.txt")) for c in (0, 31)]
    figures.append(("icc_ma", 1e3 * max(float(np.mean(t["icc"])) for t in current)))

    for code in (0, 31):
        drift = []
        for deg in (-40, 125):
            table = read_table(os.path.join(folder, f"ring_temp_c{code}_t{deg}.txt"))
            drift.append(frequency(table["time"], table["diff"]) / 1e9)
        change = 1e3 * (drift[1] - drift[0])
        neighbour = 1 if code == 0 else code - 1
        step = 1e3 * abs(bands[code][mid] - bands[neighbour][mid])
        half_span = 500.0 * (max(bands[code]) - min(bands[code]))
        figures.append((f"drift_c{code:02d}_mhz", change))
        figures.append((f"drift_c{code:02d}_pct", 100.0 * (drift[1] - drift[0]) / drift[0]))
        figures.append((f"lock_margin_c{code:02d}_mhz", half_span - step / 2 - STEP_MHZ - abs(change)))

    with open(os.path.join(folder, "bands.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code"] + [f"f_v{vc:g}_ghz" for vc in VCTRL] + ["span_mhz"])
        for c in CODES:
            writer.writerow([c] + [f"{f:.5f}" for f in bands[c]] + [f"{1e3 * (max(bands[c]) - min(bands[c])):.1f}"])

    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
