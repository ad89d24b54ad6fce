"""Phase noise and jitter estimated from the ring's impulse sensitivity and the devices' noise.

ngspice has no periodic noise analysis, so nothing here is a noise simulation. The ring's sensitivity
comes from small charge kicks in a transient, the device noise from .noise at bias points of the
cycle, and the loop shapes both with its linear gain.
"""

import math

import numpy as np

from .params import REFERENCE_HZ

BOLTZMANN = 1.380649e-23
GRID = 256

# lines that tune the ring besides vctrl: the tail and follower bias, the cascode bias and the slice levels
RING_LINES = ("vbt", "vcas", "lev1", "lev2", "lev3", "lev4")


def isf_from_kicks(crossings, kicks, charge, settle_cycles=1.5):
    """Time shift per unit charge (s/C) and the kick's phase in the cycle (0 to 1), for each kick.

    crossings are the rising zero crossings of the reference phase. Each kick's shift is the step in
    a line fitted with one common period to the crossings between the kick before and the kick after,
    leaving out settle_cycles after the kick while the amplitude recovers. Phase 0 is a crossing.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.size < 8 or kicks.size < 1:
        raise ValueError("too few crossings or kicks")
    if not charge or not math.isfinite(charge):
        raise ValueError("the kick charge must be a non-zero number")
    bounds = np.concatenate([[crossings[0] - 1], kicks, [crossings[-1] + 1]])
    period = float(np.median(np.diff(crossings)))
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        before = crossings[(crossings > bounds[index] + settle_cycles * period) & (crossings < kick)]
        after = crossings[(crossings > kick + settle_cycles * period) & (crossings < bounds[index + 2])]
        if before.size < 2 or after.size < 2:
            raise ValueError(f"kick {index} has {before.size} crossings before it and {after.size} after it")
        times = np.concatenate([before, after])
        counts = np.round((times - before[0]) / period)
        step = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones(times.size), counts, step])
        (_, _, shift), *_ = np.linalg.lstsq(design, times, rcond=None)
        phases.append(((kick - before[-1]) / period) % 1.0)
        shifts.append(shift / charge)
    return np.array(phases), np.array(shifts)


def periodic(phases, values, grid=GRID, harmonics=None):
    """A periodic function sampled at phases (0 to 1), as a truncated Fourier series on a uniform grid."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if harmonics is None:
        harmonics = max(1, min(6, (phases.size - 1) // 2 - 1))
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * phases), np.sin(2 * np.pi * order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    uniform = np.arange(grid) / grid
    result = np.full(grid, coefficients[0])
    for order in range(1, harmonics + 1):
        result += (coefficients[2 * order - 1] * np.cos(2 * np.pi * order * uniform)
                   + coefficients[2 * order] * np.sin(2 * np.pi * order * uniform))
    return result


def node_psd(node, states, frequencies):
    """Noise current density (A^2/Hz) of one node at each grid phase and frequency.

    node["bias_v"] lists the bias points of the .noise runs, node["psd_a2_hz"] their densities at
    node["freq_hz"]; states gives the node's bias variable at each grid phase.
    """
    bias = np.asarray(node["bias_v"], dtype=float)
    table = np.asarray(node["psd_a2_hz"], dtype=float)
    measured = np.asarray(node["freq_hz"], dtype=float)
    order = np.argsort(bias)
    bias, table = bias[order], table[order]
    if table.shape != (bias.size, measured.size) or np.any(table < 0) or not np.all(np.isfinite(table)):
        raise ValueError("a node's noise table has the wrong shape or a negative value")
    logs = np.log(np.maximum(table, 1e-60))
    # interpolate in log density, in frequency on a log axis, and in bias
    along = np.array([np.interp(np.log(frequencies), np.log(measured), row) for row in logs])
    inside = np.clip(states, bias[0], bias[-1])
    grid = np.array([[np.interp(state, bias, along[:, column]) for column in range(along.shape[1])] for state in inside])
    return np.exp(grid)


def ring_phase_noise(ring, offsets):
    """One-sided phase noise density S_phi (rad^2/Hz) of the free-running ring at the offsets, by node type.

    For a node with sensitivity h (s/C) and noise i(t) = m(t) n(t), the excess time grows as h i, so

        S_phi(f) = count w0^2 / (2 pi f)^2 [ <h^2 S_white> + <h sqrt(S_slow(f))>^2 ],

    where < > is the mean over the cycle, S_white the density at ring["white_hz"] and S_slow the part
    above it at the offset, which only the mean of h turns into phase.
    """
    offsets = np.asarray(offsets, dtype=float)
    omega = 2 * math.pi * ring["f0_hz"]
    grid_phase = np.arange(GRID) / GRID
    result = {}
    for name, node in ring["nodes"].items():
        h = periodic(node["isf_phase"], node["isf_s_per_c"])
        states = np.interp(grid_phase, ring["phase"], node_state(ring, node), period=1.0)
        white = node_psd(node, states, np.array([ring["white_hz"]]))[:, 0]
        slow = np.maximum(node_psd(node, states, offsets) - white[:, None], 0.0)
        spread = np.mean(h * h * white)
        upconverted = np.mean(h[:, None] * np.sqrt(slow), axis=0) ** 2
        result[name] = node["count"] * omega ** 2 * (spread + upconverted) / (2 * math.pi * offsets) ** 2
    return result


def node_state(ring, node):
    key = node.get("state", "input")
    if key not in ("input", "output"):
        raise ValueError(f"a node's state is input or output, not {key}")
    return np.asarray(ring["input_v" if key == "input" else "output_v"], dtype=float)


def line_density(line, offsets):
    """Voltage noise density S_v (V^2/Hz) of a tuning line at the offsets, interpolated in log density and frequency."""
    measured = np.asarray(line["freq_hz"], dtype=float)
    density = np.asarray(line["psd_v2_hz"], dtype=float)
    if measured.size < 2 or density.shape != measured.shape or np.any(np.diff(measured) <= 0):
        raise ValueError("a line's density needs rising frequencies, one density each")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("a line's density is not a positive number")
    return np.exp(np.interp(np.log(offsets), np.log(measured), np.log(density)))


def line_phase_noise(line, offsets):
    """One-sided S_phi (rad^2/Hz) of the free-running ring from the noise of one tuning line.

    A line with gain K (Hz/V) and noise v(t) moves the frequency by K v, so the phase 2 pi K v / (j 2 pi f) gives

        S_phi(f) = K^2 S_v(f) / f^2.
    """
    offsets = np.asarray(offsets, dtype=float)
    gain = line.get("gain_hz_v")
    if not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise ValueError("a line's gain_hz_v must be a number")
    return gain ** 2 * line_density(line, offsets) / offsets ** 2


def ring_lines(noise):
    """The noise record's tuning lines; every line of RING_LINES must be there."""
    lines = noise.get("lines")
    if not isinstance(lines, dict):
        raise ValueError("the noise record has no tuning lines, so the ring's bias and level noise would read as zero")
    missing = [name for name in RING_LINES if name not in lines]
    if missing:
        raise ValueError(f"the noise record has no line {', '.join(missing)}")
    return lines


def closed_loop(gain, offsets):
    """Closed-loop shaping at the offsets: the ring's high pass and the vctrl current's transfer (rad/A)."""
    values = np.array([gain.value(f) for f in offsets])
    high_pass = np.abs(1 / (1 + values)) ** 2
    current = (2 * math.pi * gain.ratio / gain.icp_a) ** 2 * np.abs(values / (1 + values)) ** 2
    return high_pass, current


def loop_phase_noise(params, gain, offsets):
    """Output phase noise S_phi (rad^2/Hz) by source: the ring's nodes, its tuning lines, the pump and the filter."""
    noise = params.noise
    offsets = np.asarray(offsets, dtype=float)
    high_pass, current = closed_loop(gain, offsets)
    sources = {f"ring {name}": value * high_pass for name, value in ring_phase_noise(noise["ring"], offsets).items()}
    for name, line in ring_lines(noise).items():
        sources[f"line {name}"] = line_phase_noise(line, offsets) * high_pass
    pump = noise["pump"]
    scale = gain.icp_a / params.icp_unit_a
    on = np.exp(np.interp(np.log(offsets), np.log(pump["freq_hz"]), np.log(np.maximum(pump["psd_a2_hz_per_unit"], 1e-60))))
    # the pump feeds vctrl only while up and dn overlap in lock
    duty = params.pfd_overlap_s * REFERENCE_HZ
    sources["pump"] = on * scale * duty * current
    idle = noise["filter"]
    sources["filter"] = np.exp(np.interp(np.log(offsets), np.log(idle["freq_hz"]),
                                         np.log(np.maximum(idle["psd_a2_hz"], 1e-60)))) * current
    return sources


def integrate(offsets, density, low, high):
    """Integral of a density over [low, high], trapezoidal on a logarithmic axis."""
    offsets, density = np.asarray(offsets, dtype=float), np.asarray(density, dtype=float)
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError("the offsets do not cover the integration range")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a density is negative or not a number")
    axis = np.log(offsets)
    fine = np.linspace(math.log(low), math.log(high), 4001)
    values = np.exp(np.interp(fine, axis, np.log(np.maximum(density, 1e-300)))) * np.exp(fine)
    return float(np.trapezoid(values, fine))


def jitter_s(offsets, density, carrier_hz, low=10e3, high=50e6):
    """RMS jitter (s) from a one-sided phase noise density S_phi (rad^2/Hz)."""
    return math.sqrt(integrate(offsets, density, low, high)) / (2 * math.pi * carrier_hz)


def ssb_dbc(density):
    """Single-sideband phase noise L(f) in dBc/Hz from S_phi."""
    return 10 * np.log10(np.asarray(density) / 2)
