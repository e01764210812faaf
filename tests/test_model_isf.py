"""The fit of the ring's phase-dependent answer to tune steps, on phases made by the model's own equation."""
import math
import os
import sys

import numpy as np
import pytest
from numba import njit

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import blocks  # noqa: E402

CENTRE = 12.39e6
STEP = -2.04e6
LAG = 4e-9
STEP_S = 5e-12
END = blocks.ISF_END


@njit(cache=True)
def _cycles(target, step, lag, centre, amplitudes, phases, start):
    cycles = np.empty(target.size)
    frequency = target[0]
    count = start
    for index in range(target.size):
        frequency += (target[index] - frequency) * step / lag
        scale = 1.0
        for harmonic in range(amplitudes.size):
            scale += amplitudes[harmonic] * math.cos(2.0 * math.pi * (harmonic + 1) * count - phases[harmonic])
        count += (centre + (frequency - centre) * scale) * step
        cycles[index] = count
    return cycles


def ring(amplitude, phase, start=0.37, step_hz=STEP, half=None, others=0.0):
    # steps at the deck's times, or every `half` seconds
    """Edges, groups, references and steps of a ring that follows the model's tune equation.

    The tune part of the frequency is scaled by 1 + amplitude cos(pi (theta - phase)), theta in
    steps, and with `others` by that much more at each other harmonic of the ring's frequency
    (1 to 16), at fixed phases, as the stages' mismatch gives.
    """
    amplitudes = np.full(16, others)
    phases = 2.0 * np.pi * ((np.arange(16) * 0.618) % 1.0)
    amplitudes[7], phases[7] = amplitude, math.pi * phase
    return _ring(amplitudes, phases, start, step_hz, half)


def _ring(amplitudes, phases, start, step_hz, half):
    """The tune level alternates at the deck's steps, the first one by step_hz; edge group g
    lies at g / 16 of a cycle and sampler 0's reference at whole cycles."""
    time = np.arange(int(END / STEP_S)) * STEP_S
    if half is None:
        steps = blocks.ISF_STEPS
    else:
        steps = blocks.ISF_START + half * np.arange(int((END - blocks.ISF_START) / half) + 1)
        steps = steps[steps < END - blocks.ISF_SETTLE]
    target = np.full(time.size, CENTRE - step_hz / 2)
    for index, step in enumerate(steps):
        target[time >= step] = CENTRE + (step_hz / 2 if index % 2 == 0 else -step_hz / 2)
    cycles = _cycles(target, STEP_S, LAG, CENTRE, amplitudes, phases, start)
    edges, groups = [], []
    for group in range(blocks.ISF_GROUPS):
        counts = np.arange(math.ceil(cycles[0] - group / 16), math.floor(cycles[-1] - group / 16)) + group / 16
        times = np.interp(counts, cycles, time)
        times = times[times >= blocks.ISF_FROM]
        edges.append(times)
        groups.append(np.full(times.size, group))
    whole = np.interp(np.arange(math.ceil(cycles[0]), math.floor(cycles[-1])), cycles, time)
    return np.concatenate(edges), np.concatenate(groups), whole[whole >= blocks.ISF_FROM], steps


@pytest.mark.parametrize("amplitude, phase", [(0.46, 1.2), (0.3, 0.5), (0.2, 1.8)])
def test_fit_returns_the_model_parameters(amplitude, phase):
    found = blocks.isf_fit(*ring(amplitude, phase), LAG)
    # the other harmonics of the fit take up some of the edge interval's: within 15% and 0.08 steps
    assert found["vco_isf"] == pytest.approx(amplitude, rel=0.15)
    assert abs((found["vco_isf_phase_steps"] - phase + 1.0) % 2.0 - 1.0) < 0.08
    assert found["isf_step_hz"] == pytest.approx(STEP, rel=0.01)
    assert found["isf_others_steps"] < 0.2 * found["isf_pp_steps"]


def test_other_harmonics_of_the_ring_leave_the_edge_interval_one():
    found = blocks.isf_fit(*ring(0.46, 1.2, others=0.1), LAG)
    assert found["vco_isf"] == pytest.approx(0.46, rel=0.25)
    assert abs((found["vco_isf_phase_steps"] - 1.2 + 1.0) % 2.0 - 1.0) < 0.1
    assert found["isf_others_steps"] > found["isf_pp_steps"]


def test_ring_without_phase_dependence_reads_near_zero():
    found = blocks.isf_fit(*ring(0.0, 0.0), LAG)
    assert found["vco_isf"] < 0.02


def test_edges_of_another_ring_fail():
    edges, groups, references, steps = ring(0.46, 1.2)
    # every fourth edge moved by a tenth of a step: no phase law fits them
    edges = edges.copy()
    edges[::4] += 0.1 / (16 * CENTRE)
    with pytest.raises(blocks.BlockError, match="rms"):
        blocks.isf_fit(edges, groups, references, steps, LAG)


def test_steps_at_one_phase_fail():
    # a tune step too small to move the ring, every ten edge intervals: every step at one phase
    edges, groups, references, steps = ring(0.46, 1.2, step_hz=1.0, half=10 / (8 * CENTRE))
    with pytest.raises(blocks.BlockError, match="apart"):
        blocks.isf_fit(edges, groups, references, steps, LAG)
