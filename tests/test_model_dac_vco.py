import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import blocks  # noqa: E402

PERIOD = blocks.DAC_PERIOD
STEP = 5e-12


def dac_run(currents, rise_delays, fall_delays, glitch=0.0):
    """Holding-source currents of the dac_units schedule, each unit switching late by its own delays."""
    time = np.arange(0, 386e-9, STEP) + STEP / 2
    trial = blocks.DAC_SAMPLE + blocks.DAC_TRIAL_DELAY * PERIOD
    side_p = np.zeros(time.size)
    side_n = np.zeros(time.size)
    for unit, current in enumerate(currents):
        up = trial + blocks.DAC_RISES[unit] * PERIOD + rise_delays[unit]
        down = trial + blocks.DAC_FALLS[unit] * PERIOD + fall_delays[unit]
        steered = (time >= up) & (time < down)
        side_p -= current * steered
        side_n -= current * ~steered

    # the same kick at every rising clock edge, on both sides
    for edge in np.arange(5.05e-9, time[-1], PERIOD):
        kick = glitch * np.exp(-np.maximum(time - edge, 0) / 0.3e-9) * (time >= edge)
        side_p += kick
        side_n -= 0.5 * kick
    return time, side_p, side_n


def test_dac_delays_and_currents_are_recovered():
    generator = np.random.default_rng(3)
    currents = 12.5e-6 * (1 + 0.002 * generator.standard_normal(8))
    # on the time grid, so that every trapezoid centres its step on the instant
    rise = 0.4e-9 + STEP * generator.integers(-4, 5, 8)
    fall = 0.4e-9 + STEP * generator.integers(-4, 5, 8)
    found = blocks.dac_transitions(*dac_run(currents, rise, fall, glitch=2e-6))

    assert found["iu_a"] == pytest.approx(currents, rel=1e-6)
    edge = np.sum(currents * (rise + fall)) / (2 * np.sum(currents))
    assert found["dac_delay"] == pytest.approx(blocks.DAC_TRIAL_DELAY + edge / PERIOD, abs=1e-6)
    assert found["dac_rise_charge_c"] == pytest.approx(-2 * currents * (rise - edge), abs=2e-19)
    assert found["dac_fall_charge_c"] == pytest.approx(2 * currents * (fall - edge), abs=2e-19)


def test_equal_delays_leave_no_charge_error():
    currents = np.full(8, 12.5e-6)
    delays = np.full(8, 0.3e-9)
    found = blocks.dac_transitions(*dac_run(currents, delays, delays))
    assert max(abs(value) for value in found["dac_rise_charge_c"] + found["dac_fall_charge_c"]) < 1e-19
    assert found["dac_delay"] == pytest.approx(blocks.DAC_TRIAL_DELAY + 0.3e-9 / PERIOD, abs=1e-6)


def test_dead_unit_fails():
    currents = np.full(8, 12.5e-6)
    currents[5] = 0.0
    delays = np.zeros(8)
    with pytest.raises(blocks.BlockError, match="clock"):
        blocks.dac_transitions(*dac_run(currents, delays, delays))


def ring_edges(rates, step, lag, offsets, end):
    """Rising edges of eight taps of a ring whose rate steps at `step` through a first-order lag."""
    time = np.arange(0, end, 5e-12)
    rate = np.where(time < step, rates[0], rates[1] + (rates[0] - rates[1]) * np.exp(-np.maximum(time - step, 0) / lag))
    phase = np.concatenate(([0.0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))))
    edges = []
    for offset in offsets:
        turns = np.arange(np.ceil(phase[0] + offset), np.floor(phase[-1] + offset) + 1)
        edges.append(np.interp(turns - offset, phase, time))
    return edges


def test_tap_frequency_ignores_uneven_taps():
    offsets = np.arange(8) / 8 + np.array([0, 0.01, -0.02, 0.015, 0, -0.01, 0.02, 0.005])
    edges = ring_edges((12.5e6, 12.5e6), 1, 4e-9, offsets, 400e-9)
    assert blocks.tap_frequency(edges, 100e-9, 200e-9) == pytest.approx(12.5e6, rel=1e-5)
    with pytest.raises(blocks.BlockError, match="periods"):
        blocks.tap_frequency(edges, 100e-9, 160e-9)


@pytest.mark.parametrize("rates", [(12.5e6, 15.3e6), (15.3e6, 9.7e6)])
def test_step_delay_reads_the_lag(rates):
    offsets = np.arange(8) / 8 + np.array([0, 0.01, -0.02, 0.015, 0, -0.01, 0.02, 0.005])
    step = 230e-9
    edges = ring_edges(rates, step, 4e-9, offsets, 400e-9)
    before = blocks.tap_frequency(edges, 120e-9, 230e-9)
    after = blocks.tap_frequency(edges, 270e-9, 400e-9)
    delay = blocks.step_delay(edges, step, (120e-9, 230e-9), (270e-9, 400e-9), before, after)
    assert delay == pytest.approx(4e-9, abs=0.02e-9)


def test_step_too_small_fails():
    offsets = np.arange(8) / 8
    edges = ring_edges((12.5e6, 12.6e6), 230e-9, 4e-9, offsets, 400e-9)
    with pytest.raises(blocks.BlockError, match="2%"):
        blocks.step_delay(edges, 230e-9, (120e-9, 230e-9), (270e-9, 400e-9), 12.5e6, 12.6e6)


def test_front_noise_reads_its_run(tmp_path):
    thermal = 4 * blocks.BOLTZMANN * 300.15 * 5000

    class Run:
        folder = tmp_path

        def run(self, name, includes=()):
            return f"ota_gain_db = 66\nota_gbw_hz = 1e8\nresistor_noise_v2_per_hz = {thermal}\n"

    (tmp_path / "front_noise.raw").write_text(
        "Title: t\nPlotname: p\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n"
        "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
        "\t2\tinoise_spectrum\tvoltage-density\n\t3\tonoise.m.xota.mn1\tvoltage-density\n"
        "Values:\n 0\t1e3\n\t2e-6\n\t2e-8\n\t2e-6\n\n 1\t5e5\n\t2e-6\n\t2e-8\n\t2e-6\n")
    found = blocks.front_noise(Run(), 27.0, 5000.0)
    assert found["ota_gain_db"] == 66
    assert found["input_noise_v2_per_hz"] == pytest.approx(4e-16)
    assert found["rin_thermal_v2_per_hz"] == pytest.approx(2 * thermal)
