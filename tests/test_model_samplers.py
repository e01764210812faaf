import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, loop  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
FIRST_EDGE = 5e-9
RING_HZ = 12.5e6
AMPLITUDE = 0.6
STEP = 1e-10


# forced and test clocks of the samplers deck
LEVELS_TESTED = [-0.14 + 0.04 * j for j in range(8)]


def forced_run(rising_levels, falling_levels, stop=640e-9, flips=None):
    """Clock, test input and decisions of samplers that flip at the given levels after a low and a high decision."""
    time = np.arange(0.0, stop, STEP)
    into = (time - FIRST_EDGE) % PERIOD
    clock = VDD * np.clip(np.minimum(into / 1.5e-10, (10e-9 - into) / 1.5e-10), 0.0, 1.0)
    clock[time < FIRST_EDGE] = 0.0
    series = []
    for level in LEVELS_TESTED:
        series += [-0.4, level, 0.4, level]
    index = np.clip(np.floor((time + 5e-9) / PERIOD).astype(int), 0, len(series) - 1)
    difference = np.array(series)[index]
    clock_index = np.searchsorted(FIRST_EDGE + 1e-9 + PERIOD * np.arange(len(series)), time, side="right") - 1
    decisions = []
    for sampler, (up, down) in enumerate(zip(rising_levels, falling_levels)):
        decided = np.zeros(len(series))
        for number, value in enumerate(series):
            threshold = up if number % 4 < 2 else down
            decided[number] = float(value > threshold)
        if flips and sampler in flips:
            decided[flips[sampler]] = 1.0 - decided[flips[sampler]]
        decisions.append(np.where(clock_index >= 0, VDD * decided[np.maximum(clock_index, 0)], 0.0))
    return time, clock, difference, decisions


def midway(level):
    """The level that sampler_levels reports for a flip at `level`."""
    above = np.flatnonzero(np.array(LEVELS_TESTED) > level)[0]
    return (LEVELS_TESTED[above - 1] + LEVELS_TESTED[above]) / 2


def test_levels_lie_midway_between_the_tests_around_each_flip():
    rising_levels = [-0.03, -0.02, 0.0, 0.013, 0.031, 0.08, -0.11, 0.004]
    falling_levels = [-0.05, 0.01, 0.02, -0.013, 0.05, 0.1, -0.09, -0.004]
    time, clock, difference, decisions = forced_run(rising_levels, falling_levels)
    rising, falling, strays = blocks.sampler_levels(time, clock, difference, decisions, VDD)
    assert strays == 0
    assert rising == pytest.approx([midway(level) for level in rising_levels], abs=1e-6)
    assert falling == pytest.approx([midway(level) for level in falling_levels], abs=1e-6)
    assert max(abs(found - level) for found, level in zip(rising + falling, rising_levels + falling_levels)) <= 0.02


def test_level_outside_the_tests_fails():
    time, clock, difference, decisions = forced_run([0.0] * 7 + [0.15], [0.0] * 8)
    with pytest.raises(blocks.BlockError, match="sampler 7 has no clear level after a low decision"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_stray_decisions_take_the_boundary_that_fewest_disagree_with():
    # 00010111 after high decisions: boundaries at -40 and 40 mV tie with one stray each
    time, clock, difference, decisions = forced_run([0.04] * 8, [0.04] * 8, flips={5: 4 * 3 + 3})
    rising, falling, strays = blocks.sampler_levels(time, clock, difference, decisions, VDD)
    assert strays == 1
    assert falling[5] == pytest.approx(0.0, abs=1e-6)
    assert falling[4] == pytest.approx(0.04, abs=1e-6)
    assert rising[5] == pytest.approx(0.04, abs=1e-6)


def test_sampler_with_too_many_strays_fails():
    flips = {3: [4 * 1 + 3, 4 * 2 + 3, 4 * 5 + 3, 4 * 6 + 3]}
    time, clock, difference, decisions = forced_run([0.0] * 8, [0.0] * 8, flips=flips)
    with pytest.raises(blocks.BlockError, match="sampler 3 has no clear level after a high decision"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_missed_forced_decision_fails():
    time, clock, difference, decisions = forced_run([0.0] * 8, [0.0] * 8, flips={5: 4 * 6})
    with pytest.raises(blocks.BlockError, match="sampler 5 does not take the forced decisions"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_decision_between_levels_fails():
    time, clock, difference, decisions = forced_run([0.0] * 8, [0.0] * 8)
    decisions[2] = np.full(time.size, 0.5 * VDD)
    with pytest.raises(blocks.BlockError, match="sampler 2 is between levels"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_run_cut_short_fails():
    time, clock, difference, decisions = forced_run([0.0] * 8, [0.0] * 8, stop=450e-9)
    with pytest.raises(blocks.BlockError, match="clocks, 32 needed"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_input_that_is_not_the_series_fails():
    time, clock, difference, decisions = forced_run([0.0] * 8, [0.0] * 8)
    with pytest.raises(blocks.BlockError, match="not the forcing and test series"):
        blocks.sampler_levels(time, clock, -difference, decisions, VDD)


# phase waveforms of the ring_phases deck
def phase_run(errors, stop=250e-9, direction=1.0, harmonic=0.0):
    """Ring node a0 and sine-wave sampler inputs whose zero crossings lie at 22.5 k + errors[k] degrees."""
    time = np.arange(0.0, stop, STEP)
    phase = 360.0 * RING_HZ * time
    ring = 0.5 * VDD * (1.0 + np.sin(np.radians(phase)))
    differences = []
    for sampler, error in enumerate(errors):
        centre = direction * 22.5 * sampler + error
        angle = np.radians(phase - centre)
        differences.append(AMPLITUDE * np.sin(angle) + harmonic * np.sin(3 * angle + 1.0))
    return time, ring, differences


def expected(errors, rising, falling):
    """Thresholds of sine-wave inputs: up through rising[k] at asin(rising[k] / A), down through falling[k]
    at 180 - asin(falling[k] / A) degrees after their zero crossing."""
    rise = np.asarray(errors) + np.degrees(np.arcsin(np.asarray(rising) / AMPLITUDE))
    fall = np.asarray(errors) - np.degrees(np.arcsin(np.asarray(falling) / AMPLITUDE))
    common = np.mean(np.concatenate([rise, fall]))
    grid = np.arange(8)
    return grid + (rise - common) / 22.5, grid + 8 + (fall - common) / 22.5


LEVELS = [0.02, -0.01, 0.0, 0.03, -0.025, 0.005, 0.0, -0.015]


@pytest.mark.parametrize("rising, falling", [([0.0] * 8, [0.0] * 8), (LEVELS, LEVELS),
                                             ([value + 0.03 for value in LEVELS], [value - 0.03 for value in LEVELS])])
def test_thresholds_follow_the_crossings_and_levels(rising, falling):
    errors = [3.0, -1.5, 0.0, 2.2, -4.0, 1.0, 0.5, -2.5]
    time, ring, differences = phase_run(errors)
    rise, fall = blocks.sampler_thresholds(time, ring, differences, rising, falling, VDD)
    want_rise, want_fall = expected(errors, rising, falling)
    assert rise == pytest.approx(list(want_rise), abs=2e-3)
    assert fall == pytest.approx(list(want_fall), abs=2e-3)


def test_ideal_grid_gives_the_nominal_thresholds():
    time, ring, differences = phase_run([0.0] * 8)
    rise, fall = blocks.sampler_thresholds(time, ring, differences, [0.0] * 8, [0.0] * 8, VDD)
    assert rise == pytest.approx(list(range(8)), abs=2e-3)
    assert fall == pytest.approx(list(range(8, 16)), abs=2e-3)


def test_thresholds_against_the_bit_order_fail():
    time, ring, differences = phase_run([0.0] * 8, direction=-1.0)
    with pytest.raises(blocks.BlockError, match="against the bit order"):
        blocks.sampler_thresholds(time, ring, differences, [0.0] * 8, [0.0] * 8, VDD)


def test_input_that_crosses_twice_a_cycle_fails():
    time, ring, differences = phase_run([0.0] * 8, harmonic=0.9)
    with pytest.raises(blocks.BlockError, match="crosses its rising level"):
        blocks.sampler_thresholds(time, ring, differences, [0.0] * 8, [0.0] * 8, VDD)


def test_threshold_far_off_the_grid_fails():
    errors = [0.0] * 8
    errors[5] = 60.0
    time, ring, differences = phase_run(errors)
    with pytest.raises(blocks.BlockError, match="threshold errors"):
        blocks.sampler_thresholds(time, ring, differences, [0.0] * 8, [0.0] * 8, VDD)


def test_ring_that_has_not_settled_fails():
    time, ring, differences = phase_run([0.0] * 8)
    chirp = 0.5 * VDD * (1.0 + np.sin(np.radians(360.0 * RING_HZ * time * (1 + time / 250e-9))))
    with pytest.raises(blocks.BlockError, match="not settled"):
        blocks.sampler_thresholds(time, chirp, differences, [0.0] * 8, [0.0] * 8, VDD)


# the whole function on files that a fake run leaves
class FakeRuns:
    def __init__(self, folder, netlist, files):
        self.folder = Path(folder)
        self.netlist = Path(netlist)
        self.files = files
        self.decks = []

    def run(self, name, includes=()):
        self.decks.append((name, [Path(include).name for include in includes]))
        for file_name, (header, table) in self.files.get(name, {}).items():
            np.savetxt(self.folder / file_name, table, header=header, comments="")
        return self.files.get(f"{name}.log", "")


def sampler_files(errors, rising_levels, falling_levels, garble=None):
    time, clock, difference, decisions = forced_run(rising_levels, falling_levels)
    ramp_header = "time v(clk) v(test_p) v(test_n) " + " ".join(f"v(q{k})" for k in range(8))
    ramp_table = np.column_stack([time, clock, 0.9 + difference / 2, 0.9 - difference / 2] + decisions)
    time, ring, differences = phase_run(errors)
    nodes = blocks.SAMPLER_INPUTS
    phase_header = "time v(xvco.a0) " + " ".join(f"v({node}) v({node}b)" for node in nodes)
    columns = [time, ring]
    for difference in differences:
        columns += [0.9 + difference / 2, 0.9 - difference / 2]
    phase_table = np.column_stack(columns)
    if garble == "nan":
        phase_table[400, 3] = np.nan
    if garble == "short":
        phase_table = phase_table[:50]
    return {"samplers": {"samplers.dat": (ramp_header, ramp_table)},
            "ring_phases": {"ring_phases.dat": (phase_header, phase_table)}}


def test_samplers_reads_both_decks(tmp_path):
    errors = [1.0, -2.0, 0.5, 0.0, 2.5, -1.0, 0.0, -1.0]
    rising_levels = [0.03, 0.03, 0.05, 0.03, 0.0, 0.03, 0.03, 0.04]
    falling_levels = [-0.03, -0.03, -0.01, -0.03, -0.06, -0.03, -0.03, -0.02]
    runs = FakeRuns(tmp_path, ROOT / "spice" / "quantizer.spice", sampler_files(errors, rising_levels, falling_levels))
    result = blocks.samplers(runs, 21, VDD)
    assert runs.decks == [("samplers", []), ("ring_phases", ["vco_code.sp", "quantizer_network.sp"])]
    assert (tmp_path / "vco_code.sp").read_text().split() == [
        ".param", "code_bit0=1", ".param", "code_bit1=0", ".param", "code_bit2=1", ".param", "code_bit3=0",
        ".param", "code_bit4=1"]
    rising, falling = np.array(result["rising_levels_v"]), np.array(result["falling_levels_v"])
    assert rising == pytest.approx([midway(level) for level in rising_levels], abs=1e-6)
    assert falling == pytest.approx([midway(level) for level in falling_levels], abs=1e-6)
    assert result["sampler_hysteresis_mv"] == pytest.approx(np.mean(rising - falling) / 2 * 1e3)
    assert result["sampler_offset_mv"] == pytest.approx(np.max(np.abs(rising + falling)) / 2 * 1e3)
    assert result["sampler_strays"] == 0
    want_rise, want_fall = expected(errors, rising, falling)
    assert result["thresholds_rise_steps"] == pytest.approx(list(want_rise), abs=2e-3)
    assert result["thresholds_fall_steps"] == pytest.approx(list(want_fall), abs=2e-3)
    assert result["ring_hz"] == pytest.approx(RING_HZ, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_samplers_rejects_a_garbled_file(tmp_path, garble):
    runs = FakeRuns(tmp_path, ROOT / "spice" / "quantizer.spice", sampler_files([0.0] * 8, [0.0] * 8, [0.0] * 8, garble))
    with pytest.raises((blocks.BlockError, ValueError)):
        blocks.samplers(runs, 16, VDD)


def test_network_is_taken_from_the_quantizer(tmp_path):
    path = blocks._quantizer_network(ROOT / "spice" / "quantizer.spice", tmp_path)
    lines = path.read_text().split("\n")
    assert lines[0].split()[:3] == [".subckt", "quantizer_network", "vss"]
    assert sum(line.startswith("xcedge") for line in lines) == 8
    assert sum(line.startswith(("xravg", "xrdirect")) for line in lines) == 32


def test_network_with_a_resistor_missing_fails(tmp_path):
    text = (ROOT / "spice" / "quantizer.spice").read_text().replace("xravg2c ", "* xravg2c ")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(blocks.BlockError, match="input network"):
        blocks._quantizer_network(netlist, tmp_path)


def test_code_must_have_five_bits(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks._code_parameters(tmp_path, 32)


# vco phase noise
def test_white_fm_phase_noise():
    assert blocks.phase_noise_dbc(2.0) == pytest.approx(-120.0)
    assert blocks.phase_noise_dbc(2e12) == pytest.approx(0.0)
    assert blocks.phase_noise_dbc(2.0 * 4, offset=2e6) == pytest.approx(-120.0)
    with pytest.raises(blocks.BlockError):
        blocks.phase_noise_dbc(0.0)


def test_kv_slope_of_a_line():
    current = [-30e-6, 0.0, 30e-6]
    frequency = [5e6, 12.5e6, 20e6]
    assert loop.kv_slope(current, frequency) == pytest.approx(7.5e6 / 30e-6)


def test_bias_diodes_of_the_schematic_and_of_a_duplicate(tmp_path):
    assert blocks.bias_diodes(ROOT / "spice" / "vco.spice") == ["xmmaster", "xmndiode"]
    text = (ROOT / "spice" / "vco.spice").read_text().replace(
        "xmndiode nbias nbias vss vss", "xmextra nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\nxmndiode nbias nbias vss vss")
    netlist = tmp_path / "vco.spice"
    netlist.write_text(text)
    with pytest.raises(blocks.BlockError, match="bias diodes"):
        blocks.bias_diodes(netlist)


def write_raw(path, frequency, columns):
    names = ["frequency"] + list(columns)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.9e}")
        lines += [f"\t{columns[name][point]:.9e}" for name in columns]
    Path(path).write_text("\n".join(lines) + "\n")


def noise_runs(tmp_path, resistor_noise=True, thermal_ratio=1.0):
    frequency = np.logspace(3, 6, 31)
    gain = 5000.0
    devices = {
        "onoise.m.xsum.xmfoldp.msky130_fd_pr__nfet_01v8": np.full(frequency.size, 4e-12 * gain),
        "onoise.m.xvco.xmndiode.msky130_fd_pr__nfet_01v8": 10e-12 * gain * np.sqrt(1e5 / frequency),
        "onoise.m.xvco.xmmaster.msky130_fd_pr__pfet_01v8_lvt": np.full(frequency.size, 3e-12 * gain),
        "onoise_r.xsum.xrdeg1.rbody": np.full(frequency.size, (1e-12 if resistor_noise else 0.0) * gain),
    }
    total = np.sqrt(sum(values ** 2 for values in devices.values()))
    columns = {"inoise_spectrum": total / gain, "onoise_spectrum": total}
    columns.update(devices)
    write_raw(tmp_path / "tune_noise.raw", frequency, columns)
    resistance = 92.5e3
    thermal = 4 * blocks.BOLTZMANN * 300.15 * resistance * thermal_ratio
    log = f"resistor_ohm = {resistance}\nresistor_noise_v2_per_hz = {thermal:.6e}\n"
    runs = FakeRuns(tmp_path, ROOT / "spice" / "vco.spice", {"tune_noise.log": log})
    return runs, frequency, devices, gain


def test_tune_noise_known_answer(tmp_path):
    runs, frequency, devices, gain = noise_runs(tmp_path)
    kv = 2.5e11
    result = blocks.tune_noise(runs, 16, [-30e-6, 30e-6], [12.5e6 - 30e-6 * kv, 12.5e6 + 30e-6 * kv], 27.0)
    total = blocks._band_mean(frequency, sum((values / gain) ** 2 for values in devices.values()), exponent=2)
    diodes = sum(blocks._band_mean(frequency, (devices[name] / gain) ** 2, exponent=2)
                 for name in devices if "xmndiode" in name or "xmmaster" in name)
    assert result["tune_noise_a2_per_hz"] == pytest.approx(total, rel=1e-6)
    assert result["vco_phase_noise_dbc"] == pytest.approx(10 * math.log10(kv ** 2 * (total + diodes) / 2e12), abs=1e-6)
    assert result["ring_phase_noise_dbc"] == pytest.approx(10 * math.log10(kv ** 2 * diodes / 2e12), abs=1e-6)


def test_tune_noise_without_resistor_noise_fails(tmp_path):
    runs, *_ = noise_runs(tmp_path, resistor_noise=False)
    with pytest.raises(blocks.BlockError, match="poly resistors"):
        blocks.tune_noise(runs, 16, [-30e-6, 30e-6], [5e6, 20e6], 27.0)


def test_tune_noise_with_a_quiet_resistor_fails(tmp_path):
    runs, *_ = noise_runs(tmp_path, thermal_ratio=0.5)
    with pytest.raises(blocks.BlockError, match="4kTR"):
        blocks.tune_noise(runs, 16, [-30e-6, 30e-6], [5e6, 20e6], 27.0)


def test_band_mean_of_a_line_and_a_short_sweep():
    frequency = np.logspace(3, 6, 31)
    low, high = 1e3, 500e3
    assert blocks._band_mean(frequency, 2.0 + frequency * 0) == pytest.approx(2.0)
    assert blocks._band_mean(frequency, 2.0 + frequency * 0, exponent=2) == pytest.approx(2.0)
    assert blocks._band_mean(frequency, frequency) == pytest.approx((low + high) / 2, rel=1e-9)
    fine = np.linspace(low, 1e6, 20001)
    assert blocks._band_mean(fine, fine, exponent=2) == pytest.approx(
        0.75 * (high ** 4 - low ** 4) / (high ** 3 - low ** 3), rel=1e-6)
    with pytest.raises(blocks.BlockError, match="does not span"):
        blocks._band_mean(frequency[:-4], frequency[:-4])
