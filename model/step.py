"""Closed-loop response to a reference phase step, from the time-step plant."""

import numpy as np

from .params import REFERENCE_HZ
from .plant import Plant

SETTLE_CYCLES = 20


def phase_step(params, ratio, band, s, vctrl, step_s, cycles):
    """Phase error (feedback minus reference, s) at each reference edge after a step of the reference.

    The loop starts in lock on band at the control voltage nearest vctrl where the band runs at exactly
    ratio x 100 MHz, with feedback and reference edges together. After SETTLE_CYCLES periods the
    reference is delayed by step_s, so the first error returned is close to -step_s, and the rest
    follow one reference period apart.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    law = params.band_law()
    lock = law.vctrl_for(band, ratio * REFERENCE_HZ / 1e9, vctrl)
    plant = Plant(params, ratio, vctrl=lock)
    # a feedback edge is due with the first reference edge
    plant.divider = float(ratio)
    for _ in range(SETTLE_CYCLES):
        plant.cycle(band=band, s=s)
    plant.phase_step(step_s)
    # the period after the step still closes its comparison on the edge before the step
    plant.cycle(band=band, s=s)
    return np.array([plant.cycle(band=band, s=s)["phase_error_s"] for _ in range(cycles)])
