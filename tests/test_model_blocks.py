import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
FIRST_EDGE = 5e-9
RING_HZ = 12.5e6
AMPLITUDE = 0.6
STEP = 1e-10


# ramps of the samplers deck
def ramp_run(offsets, hysteresis=0.03, stop=490e-9, flips=None):
    """Clock, differential ramp up and down, and decisions of samplers that keep their last decision
    by `hysteresis` volts about their offsets, held a clock each."""
    time = np.arange(0.0, stop, STEP)
    into = (time - FIRST_EDGE) % PERIOD
    clock = VDD * np.clip(np.minimum(into / 1.5e-10, (10e-9 - into) / 1.5e-10), 0.0, 1.0)
    clock[time < FIRST_EDGE] = 0.0
    difference = np.interp(time, [0, FIRST_EDGE, 225e-9, 245e-9, 465e-9, stop], [-0.08, -0.08, 0.08, 0.08, -0.08, -0.08])
    edges = FIRST_EDGE + 7.5e-11 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    sampled = np.interp(edges, time, difference)
    index = np.searchsorted(edges + 1e-9, time, side="right") - 1
    decisions = []
    for sampler, offset in enumerate(offsets):
        decided = np.zeros(edges.size)
        last = 0.0
        for clock_index, value in enumerate(sampled):
            last = float(value > offset + (hysteresis if last < 0.5 else -hysteresis))
            decided[clock_index] = last
        if flips and sampler in flips:
            decided[flips[sampler]] = 1.0 - decided[flips[sampler]]
        decisions.append(np.where(index >= 0, VDD * decided[np.maximum(index, 0)], 0.0))
    return time, clock, difference, decisions, sampled


def midway(sampled, level, rising):
    """The level that sampler_levels reports for a flip at `level` on one of the ramps."""
    part = sampled[:12] if rising else sampled[12:24]
    beyond = np.flatnonzero(part > level if rising else part < level)[0]
    return (part[beyond - 1] + part[beyond]) / 2


def test_levels_lie_midway_between_the_clocks_around_each_flip():
    offsets = [-0.03, -0.02, 0.0, 0.013, 0.031, 0.04, -0.045, 0.004]
    time, clock, difference, decisions, sampled = ramp_run(offsets)
    rising, falling, chatter = blocks.sampler_levels(time, clock, difference, decisions, VDD)
    assert chatter == 0
    for offset, up, down in zip(offsets, rising, falling):
        assert up == pytest.approx(midway(sampled, offset + 0.03, True), abs=1e-4)
        assert down == pytest.approx(midway(sampled, offset - 0.03, False), abs=1e-4)
        assert abs(up - (offset + 0.03)) <= 0.5 * 0.16 / 11 + 1e-4
        assert abs(down - (offset - 0.03)) <= 0.5 * 0.16 / 11 + 1e-4


def test_level_outside_the_ramp_fails():
    time, clock, difference, decisions, _ = ramp_run([0.0] * 7 + [0.06])
    with pytest.raises(blocks.BlockError, match="sampler 7 does not flip within 3 clocks on the rising ramp"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_first_flip_sets_the_level_when_a_sampler_flips_back():
    time, clock, difference, decisions, sampled = ramp_run([0.0] * 8, flips={3: 21})
    rising, falling, chatter = blocks.sampler_levels(time, clock, difference, decisions, VDD)
    assert chatter == 2
    assert falling[3] == pytest.approx((sampled[19] + sampled[20]) / 2, abs=1e-4)
    assert falling[3] == falling[2]


def test_sampler_that_goes_back_and_forth_too_long_fails():
    time, clock, difference, decisions, _ = ramp_run([0.0] * 8, flips={3: 22})
    with pytest.raises(blocks.BlockError, match="sampler 3 does not flip within 3 clocks on the falling ramp"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_wrong_decision_at_the_end_of_a_ramp_fails():
    time, clock, difference, decisions, _ = ramp_run([0.0] * 8, flips={5: 23})
    with pytest.raises(blocks.BlockError, match="sampler 5 does not flip"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_decision_between_levels_fails():
    time, clock, difference, decisions, _ = ramp_run([0.0] * 8)
    decisions[2] = np.full(time.size, 0.5 * VDD)
    with pytest.raises(blocks.BlockError, match="sampler 2 is between levels"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


def test_ramp_cut_short_fails():
    time, clock, difference, decisions, _ = ramp_run([0.0] * 8, stop=250e-9)
    with pytest.raises(blocks.BlockError, match="on the falling one"):
        blocks.sampler_levels(time, clock, difference, decisions, VDD)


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


def sampler_files(errors, offsets, garble=None):
    time, clock, difference, decisions, _ = ramp_run(offsets)
    ramp_header = "time v(clk) v(ramp_p) v(ramp_n) " + " ".join(f"v(q{k})" for k in range(8))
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
    offsets = [0.0, 0.0, 0.02, 0.0, -0.03, 0.0, 0.0, 0.01]
    runs = FakeRuns(tmp_path, ROOT / "spice" / "quantizer.spice", sampler_files(errors, offsets))
    result = blocks.samplers(runs, 21, VDD)
    assert runs.decks == [("samplers", []), ("ring_phases", ["vco_code.sp", "quantizer_network.sp"])]
    assert (tmp_path / "vco_code.sp").read_text().split() == [
        ".param", "code_bit0=1", ".param", "code_bit1=0", ".param", "code_bit2=1", ".param", "code_bit3=0",
        ".param", "code_bit4=1"]
    rising, falling = np.array(result["rising_levels_v"]), np.array(result["falling_levels_v"])
    assert result["sampler_hysteresis_mv"] == pytest.approx(30, abs=4)
    assert result["sampler_offset_mv"] == pytest.approx(30, abs=4)
    assert result["sampler_chatter_mv"] == 0
    want_rise, want_fall = expected(errors, rising, falling)
    assert result["thresholds_rise_steps"] == pytest.approx(list(want_rise), abs=2e-3)
    assert result["thresholds_fall_steps"] == pytest.approx(list(want_fall), abs=2e-3)
    assert result["ring_hz"] == pytest.approx(RING_HZ, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_samplers_rejects_a_garbled_file(tmp_path, garble):
    runs = FakeRuns(tmp_path, ROOT / "spice" / "quantizer.spice", sampler_files([0.0] * 8, [0.0] * 8, garble))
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
    assert blocks.kv_slope(current, frequency) == pytest.approx(7.5e6 / 30e-6)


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
