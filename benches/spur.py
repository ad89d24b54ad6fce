import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_measure as measure  # noqa: E402
from model_bench import BenchError, Deck, pfd_at_rest, printed  # noqa: E402

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 30e-12
FIRST_EDGE = 3e-9

# lock runs: the pump at the low end of the scales in use, where Q / Icp is largest
LEVELS = (0.3, 0.6, 0.9)
SCALE = 17
DELAYS = (-60e-12, 60e-12)
CYCLES = 5
LOCK_STEP = 20e-12

# the ring's varactor load on vctrl, 0.8 to 1.0 pF in the ring bench and the ring fit: 0.9 pF of cap_cmim
VCTRL_CAP = "cap_cmim w=24.5e-6 l=24.5e-6 m=1"

# ring run: code 0 is the fastest band and has the largest gain; vctrl steps through three pairs of levels
RING_CODE = 0
RING_LEVELS = (0.3, 0.4, 0.55, 0.65, 0.8, 0.9)
RING_START = 3e-9
PLATEAU = 3e-9
RING_SETTLE = 1.2e-9
RING_STEP = 6e-12


# measurements

def lock_delay(delays, charges):
    """Feedback delay at which the net charge of a cycle is zero, from two runs, and the charge per second of delay."""
    (first, second), (low, high) = delays, charges
    if first == second:
        raise BenchError("the two lock runs have the same delay")
    slope = (high - low) / (second - first)
    if not slope > 0:
        raise BenchError(f"the net charge falls as the feedback edge comes later ({slope * 1e-6:.3g} uA), so up and dn are swapped")
    return first - low / slope, slope


def fundamental(time, value, period):
    """Complex amplitude of the first harmonic of one period of a waveform, its drift over the period taken out."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 16 or not np.all(np.isfinite(value)):
        raise BenchError("too few or unusable samples for the ripple")
    span = time[-1] - time[0]
    if abs(span - period) > 0.02 * period:
        raise BenchError(f"the ripple window spans {span * 1e9:.3f} ns, not one period")
    grid = np.linspace(time[0], time[-1], 4001)
    wave = np.interp(grid, time, value)
    wave = wave - (wave[-1] - wave[0]) * (grid - grid[0]) / span
    phase = np.exp(-2j * np.pi * (grid - grid[0]) / span)
    return 2 * np.trapezoid(wave * phase, grid) / span


def spur_dbc(gain, amplitude, reference=REFERENCE_HZ):
    """Sideband of a frequency modulation by a sine of the given amplitude, gain in Hz/V, relative to the carrier."""
    if not gain > 0 or not amplitude > 0:
        raise BenchError(f"gain {gain:.4g} Hz/V and ripple {amplitude:.4g} V must be positive")
    return 20 * math.log10(gain * amplitude / (2 * reference))


def plateau_frequencies(time, difference, levels, start, plateau, settle):
    """Ring frequency on each vctrl plateau from the rising zero crossings after the settling part."""
    edges = measure.rising_edges(time, difference, 0.0)
    frequencies = []
    for index, _ in enumerate(levels):
        begin = start + index * plateau + settle
        inside = edges[(edges >= begin) & (edges <= start + (index + 1) * plateau)]
        if len(inside) < 4:
            raise BenchError(f"only {len(inside)} ring edges on plateau {index}")
        frequencies.append(measure.frequency(inside, len(inside) - 1))
    return frequencies


def largest_gain(levels, frequencies):
    """Largest magnitude of the slope of each consecutive pair of plateaus (0.3-0.4, 0.55-0.65, 0.8-0.9 V)."""
    if len(levels) != len(frequencies) or len(levels) % 2:
        raise BenchError("levels and frequencies do not pair up")
    gains = [abs(frequencies[index + 1] - frequencies[index]) / (levels[index + 1] - levels[index])
             for index in range(0, len(levels), 2)]
    return max(gains), gains


# decks

def logic_level(name, high):
    return [f"v{name}src {name}src 0 dc {{vdd * {int(high)}}}", f"x{name}buf {name} {name}src vdd 0 sg13g2_buf_1"]


def lock_run(folder, level, delay, index):
    deck = Deck(folder, f"lock_{index}", "blequa spur bench: detector, pump and filter in lock")
    bits = [(SCALE >> bit) & 1 for bit in range(5)]
    deck.add("vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}",
             *logic_level("en", 1),
             "xbias vcc vdd 0 en vbn vcas ipump vbt ihold bias",
             "* reference and feedback, each a pulse through two kit inverters",
             f"vrefsrc refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "xrefa refm refsrc vdd 0 sg13g2_inv_1", "xrefb ref refm vdd 0 sg13g2_inv_1",
             f"vfbsrc fbsrc 0 pulse(0 {{vdd}} {FIRST_EDGE + delay} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
             "xfba fbm fbsrc vdd 0 sg13g2_inv_1", "xfbb fb fbm vdd 0 sg13g2_inv_1",
             "xpfd vdd 0 ref fb up dn window slip pfd", pfd_at_rest("xpfd"),
             "* the window goes to a logic flop",
             "xsample sample sample_n ref window vdd vdd 0 sg13g2_dfrbp_1",
             *[line for bit in range(5) for line in logic_level(f"s{bit}", bits[bit])],
             *logic_level("hold", 0), *logic_level("edge", 0), *logic_level("high", 0),
             "xpump vdd 0 ipump up dn s0 s1 s2 s3 s4 hold pumpout pump",
             "vmeter pumpout vctrl 0",
             "xfilter vdd 0 ihold hold edge high vctrl loop_filter",
             f"xvaractors vctrl 0 {VCTRL_CAP}",
             f".ic v(vctrl)={level} v(xfilter.zero)={level}",
             "* a charge tolerance below the fC charges of a cycle; the default 10 fC lets the step pass over them",
             ".option chgtol=1e-17")
    start = FIRST_EDGE + (CYCLES - 2) * PERIOD - 1e-9
    stop = start + PERIOD
    text = deck.run(f"tran 1p {stop + 0.1e-9:.6g} 0 {LOCK_STEP:.6g}",
                    "let charge = -1e9",
                    f"meas tran charge integ i(vmeter) from={start:.6g} to={stop:.6g}",
                    'echo "value charge = $&charge"',
                    f"wrdata ripple_{index}.data v(vctrl)")
    charge = printed(text, ["charge"])["charge"]
    if charge < -1e8:
        raise BenchError(f"the charge of the lock run at {level} V and {delay * 1e12:.0f} ps was not measured")
    data = measure.read_columns(folder / f"ripple_{index}.data", ["vctrl"])
    window = (data["time"] >= start) & (data["time"] <= stop)
    return charge, fundamental(data["time"][window], data["vctrl"][window], PERIOD)


def ring_run(folder):
    deck = Deck(folder, "ring", "blequa spur bench: gain of the fastest band")
    steps = [f"{RING_START + (index + 1) * PLATEAU:.6g} {level} {RING_START + (index + 1) * PLATEAU + 0.2e-9:.6g} {RING_LEVELS[index + 1]}"
             for index, level in enumerate(RING_LEVELS[:-1])]
    code = [(RING_CODE >> bit) & 1 for bit in range(5)]
    deck.add("vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}",
             *logic_level("en", 1),
             "xbias vcc vdd 0 en vbn vcas ipump vbt ihold bias",
             "vpump ipump 0 0.8", "rihold ihold 0 18k",
             *[line for bit in range(5) for line in logic_level(f"b{bit}", code[bit])],
             "* vctrl plateaus from a source, as the filter holds it between reference edges",
             f"vctrl vctrl 0 pwl(0 {RING_LEVELS[0]} " + " ".join(steps) + ")",
             "xring vcc vdd 0 vbt vcas vctrl vdd b0 b1 b2 b3 b4 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n ring",
             "* the loop's buffers on every phase, with their loads",
             "xbufi vcc 0 vbn vcas ph0p ph0n ip in phase_buffer",
             "xbufd vcc 0 vbn vcas ph1p ph1n dp dn divider_buffer",
             "xbufq vcc 0 vbn vcas ph2p ph2n qp qn phase_buffer",
             "xbufx vcc 0 vbn vcas ph3p ph3n xp xn divider_buffer",
             *[f"xc{node} {node} 0 cap_cmim w=3.6e-6 l=3.6e-6 m=1" for node in ("ip", "in", "qp", "qn")],
             *[f"xc{node} {node} 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1" for node in ("dp", "dn", "xp", "xn")],
             "* stage 0 starts 40 mV apart",
             ".ic v(xring.c0p)={vcc-0.13} v(xring.c0n)={vcc-0.17}",
             "+ v(xring.c1p)={vcc-0.15} v(xring.c1n)={vcc-0.15} v(xring.c2p)={vcc-0.15}",
             "+ v(xring.c2n)={vcc-0.15} v(xring.c3p)={vcc-0.15} v(xring.c3n)={vcc-0.15}",
             ".option noopiter")
    stop = RING_START + len(RING_LEVELS) * PLATEAU
    deck.run(f"tran 1p {stop:.6g} 0 {RING_STEP:.6g}", "let difference = v(ph0p) - v(ph0n)", "wrdata ring.data difference")
    data = measure.read_columns(folder / "ring.data", ["difference"])
    frequencies = plateau_frequencies(data["time"], data["difference"], RING_LEVELS, RING_START, PLATEAU, RING_SETTLE)
    return frequencies


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/spur")))
    options = parser.parse_args()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        frequencies = ring_run(folder)
        gain, gains = largest_gain(RING_LEVELS, frequencies)
        figures["kvco_max_mhz_v"] = gain * 1e-6
        for (low, _), value in zip(zip(RING_LEVELS[::2], RING_LEVELS[1::2]), gains):
            figures[f"kvco_v{low:.2f}".replace(".", "p") + "_mhz_v"] = value * 1e-6
        figures["f_code00_ghz"] = frequencies[2] * 1e-9

        offsets, spurs = [], []
        for number, level in enumerate(LEVELS):
            runs = [lock_run(folder, level, delay, 2 * number + index) for index, delay in enumerate(DELAYS)]
            delay, slope = lock_delay(DELAYS, [charge for charge, _ in runs])
            share = (delay - DELAYS[0]) / (DELAYS[1] - DELAYS[0])
            ripple = abs(runs[0][1] + (runs[1][1] - runs[0][1]) * share)
            spur = spur_dbc(gain, ripple)
            name = f"{level:.1f}".replace(".", "p")
            figures[f"offset_v{name}_ps"] = delay * 1e12
            figures[f"pump_gain_v{name}_ua"] = slope * 1e6
            figures[f"ripple_v{name}_uv"] = ripple * 1e6
            figures[f"spur_v{name}_dbc"] = spur
            offsets.append(abs(delay))
            spurs.append(spur)
        figures["offset_max_ps"] = max(offsets) * 1e12
        figures["ref_spur_dbc"] = max(spurs)
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}")
        print(f"cpu_s = {Deck.seconds:.2f}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {Deck.seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
