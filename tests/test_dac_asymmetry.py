import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dac_asymmetry  # noqa: E402

PERIOD = 20e-9
NOMINAL = 16.05e-9
IU = 12.5e-6
STEP = 5e-12


def unit_states(clocks):
    """State of each unit (1 steers to vgp) after each clock's dac edge."""
    states = np.zeros((dac_asymmetry.UNITS, clocks), dtype=int)
    for unit in range(dac_asymmetry.UNITS):
        rest = int(dac_asymmetry.rests_high(unit))
        states[unit, :] = rest
        leave, _, back = dac_asymmetry.unit_clocks(unit)
        states[unit, leave:back] = 1 - rest
        toggled = 1 - rest
        states[unit, 27:29] = toggled
        for clock in range(29, 33):
            states[unit, clock] = rest if clock % 2 else toggled
        states[unit, 32:] = toggled
    return states


def write_run(path, rise_delay, fall_delay, offset=0.0, clocks=35):
    """Each unit pulls 2 IU differentially, switching late by its own delays."""
    # samples sit half a step off the edges, so the trapezoids centre each step on its instant
    time = np.arange(0, NOMINAL + clocks * PERIOD, STEP) + STEP / 2
    states = unit_states(clocks)
    pull = np.full(time.size, offset)
    for unit in range(dac_asymmetry.UNITS):
        level = np.full(time.size, float(2 * states[unit, 0] - 1))
        for clock in range(1, clocks):
            before, after = states[unit, clock - 1], states[unit, clock]
            if before == after:
                continue
            delay = rise_delay[unit] if after else fall_delay[unit]
            level[time >= NOMINAL + clock * PERIOD + delay] = 2 * after - 1
        pull += IU * level
    # the bench writes the currents of the two holding sources
    table = np.column_stack([time, -pull / 2, pull / 2])
    np.savetxt(path, table, header="time i(vholdp) i(vholdn)", comments="")


def run(path):
    time, pull = dac_asymmetry.load(str(path))
    return dac_asymmetry.figures(time, pull, NOMINAL, PERIOD)


def test_equal_delays_cancel(tmp_path):
    path = tmp_path / "dac_currents.dat"
    write_run(path, [300e-12] * 8, [300e-12] * 8, offset=1e-6)
    result = run(path)
    assert result["iu_ua"] == pytest.approx(12.5, rel=1e-6)
    # a pure delay moves charge from the rise to the fall: 62.5 mV x 0.5 x 2 x 0.3 ns / 20 ns
    assert result["unit0_rise_mv"] == pytest.approx(0.9375, rel=1e-3)
    assert result["unit5_fall_mv"] == pytest.approx(-0.9375, rel=1e-3)
    assert result["asymmetry_mv"] == pytest.approx(0.0, abs=1e-4)
    assert result["asymmetry_together_mv"] == pytest.approx(0.0, abs=1e-4)


def test_one_late_rise(tmp_path):
    path = tmp_path / "dac_currents.dat"
    rise = [0.0] * 8
    rise[6] = 100e-12
    write_run(path, rise, [0.0] * 8)
    result = run(path)
    # a rise 100 ps late pulls less from vgp, so the code reads high
    assert result["unit6_rise_mv"] == pytest.approx(0.3125, rel=1e-3)
    assert result["unit6_fall_mv"] == pytest.approx(0.0, abs=1e-4)
    assert result["unit6_mv"] == pytest.approx(0.3125, rel=1e-3)
    assert result["asymmetry_sum_mv"] == pytest.approx(0.3125, rel=1e-3)
    assert result["asymmetry_mv"] == pytest.approx(8 * 0.3125, rel=1e-3)
    assert result["asymmetry_together_mv"] == pytest.approx(0.3125, rel=1e-3)


def test_every_fall_late(tmp_path):
    path = tmp_path / "dac_currents.dat"
    write_run(path, [0.0] * 8, [50e-12] * 8)
    result = run(path)
    assert result["unit2_fall_mv"] == pytest.approx(-0.15625, rel=1e-3)
    assert result["asymmetry_sum_mv"] == pytest.approx(-1.25, rel=1e-3)
    assert result["asymmetry_together_mv"] == pytest.approx(-1.25, rel=1e-3)
    assert result["plateau_drift_na"] == pytest.approx(0.0, abs=1e-3)


def test_missing_column(tmp_path):
    path = tmp_path / "dac_currents.dat"
    np.savetxt(path, np.zeros((4, 2)), header="time i(vholdp)", comments="")
    with pytest.raises(dac_asymmetry.DataError):
        dac_asymmetry.load(str(path))
