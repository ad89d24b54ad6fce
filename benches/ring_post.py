#!/usr/bin/env python3
"""Band table, control gain, vctrl capacitance, device voltages and hold margin of the ring bench."""
import csv
import math
import os
import sys

import numpy as np

CODES = range(32)
VCTRL = (0.3, 0.4, 0.6, 0.8, 0.9)
HOLD_VCTRL = (0.3, 0.6, 0.9)
HOLD_CODES = (4, 14, 27)
HOLD_TEMPS = (-40, 125)
HOLD_SUPPLIES = ("2.375", "2.625")
RANGE_GHZ = (1.6, 3.1)
COUNT_MHZ = 25.0
CAP_CODE = 15
MIN_CYCLES = 1
LEVEL_TOLERANCE = 1e-4
STAGES = range(4)
BITS = range(5)

# share of a flat control segment skipped before counting
# The first segment carries the start-up, the others the settling after a step.
SKIP_FIRST = 0.59
SKIP_LATER = 0.4

# differential phases of the four stages
PHASES = ("diff", "diff1", "diff2", "diff3")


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


def phase_columns(table):
    missing = [name for name in PHASES if name not in table]
    if missing:
        raise MeasureError(f"phases {', '.join(missing)} not saved")
    return [table[name] for name in PHASES]


def frequency(time, signals, start=None, stop=None, cycles=MIN_CYCLES):
    """Frequency over the whole cycles between start and stop.

    Every phase gives two crossings a cycle, rising and falling, and each of these eight
    counts its own whole cycles, so that a window of a little over one period is enough.
    The cycles are summed over all eight, and at least the given number must fit."""
    counted = 0
    span = 0.0
    for signal in signals:
        for sign in (1, -1):
            crossings = rising_crossings(time, sign * np.asarray(signal, dtype=float))
            if start is not None:
                crossings = crossings[crossings >= start]
            if stop is not None:
                crossings = crossings[crossings <= stop]
            if len(crossings) < 2:
                continue
            if crossings[-1] <= crossings[0]:
                raise MeasureError("crossings out of order")
            counted += len(crossings) - 1
            span += crossings[-1] - crossings[0]
    if counted < cycles or span <= 0:
        raise MeasureError(f"only {counted} cycles, {cycles} needed")
    return counted / span


def flat_window(time, vctrl, level, first):
    """Counting window of the flat control segment at one level."""
    index = np.nonzero(np.abs(vctrl - level) < LEVEL_TOLERANCE)[0]
    if len(index) < 2:
        raise MeasureError(f"vctrl never sits at {level} V")
    if np.any(np.diff(index) != 1):
        raise MeasureError(f"vctrl visits {level} V twice")
    begin, end = time[index[0]], time[index[-1]]
    return begin + (SKIP_FIRST if first else SKIP_LATER) * (end - begin), end


def stepped_frequencies(table, levels):
    """Frequency at every control level of one stepped transient, in GHz."""
    time = table["time"]
    vctrl = table["v(vctrl)"]
    result = []
    for i, level in enumerate(levels):
        start, stop = flat_window(time, vctrl, level, i == 0)
        result.append(frequency(time, phase_columns(table), start, stop) / 1e9)
    return result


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


def steps(bands):
    """Step to the next code at mid window, for every code but the last."""
    mid = VCTRL.index(0.6)
    codes = sorted(bands)
    result = {}
    for a, b in zip(codes, codes[1:]):
        step = bands[a][mid] - bands[b][mid]
        if step <= 0:
            raise MeasureError(f"code {b} is not slower than code {a}")
        result[a] = step
    return result


def least_span_steps(bands):
    """Smallest ratio of the narrower span of two adjacent bands to their step at mid window."""
    codes = sorted(bands)
    ratios = []
    for a, step in steps(bands).items():
        b = codes[codes.index(a) + 1]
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


def vctrl_capacitance(table, low=0.4, high=0.6):
    """Charge drawn by the step of vctrl from low to high, per volt, at the end of each flat segment."""
    time, vctrl = table["time"], table["v(vctrl)"]
    _, before = flat_window(time, vctrl, low, False)
    _, after = flat_window(time, vctrl, high, False)
    delivered = -charge_step(time, table["ictrl"], table["diff"], before, after)
    capacitance = delivered / (high - low)
    if capacitance <= 0:
        raise MeasureError("vctrl draws no charge when stepped")
    return capacitance


def load_bands(folder):
    bands = {}
    tables = {}
    for code in CODES:
        table = read_table(os.path.join(folder, f"ring_c{code}.txt"))
        bands[code] = stepped_frequencies(table, VCTRL)
        if code in (0, CAP_CODE, 31):
            tables[code] = table
    return bands, tables


def device_voltages(folder):
    """Largest npn13G2 Vce and largest lv MOS terminal voltage over the saved transients."""
    vce = -math.inf
    lv = -math.inf

    def spread(*nodes):
        stack = np.vstack(nodes)
        return float(np.max(np.max(stack, axis=0) - np.min(stack, axis=0)))

    for code in (0, 31):
        v = read_table(os.path.join(folder, f"ring_nodes_c{code}.txt"))

        def node(name):
            key = f"v({name})"
            if key not in v:
                raise MeasureError(f"node {name} not saved")
            return v[key]

        zero = np.zeros_like(v["time"])
        vcc = node("vcc_ring")
        ctrl = node("vctrl")
        for k in STAGES:
            for side in "pn":
                emitter = node(f"xring.e{k}{side}")
                vce = max(vce, np.max(node(f"xring.c{k}{side}") - emitter))
                vce = max(vce, np.max(emitter - node(f"xring.t{k}")))
                vce = max(vce, np.max(vcc - node(f"ph{k}{side}")))
        # stages 2 and 3 repeat the slices of stages 0 and 1 with the sides swapped
        for k in (0, 1):
            for side in "pn":
                for bit in BITS:
                    gate = node(f"b{bit}")
                    bank = node(f"xring.s{k}{side}{bit}")
                    cap_side = node(f"xring.a{k}{side}{bit}")
                    channel = node(f"xring.w{k}{side}{bit}")
                    lv = max(lv, spread(bank, gate, zero))
                    lv = max(lv, spread(cap_side, gate, channel, zero))
                    lv = max(lv, spread(channel, ctrl, zero))
                lv = max(lv, spread(node(f"xring.w{k}{side}f"), ctrl, zero))
        for level in range(1, 5):
            lv = max(lv, spread(node("vdd"), node(f"xring.tap{level}"), node(f"xring.lev{level}"), zero))
        # bias filter's bypass and its gate drive
        lv = max(lv, spread(node("vdd"), node("vbt"), node("xring.vbtf"), node("xring.bypass_b"), zero))
    return float(vce), float(lv)


def load_hold(folder):
    """Frequencies of the hold runs: {(code, temp, supply): [f at 0.3, 0.6, 0.9 V]}."""
    result = {}
    for code in HOLD_CODES:
        for temp in HOLD_TEMPS:
            for supply in HOLD_SUPPLIES:
                table = read_table(os.path.join(folder, f"ring_hold_c{code}_t{temp}_v{supply}.txt"))
                result[(code, temp, supply)] = stepped_frequencies(table, HOLD_VCTRL)
    return result


def hold_bands(bands, hold, code):
    """Band of a code at 0.3, 0.6 and 0.9 V in every hold condition.

    A measured code takes its own runs. Any other code takes its band at the corner and the
    relative change of the nearest measured codes, interpolated linearly in code and held at
    the end codes."""
    points = [VCTRL.index(v) for v in HOLD_VCTRL]
    own = np.array([bands[code][i] for i in points])
    result = {}
    for temp in HOLD_TEMPS:
        for supply in HOLD_SUPPLIES:
            if code in HOLD_CODES:
                result[(temp, supply)] = np.array(hold[(code, temp, supply)])
                continue
            ratios = np.array([np.array(hold[(c, temp, supply)]) / np.array([bands[c][i] for i in points])
                               for c in HOLD_CODES])
            ratio = np.array([np.interp(code, HOLD_CODES, ratios[:, j]) for j in range(len(points))])
            result[(temp, supply)] = own * ratio
    return result


def hold_margin(band_sets, half_step):
    """Least margin in GHz of a band left at mid window at one temperature and used at the other.

    Calibration leaves the band within half_step of the target at 0.6 V. At the other
    temperature, and either supply, the band must still reach the target inside the window."""
    mid = HOLD_VCTRL.index(0.6)
    margins = []
    for (temp_a, supply_a), band_a in band_sets.items():
        for (temp_b, supply_b), band_b in band_sets.items():
            if temp_a == temp_b:
                continue
            held = band_a[mid]
            margins.append(max(band_b) - (held + half_step))
            margins.append((held - half_step) - min(band_b))
    if not margins:
        raise MeasureError("no pair of temperatures in the hold runs")
    return min(margins)


def needed_codes(bands):
    """Codes whose band reaches into the output range."""
    codes = [c for c in bands if min(bands[c]) <= RANGE_GHZ[1] and max(bands[c]) >= RANGE_GHZ[0]]
    if not codes:
        raise MeasureError("no band reaches the output range")
    return sorted(codes)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    bands, tables = load_bands(folder)
    mid = VCTRL.index(0.6)
    figures = []

    f_low, f_high = band_range(bands)
    figures.append(("f_low_ghz", f_low))
    figures.append(("f_high_ghz", f_high))
    figures.append(("f_code00_ghz", bands[0][mid]))
    figures.append(("f_code31_ghz", bands[31][mid]))
    figures.append(("overlap_min_pct", least_overlap(bands)))
    figures.append(("span_steps_min", least_span_steps(bands)))
    spans = [100.0 * (max(bands[c]) - min(bands[c])) / bands[c][mid] for c in CODES]
    figures.append(("span_min_pct", min(spans)))
    figures.append(("span_max_pct", max(spans)))

    alpha, misfit = law_fit(list(CODES), [bands[c][mid] for c in CODES])
    figures.append(("alpha", alpha))
    figures.append(("law_misfit_codes", misfit))

    edge_ratios = []
    signs = set()
    for c in CODES:
        low, centre, high = (1e3 * g for g in kvco(VCTRL, bands[c]))
        if centre == 0:
            raise MeasureError(f"code {c} has no gain at 0.6 V")
        signs.add(1 if centre > 0 else -1)
        figures.append((f"kvco_c{c:02d}_v0p35_mhz_v", low))
        figures.append((f"kvco_c{c:02d}_v0p60_mhz_v", centre))
        figures.append((f"kvco_c{c:02d}_v0p85_mhz_v", high))
        edge_ratios += [low / centre, high / centre]
    if len(signs) != 1:
        raise MeasureError("the gain changes sign between codes")
    figures.append(("kvco_sign", signs.pop()))
    figures.append(("kvco_edge_ratio_min", min(edge_ratios)))
    figures.append(("kvco_edge_ratio_max", max(edge_ratios)))

    for code in (0, CAP_CODE, 31):
        figures.append((f"vctrl_cap_c{code:02d}_ff", 1e15 * vctrl_capacitance(tables[code])))
    figures.append(("vctrl_cap_ff", 1e15 * vctrl_capacitance(tables[CAP_CODE])))

    vce, lv = device_voltages(folder)
    figures.append(("vce_max_v", vce))
    figures.append(("lv_vmax_v", lv))

    current = [read_table(os.path.join(folder, f"ring_icc_c{c}.txt")) for c in (0, 31)]
    figures.append(("icc_ma", 1e3 * max(float(np.mean(t["icc"])) for t in current)))

    # drift at fixed code and vctrl over temperature and vcc
    hold = load_hold(folder)
    hold_mid = HOLD_VCTRL.index(0.6)
    spreads = []
    for code in HOLD_CODES:
        runs = [hold[(code, t, s)] for t in HOLD_TEMPS for s in HOLD_SUPPLIES]
        cold = np.mean([hold[(code, -40, s)][hold_mid] for s in HOLD_SUPPLIES])
        hot = np.mean([hold[(code, 125, s)][hold_mid] for s in HOLD_SUPPLIES])
        figures.append((f"drift_c{code:02d}_pct", 100.0 * (hot - cold) / cold))
        for j in range(len(HOLD_VCTRL)):
            values = [run[j] for run in runs]
            spreads.append(100.0 * (max(values) - min(values)) / min(values))
    figures.append(("drift_max_pct", max(spreads)))

    # hold margin over the codes that the range needs
    step = steps(bands)
    margins = {}
    for code in needed_codes(bands):
        neighbours = [step[c] for c in (code - 1, code) if c in step]
        half_step = max(neighbours) / 2 + COUNT_MHZ / 1e3
        margins[code] = 1e3 * hold_margin(hold_bands(bands, hold, code), half_step)
    for code in HOLD_CODES:
        if code in margins:
            figures.append((f"hold_margin_c{code:02d}_mhz", margins[code]))
    worst = min(margins, key=margins.get)
    figures.append(("hold_codes_first", min(margins)))
    figures.append(("hold_codes_last", max(margins)))
    figures.append(("hold_worst_code", worst))
    figures.append(("hold_margin_min_mhz", margins[worst]))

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
