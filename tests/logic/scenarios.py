"""Scenarios of the logic bench, each a cocotb test against the plant."""

import os

import cocotb
from scipy.optimize import brentq

from harness import (ALPHA, ALPHA_RESET, BAND, DUTY_I, DUTY_Q, LOCK_TIMEOUT, LOSS_SLIPS, PUMP, RATIO, RATIO_RESET,
                     RESIDUE, SKEW_Q, SLIP_SPAN, STARTUP_CYCLES, STATUS, TYPICAL, Loop, pump_default, typical_params)
from model.loop import calibrated_band, loop_gain
from model.params import LoopParams

LOCK_LIMIT_NS = 5000
# after lock the ring must sit on N x 100 MHz within this share
FREQUENCY_TOLERANCE = 1e-3

# detector thresholds at the fast and slow corners, fine window and slip
FAST = dict(window_threshold_s=130e-12, slip_threshold_s=1.7e-9)
SLOW = dict(window_threshold_s=290e-12, slip_threshold_s=3.3e-9)
# the filter that closes the margin, its zero at 425 ns
PLANNED_FILTER = dict(r1_ohm=8.5e3, c1_f=50e-12)
STEP_FC_HZ = 2.5e6


def law(alpha_scale=1.0, **values):
    settings = dict(TYPICAL) | values
    settings["alpha"] = settings["alpha"] * alpha_scale
    settings["gain_sign"] = typical_params().gain_sign
    return LoopParams.from_law(**settings)


def lock_point(params, ratio):
    ring = params.band_law()
    band = calibrated_band(ring, ratio, params.hold_v)
    return band, ring.vctrl_for(band, ratio / 10, params.hold_v)


def crossover_mhz(params, ratio, band, volts):
    return loop_gain(params, ratio, band, pump_default(band), volts).crossover_hz() / 1e6


def narrow_law(ratio, fc_hz=STEP_FC_HZ, **thresholds):
    """The typical ring with the planned filter, the pump unit scaled so that the loop crosses at fc_hz."""
    params = law(**PLANNED_FILTER, **thresholds)
    band, volts = lock_point(params, ratio)
    scale = pump_default(band)
    unit = brentq(lambda current: loop_gain(params, ratio, band, scale, volts, icp_a=current * scale).crossover_hz()
                  - fc_hz, 1e-7, 1e-4, xtol=1e-15)
    return law(**PLANNED_FILTER, **thresholds, icp_unit_a=unit)


def span_most(values, span=SLIP_SPAN):
    """Most ones among any span consecutive samples."""
    return max((sum(values[start:start + span]) for start in range(max(1, len(values) - span + 1))), default=0)


async def until_lock(loop, cycles=800):
    return await loop.run(cycles, until=lambda out: out.lock)


async def first_lock(loop, ratio):
    """Starts the loop at ratio and runs it to lock; a loop that never locks is recorded and finished."""
    await loop.begin(ratio=ratio)
    await until_lock(loop)
    if loop.check(loop.lock_edges, "no first lock"):
        return True
    finish(loop)
    return False


def lock_time_ns(loop):
    if not loop.lock_edges:
        return None
    return 10 * (loop.lock_edges[0] - loop.release_edge) + 5


async def hold_lock(loop, ratio, cycles=100):
    """Lock stays set and the ring runs at the target."""
    for _ in range(cycles):
        out = await loop.step()
        if not loop.check(out.lock, "lock lost without a cause"):
            return
    loop.check(abs(loop.last["f_ghz"] / (ratio / 10) - 1) < FREQUENCY_TOLERANCE,
               f"ring at {loop.last['f_ghz']:.4f} GHz in lock, target {ratio / 10:.1f} GHz")


async def lock_case(loop, ratio, **begin):
    await loop.begin(ratio=ratio, **begin)
    await until_lock(loop)
    if loop.check(loop.lock_edges, f"no lock at N = {ratio}"):
        took = lock_time_ns(loop)
        loop.check(took <= LOCK_LIMIT_NS, f"lock after {took} ns")
        loop.judge(loop.calibrations[-1])
        await hold_lock(loop, ratio)


def finish(loop):
    entry = loop.record()
    assert not loop.failures, "\n".join(loop.failures[:20])
    return entry


def single_edge(loop, seconds):
    """Displace one reference edge, so that exactly one comparison is off."""
    loop.plant.phase_step(seconds)
    return -seconds


# pull-in from reset at every N, from the register's start band

@cocotb.test()
@cocotb.parametrize(ratio=list(range(16, 32)))
async def lock_from_reset(dut, ratio):
    loop = Loop(dut, f"lock_from_reset_n{ratio}")
    await lock_case(loop, ratio)
    finish(loop)


@cocotb.test()
@cocotb.parametrize(case=[(20, 0), (31, 0), (16, 31), (24, 31)])
async def start_band(dut, case):
    ratio, band = case
    loop = Loop(dut, f"start_band_{band}_n{ratio}")
    await lock_case(loop, ratio, band=band)
    finish(loop)


# band laws with alpha 0.6 to 1.4 of the register's

@cocotb.test()
@cocotb.parametrize(scale=[0.6, 0.8, 1.2, 1.4], case=[(16, 0), (24, 15), (31, 31)])
async def band_law(dut, scale, case):
    ratio, band = case
    loop = Loop(dut, f"band_law_alpha{scale:g}_n{ratio}_from{band}", law(scale))
    await lock_case(loop, ratio, band=band)
    finish(loop)


@cocotb.test()
async def alpha_register(dut):
    # the register a quarter below the ring's alpha, the law 1.33 times the register
    loop = Loop(dut, "alpha_register")
    await lock_case(loop, 29, band=31, alpha=round(ALPHA_RESET * 0.75))
    finish(loop)


# pull-in from a band either side of the best one

@cocotb.test()
@cocotb.parametrize(side=["above", "below"])
async def pull_in(dut, side):
    ratio = 24
    loop = Loop(dut, f"pull_in_from_{side}")
    best = min(range(32), key=lambda code: abs(loop.band_ghz(code) - ratio / 10))
    band = best - 1 if side == "above" else best + 1
    loop.check((loop.band_ghz(band) > ratio / 10) == (side == "above"), "band on the wrong side of the target")
    await loop.begin(ratio=ratio, band=band, manual=True)
    await until_lock(loop)
    if loop.check(loop.lock_edges, "no lock"):
        loop.check(loop.calibrations[-1].kept == band, "manual band not kept")
        await hold_lock(loop, ratio)
    finish(loop)


@cocotb.test()
async def manual_band(dut):
    ratio = 22
    loop = Loop(dut, "manual_band")
    best = min(range(32), key=lambda code: abs(loop.band_ghz(code) - ratio / 10))
    await loop.begin(ratio=ratio, band=best, manual=True)
    await until_lock(loop)
    if loop.check(loop.lock_edges, "no lock"):
        calibration = loop.calibrations[-1]
        loop.check(calibration.kept == best and calibration.gates == 0, "manual band counted or moved")
        await hold_lock(loop, ratio)
    finish(loop)


# targets beyond the bands, and reached only towards a window edge (DR-4)

@cocotb.test()
@cocotb.parametrize(case=[("above", 31, 2.6), ("below", 16, 9.0)])
async def unreachable(dut, case):
    side, ratio, f0_ghz = case
    loop = Loop(dut, f"unreachable_{side}", law(f0_ghz=f0_ghz))
    loop.check(loop.reach(ratio) == "out", "the law reaches the target")
    await loop.begin(ratio=ratio)
    await loop.run(1300)
    loop.check(not loop.lock_edges, "lock flagged for a target no band reaches")
    finished = [calibration for calibration in loop.calibrations if calibration.kept is not None]
    loop.check(len(finished) >= 2, f"{len(finished)} calibrations, the lock timeout should have restarted one")
    for calibration in finished:
        loop.judge(calibration)
    loop.check(loop.read_signal("unreachable") == 1, "unreachable flag dropped")
    finish(loop)


@cocotb.test()
@cocotb.parametrize(case=[("above", 31, 3.0), ("below", 16, None)])
async def edge_reach(dut, case):
    side, ratio, f0_ghz = case
    if f0_ghz is None:
        # code 31 at mid window 4.5% above 1.6 GHz, so that only the window edge reaches N = 16
        f0_ghz = 1.6 * 1.045 * (TYPICAL["alpha"] + 31) / TYPICAL["alpha"]
    loop = Loop(dut, f"edge_reach_{side}", law(f0_ghz=f0_ghz))
    loop.check(loop.reach(ratio) == "edge", "the law does not put the target between mid window and its edge")
    await lock_case(loop, ratio)
    finish(loop)


# writes of N and resets

@cocotb.test()
async def ratio_before_lock(dut):
    loop = Loop(dut, "ratio_before_lock")
    await loop.begin(ratio=20)
    await loop.run(600, until=lambda out: not out.hold)
    await loop.run(5)
    loop.check(not loop.lock_edges, "locked before the write")
    loop.write(RATIO, 27)
    await loop.run(3)
    await until_lock(loop)
    await after_rewrite(loop, 27)
    finish(loop)


@cocotb.test()
async def ratio_in_lock(dut):
    loop = Loop(dut, "ratio_in_lock")
    await loop.begin(ratio=22)
    await until_lock(loop)
    loop.check(loop.lock_edges, "no first lock")
    await loop.run(20)
    loop.write(RATIO, 29)
    await loop.run(3)
    loop.check(loop.read_signal("lock") == 0, "lock kept after a write of N")
    await until_lock(loop)
    await after_rewrite(loop, 29)
    finish(loop)


@cocotb.test()
async def ratio_in_count(dut):
    loop = Loop(dut, "ratio_in_count")
    await loop.begin(ratio=25)
    # second gate of the calibration
    await loop.run(600, until=lambda out: loop.calibration is not None and loop.calibration.gates == 2)
    await loop.run(7)
    loop.write(RATIO, 17)
    await until_lock(loop)
    await after_rewrite(loop, 17)
    finish(loop)


async def after_rewrite(loop, ratio):
    finished = [calibration for calibration in loop.calibrations if calibration.kept is not None]
    if loop.check(loop.lock_edges and finished and finished[-1].ratio == ratio, f"no lock at the new N = {ratio}"):
        loop.judge(finished[-1])
        await hold_lock(loop, ratio)


@cocotb.test()
async def reset_in_count(dut):
    loop = Loop(dut, "reset_in_count")
    await loop.begin(ratio=23)
    await loop.run(600, until=lambda out: out.gate)
    await loop.run(12)
    await loop.reset(2)
    loop.write(RATIO, 23)
    await until_lock(loop)
    if loop.check(loop.lock_edges, "no lock after the reset"):
        took = lock_time_ns(loop)
        loop.check(took <= LOCK_LIMIT_NS, f"lock {took} ns after the reset")
        loop.judge(loop.calibrations[-1])
        await hold_lock(loop, 23)
    finish(loop)


# the bias filter's bypass from reset, then across a write of N in lock and a loss of lock

@cocotb.test()
async def bypass_restart(dut):
    ratio = 27
    loop = Loop(dut, "bypass_restart")
    # N from its reset value, so that nothing cuts the first start-up
    await loop.begin()
    await until_lock(loop)
    if not loop.check(loop.lock_edges, f"no lock at N = {RATIO_RESET}"):
        finish(loop)
        return
    loop.judge(loop.calibrations[-1])
    await loop.run(20)

    loop.write(RATIO, ratio)
    await loop.run(3)
    loop.check(loop.read_signal("bypass") == 1, "bypass still open after a write of N")
    await until_lock(loop)
    await after_rewrite(loop, ratio)

    locks = len(loop.lock_edges)
    loop.inject_slips([1] * LOSS_SLIPS)
    await loop.run(LOSS_SLIPS + 4)
    loop.check(loop.read_signal("bypass") == 1, "bypass still open after a loss of lock")
    await until_lock(loop)
    if loop.check(len(loop.lock_edges) > locks, "no lock after the loss"):
        loop.judge(loop.calibrations[-1])
        await hold_lock(loop, ratio)

    kinds = [startup["kind"] for startup in loop.startups]
    if loop.check(kinds == ["reset", "restart", "restart"], f"start-ups {kinds}, expected a reset and two restarts"):
        for startup in loop.startups:
            loop.check(startup["bypass_open"] == STARTUP_CYCLES,
                       f"bypass opened {startup['bypass_open']} cycles after the {startup['kind']}")
        loop.figures |= {f"{name}_{key}": startup[key] for name, startup in zip(("reset", "ratio", "loss"), loop.startups)
                         for key in ("bypass_open", "first_gate")}
    finish(loop)


# loss of lock, the lock timeout and the window as single wide comparisons

def samples_after(loop, edge):
    after = [sample for sample in loop.samples if sample[0] > edge]
    return [window for _, window, _ in after], [slip for _, _, slip in after]


def reach_ghz(loop, code):
    """Lowest and highest frequency of a code between the pump's compliance limits."""
    ends = [loop.law.ghz(code, volts) for volts in (loop.params.pump_low_v, loop.params.pump_high_v)]
    return min(ends), max(ends)


@cocotb.test()
@cocotb.parametrize(side=["above", "below"], corner=["fast", "slow"])
async def loss_and_recovery(dut, side, corner):
    # four codes off the kept band the ring misses 3.1 GHz anywhere within the pump's range, so the loop slips
    ratio = 31
    loop = Loop(dut, f"loss_and_recovery_{side}_{corner}", narrow_law(ratio, **(FAST if corner == "fast" else SLOW)))
    if not await first_lock(loop, ratio):
        return
    await loop.run(30)
    locks, restarts, kept = len(loop.lock_edges), len(loop.restart_edges), loop.calibrations[-1].kept
    forced = kept + 4 if side == "below" else kept - 4
    if not loop.check(0 <= forced <= 31, f"no code four {side} code {kept}"):
        finish(loop)
        return
    low, high = reach_ghz(loop, forced)
    loop.check(not low <= ratio / 10 <= high, f"code {forced} reaches the target")
    loop.force_band(forced)
    forced_edge = loop.edge
    await loop.run(2 * SLIP_SPAN, until=lambda out: out.hold)
    if loop.check(len(loop.restart_edges) > restarts, "no restart after the ring lost the target"):
        cycles = loop.restart_edges[restarts] - forced_edge
        windows, slips = samples_after(loop, forced_edge)
        # comparisons up to the edge that found the loss
        loop.figures |= {"restart_cycles": cycles, "slips": sum(slips[:cycles - 1]),
                         "windows_high": sum(windows[:cycles - 1])}
    await until_lock(loop)
    if loop.check(len(loop.lock_edges) > locks, "no lock after the loss"):
        loop.check(loop.calibrations[-1].kept == kept, f"code {loop.calibrations[-1].kept} kept, {kept} before")
        loop.judge(loop.calibrations[-1])
        await hold_lock(loop, ratio)
    finish(loop)


# reference phase steps in lock at fc = 2.5 MHz with the fast thresholds

@cocotb.test()
@cocotb.parametrize(step_ns=[0.5, -0.5, 2.0, -2.0, 5.0, -5.0])
async def phase_step(dut, step_ns):
    ratio = 26
    loop = Loop(dut, f"phase_step_{step_ns:+g}ns", narrow_law(ratio, **FAST))
    if not await first_lock(loop, ratio):
        return
    await loop.run(100)
    restarts = len(loop.restart_edges)
    band, volts = loop.calibrations[-1].kept, loop.last["vctrl_v"]
    step_edge = loop.edge
    errors = []
    await loop.step(step_s=step_ns * 1e-9)
    for _ in range(200):
        out = await loop.step()
        errors.append(loop.last["phase_error_s"])
        if not loop.check(out.lock, "lock fell after the step"):
            break
    loop.check(len(loop.restart_edges) == restarts, "restart after a reference phase step")
    windows, slips = samples_after(loop, step_edge)
    loop.figures |= {"fc_mhz": crossover_mhz(loop.params, ratio, band, volts),
                     "windows_most": span_most(windows), "slips_most": span_most(slips),
                     "windows_high": sum(windows), "slips": sum(slips),
                     "peak_error_ns": max(abs(error) for error in errors if error == error) * 1e9}
    await hold_lock(loop, ratio)
    finish(loop)


# slips injected in lock, on both sides of 16 among 32, bunched and spread

def spread(count):
    return [1, 0] * (count - 1) + [1]


def bursts(gap):
    return [1] * (LOSS_SLIPS // 2) + [0] * gap + [1] * (LOSS_SLIPS // 2)


SLIP_PATTERNS = {
    "bunched_15": [1] * (LOSS_SLIPS - 1),
    "bunched_16": [1] * LOSS_SLIPS,
    "spread_15": spread(LOSS_SLIPS - 1),
    "spread_16": spread(LOSS_SLIPS),
    # two bursts of 8, the first slip just leaving the span or not
    "bursts_span33": bursts(SLIP_SPAN - LOSS_SLIPS + 1),
    "bursts_span32": bursts(SLIP_SPAN - LOSS_SLIPS),
    "steady_15_of_32": ([1] * (LOSS_SLIPS - 1) + [0] * (SLIP_SPAN - LOSS_SLIPS + 1)) * 6,
}


@cocotb.test()
@cocotb.parametrize(name=list(SLIP_PATTERNS))
async def slip_count(dut, name):
    ratio = 23
    pattern = SLIP_PATTERNS[name]
    lost = span_most(pattern) >= LOSS_SLIPS
    loop = Loop(dut, f"slip_count_{name}")
    if not await first_lock(loop, ratio):
        return
    await loop.run(20)
    locks, restarts = len(loop.lock_edges), len(loop.restart_edges)
    first = loop.edge
    loop.inject_slips(pattern)
    await loop.run(len(pattern) + SLIP_SPAN, until=lambda out: out.hold)
    slip_edges = [edge for edge, _, slip in loop.samples if edge > first and slip]
    if lost:
        # lost on the edge that samples the 16th slip, the restart on the next
        expected = slip_edges[LOSS_SLIPS - 1] + 1 if len(slip_edges) >= LOSS_SLIPS else None
        loop.check(loop.restart_edges[restarts:restarts + 1] == [expected],
                   f"restarts {loop.restart_edges[restarts:]}, expected on edge {expected}")
        await until_lock(loop)
        if loop.check(len(loop.lock_edges) > locks, "no lock after the restart"):
            loop.judge(loop.calibrations[-1])
            await hold_lock(loop, ratio)
    else:
        loop.check(len(loop.restart_edges) == restarts, f"restart after {len(slip_edges)} slips, at most 15 in a span")
        await hold_lock(loop, ratio)
    finish(loop)


@cocotb.test()
async def lock_timeout(dut):
    ratio = 31
    loop = Loop(dut, "lock_timeout")
    # code 31 runs far below 3.1 GHz at every vctrl, so the loop can't lock on it
    await loop.begin(ratio=ratio, band=31, manual=True)
    await loop.run(1000)
    loop.check(not loop.lock_edges, "lock on a band that can't reach the target")
    releases = [calibration.release_edge for calibration in loop.calibrations if calibration.release_edge]
    loop.check(len(releases) >= 2, f"{len(releases)} releases in 10 us")
    for release in releases[:-1]:
        loop.check(release + LOCK_TIMEOUT in loop.restart_edges, f"no restart {LOCK_TIMEOUT} cycles after release")
    finish(loop)


@cocotb.test()
@cocotb.parametrize(offset_ns=[2.0, -2.0])
async def wide_before_lock(dut, offset_ns):
    loop = Loop(dut, f"wide_before_lock_{offset_ns:+g}ns")
    await loop.begin(ratio=21)
    await loop.run(700, until=lambda out: loop.model.quiet >= 10)
    loop.check(loop.model.quiet >= 10 and not loop.lock_edges, "no run of quiet comparisons before lock")
    glitch = loop.edge
    back = single_edge(loop, offset_ns * 1e-9)
    windows = []
    for index in range(5):
        await loop.step(step_s=back if index == 1 else 0.0)
        windows.append(loop.window_next)
    loop.check(any(windows), "the plant showed no wide comparison")
    await until_lock(loop)
    if loop.check(loop.lock_edges, "no lock"):
        loop.check(loop.lock_edges[0] >= glitch + 16, "lock within 16 cycles of a wide comparison")
        await hold_lock(loop, 21)
    finish(loop)


# one edge 2 ns off and three or four 0.6 ns off: wide comparisons, which never lose lock. 2 ns is a
# slip only with the fast corner's 1.7 ns threshold
@cocotb.test()
@cocotb.parametrize(case=[(2.0, 1, "typ"), (-2.0, 1, "typ"), (0.6, 3, "typ"), (-0.6, 3, "typ"), (0.6, 4, "typ"),
                          (-0.6, 4, "typ"), (2.0, 1, "fast"), (-2.0, 1, "fast")])
async def wide_in_lock(dut, case):
    offset_ns, count, corner = case
    suffix = "" if corner == "typ" else f"_{corner}"
    loop = Loop(dut, f"wide_in_lock_{offset_ns:+g}ns_x{count}{suffix}", law(**FAST) if corner == "fast" else None)
    await loop.begin(ratio=26)
    await until_lock(loop)
    loop.check(loop.lock_edges, "no first lock")
    await loop.run(60)
    restarts = len(loop.restart_edges)
    wide, slips, counted = [], [], 0
    back = single_edge(loop, offset_ns * 1e-9)
    for index in range(count + 4):
        await loop.step(step_s=back if index == count else 0.0)
        wide.append(loop.window_next)
        slips.append(loop.slip_next)
        counted = max(counted, loop.read_internal("lock_detector_unit.slips"))
    for _ in range(SLIP_SPAN):
        await loop.step()
        counted = max(counted, loop.read_internal("lock_detector_unit.slips"))
    runs = [len(text) for text in "".join(map(str, wide)).split("0") if text]
    loop.check(runs and runs[0] >= count, f"windows {wide} after {count} displaced edges")
    expected = int(abs(offset_ns) * 1e-9 > loop.params.slip_threshold_s)
    loop.check(sum(slips) >= expected and (expected or not any(slips)), f"slips {slips} after {count} displaced edges")
    loop.check(counted == sum(slips), f"the lock detector counted {counted} slips, the plant showed {sum(slips)}")
    loop.check(len(loop.restart_edges) == restarts, f"restart after {count} wide comparisons")
    loop.figures |= {"windows": wide, "slips": slips}
    await hold_lock(loop, 26)
    finish(loop)


# registers

@cocotb.test()
async def registers(dut):
    loop = Loop(dut, "registers")
    await loop.begin()
    expected = {RATIO: 20, BAND: 15, ALPHA: ALPHA_RESET, DUTY_I: 16, DUTY_Q: 16, SKEW_Q: 16}
    expected |= {PUMP + code: pump_default(code) for code in range(32)}
    for address, value in expected.items():
        got = await read_register(loop, address)
        loop.check(got == value, f"register {address:#x} reads {got} after reset, not {value}")
    writes = {RATIO: 0x1B, BAND: 0x107, ALPHA: 0x2A5, DUTY_I: 3, DUTY_Q: 29, SKEW_Q: 0x11, PUMP + 7: 25}
    for address, value in writes.items():
        loop.write(address, value)
    # the last write takes effect on the edge after its step
    await loop.run(len(writes) + 1)
    for address, value in writes.items():
        got = await read_register(loop, address)
        loop.check(got == value, f"register {address:#x} reads {got} after writing {value}")
    loop.check(loop.read_signal("duty_i") == 3 and loop.read_signal("duty_q") == 29 and loop.read_signal("skew_q") == 17,
               "trim outputs differ from their registers")
    # the manual band 7 is released with the written pump entry
    await loop.run(40, until=lambda out: not out.hold)
    loop.check(loop.read_signal("band") == 7 and loop.read_signal("s") == 25, "band 7 released without its pump entry")
    status = await read_register(loop, STATUS)
    loop.check((status >> 8) & 31 == 7 and status & 6 == 0, f"status {status:#06x} after a manual release")
    residue = await read_register(loop, RESIDUE)
    last = loop.read_signal("residue")
    loop.check(residue == last & 0xFFFF, f"residue register {residue:#06x}, last residue {last}")
    # N reads 16 to 31 whatever bit 4 was written as
    loop.write(RATIO, 0x05)
    await loop.run(1)
    loop.check(await read_register(loop, RATIO) == 21, "N below 16")
    finish(loop)


async def read_register(loop, address):
    loop.dut.address.value = address
    await loop.step()
    await loop.step()
    return loop.read_signal("read_data")


# lock time over every N, for the model bench; not one of the bench's cases

@cocotb.test(skip=os.environ.get("LOGIC_BENCH_LOCK_TIME") is None)
async def lock_time(dut):
    times = {}
    for ratio in range(16, 32):
        loop = Loop(dut, f"lock_time_n{ratio}")
        await loop.begin(ratio=ratio)
        await until_lock(loop, 1000)
        times[ratio] = lock_time_ns(loop)
        loop.record(os.environ["LOGIC_BENCH_LOCK_TIME"])
        assert not loop.failures, f"N = {ratio}: " + "; ".join(loop.failures[:5])
    assert all(value is not None for value in times.values()), f"no lock at N = {[n for n, t in times.items() if t is None]}"
