"""Closed-loop response to a reference phase step, from the time-step plant."""

import dataclasses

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


def release_response(params, ratio, band, s, vctrl, error_s, step_edge, step_s, edges):
    """Phase error at each reference edge after the loop is released on band with its control at vctrl.

    Reference edge 0 is the last under hold, and the detector paired it with a feedback edge error_s from
    it: after it within half a period, or before it within a period, in which case that feedback edge had
    set dn first. The loop runs from the end of that comparison, and every reference edge from step_edge on
    comes step_s later. Returns the errors at reference edges 1 to edges.
    """
    period = 1 / REFERENCE_HZ
    if not (0 < error_s < period / 2 or -period < error_s < 0):
        raise ValueError("the feedback edge must follow the last held reference edge within half a period "
                         "or lead it within a period")
    if not isinstance(edges, int) or not isinstance(step_edge, int) or not 2 <= step_edge <= edges:
        raise ValueError("the step must come on reference edges 2 to edges")
    plant = Plant(dataclasses.replace(params, hold_v=vctrl), ratio, vctrl=vctrl)
    ghz = params.band_law().ghz(band, vctrl)
    if error_s > 0:
        plant.divider = ratio - error_s * ghz * 1e9
    else:
        # dn is already set, and the next feedback edge comes a period after the leading one
        plant.dn, plant.dn_time = True, error_s
        plant.divider = ratio - (period + error_s) * ghz * 1e9
    plant.cycle(band=band, s=s, hold=1)
    errors = []
    for edge in range(1, edges + 1):
        # the period that ends on step_edge is the one that lasts longer
        if edge == step_edge - 1:
            plant.phase_step(step_s)
        errors.append(plant.cycle(band=band, s=s)["phase_error_s"])
    return np.array(errors)
