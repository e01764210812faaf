import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_coefficients  # noqa: E402
from model import loop, measure, parameters, spectrum  # noqa: E402

CLOCKS = 8192
KVI = 0.0202e6
K1, K2, K0 = 0.30, 0.80, 0.30


def ideal(k1=K1, k2=K2, k0=K0):
    """Blocks of the coefficient model: ideal OTA, linear Kv held at 0.3 and 1.7 f0, no lag, equal units."""
    chosen = parameters.nominal()
    period = 1 / chosen["fs_hz"]
    iu = 12.5e-6
    end = 0.7 / KVI
    gsum = k1 * chosen["cint_f"] / (8 * KVI * iu * period)
    # a straight summer far beyond any output the loop reaches
    line = [-100.0, -50.0, 0.0, 50.0, 100.0]
    chosen.update(
        ota_gain_db=math.inf, ota_gbw_hz=math.inf, ota_swing_v=math.inf, summer_bound_a=math.inf,
        kv_current_a=[-end, end], kv_frequency_hz=[0.3 * 12.5e6, 1.7 * 12.5e6], tune_lag_s=0.0, vco_isf=0.0,
        dac_delay=0.55, iu_a=[iu] * 8, dac_rise_charge_c=[0.0] * 8, dac_fall_charge_c=[0.0] * 8, im2_a=k2 / (8 * KVI), im0_a=k0 / (4 * KVI),
        gsum_a_per_v=gsum, summer_input_v=line, summer_current_a=[gsum * value for value in line])
    return parameters.validate(chosen)


def reference_tone():
    tone_bin = int(round(100e3 / 50e6 * CLOCKS)) | 1
    return loop_coefficients.tone(CLOCKS, 2.0, tone_bin), tone_bin


def agreement(chosen):
    """Share of identical codes and the SQNR difference against the coefficient model at K1, K2, K0."""
    drive, tone_bin = reference_tone()
    expected, _, _ = loop_coefficients.simulate(drive, K1, K2, K0)
    codes = loop.simulate(chosen, drive / 8)["codes"]
    same = float(np.mean(codes == expected))
    difference = (loop_coefficients.sqnr_db(codes.astype(float), tone_bin, CLOCKS)
                  - loop_coefficients.sqnr_db(expected.astype(float), tone_bin, CLOCKS))
    return same, difference


def test_ideal_loop_matches_coefficient_model():
    chosen = ideal()
    coefficients = loop.coefficients(chosen)
    assert coefficients["k1"] == pytest.approx(K1)
    assert coefficients["k2"] == pytest.approx(K2)
    assert coefficients["k0"] == pytest.approx(K0)
    same, difference = agreement(chosen)
    assert same == 1.0 or abs(difference) < 0.5


@pytest.mark.parametrize("fault", ["k1_doubled", "k2_halved", "main_dac_sign"])
def test_gain_or_sign_error_is_caught(fault):
    chosen = ideal()
    if fault == "k1_doubled":
        chosen = ideal(k1=2 * K1)
    elif fault == "k2_halved":
        chosen = ideal(k2=K2 / 2)
    else:
        # validation refuses negative units, so the fault is planted after it
        chosen["iu_a"] = [-value for value in chosen["iu_a"]]
    same, difference = agreement(chosen)
    assert same < 0.9 and abs(difference) > 0.5


@pytest.mark.xfail(strict=True, reason="listed miss: one 65536-point record with seed 7 reads 73.41 dB against 73.98 dB, "
                   "about 2.5 sigma of the single-record spread; the mean over 16 seeds below passes")
def test_sndr_of_tone_in_white_noise():
    fs, band, points = 50e6, 500e3, 65536
    tone_bin = spectrum.coherent_bin(100e3, fs, points)
    amplitude, sigma = 1.0, 1e-3
    generator = np.random.default_rng(7)
    samples = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points)
    samples = samples + sigma * generator.standard_normal(points)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band / fs))
    figures = spectrum.figures(samples, tone_bin, fs, band)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_sndr_of_tone_in_white_noise_mean_of_seeds():
    fs, band, points = 50e6, 500e3, 65536
    tone_bin = spectrum.coherent_bin(100e3, fs, points)
    amplitude, sigma = 1.0, 1e-3
    clean = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * band / fs))
    found = [spectrum.figures(clean + sigma * np.random.default_rng(seed).standard_normal(points), tone_bin, fs, band)["sndr_db"]
             for seed in range(16)]
    assert np.mean(found) == pytest.approx(expected, abs=0.5)


def test_harmonics_are_read_at_their_level():
    fs, band, points = 50e6, 500e3, 8192
    tone_bin = spectrum.coherent_bin(100e3, fs, points)
    phase = 2 * np.pi * tone_bin * np.arange(points) / points
    samples = np.sin(phase) + 1e-3 * np.sin(2 * phase) + 1e-4 * np.sin(3 * phase)
    figures = spectrum.figures(samples, tone_bin, fs, band)
    assert figures["hd2_db"] == pytest.approx(-60, abs=0.1)
    assert figures["hd3_db"] == pytest.approx(-80, abs=0.1)


def test_noise_seeds_differ_and_worst_does_not_depend_on_order():
    chosen = parameters.nominal()
    chosen["input_noise_v2_per_hz"] = 1e-14
    first = measure.run(chosen, 4096, seed=3)["sndr_db"]
    second = measure.run(chosen, 4096, seed=11)["sndr_db"]
    assert first != second
    forward = measure.worst(chosen, [3, 11], clocks=4096)
    backward = measure.worst(chosen, [11, 3], clocks=4096)
    assert forward == backward
    assert forward[1]["sndr_db"] == min(first, second)


def test_noiseless_run_is_deterministic():
    chosen = parameters.nominal()
    drive, _ = measure.tone(chosen, 2048)
    first = loop.simulate(chosen, drive, seed=5)["codes"]
    second = loop.simulate(chosen, drive, seed=5)["codes"]
    assert np.array_equal(first, second)


def test_nominal_file_round_trip(tmp_path):
    path = tmp_path / "nominal.json"
    parameters.save(parameters.nominal(), path)
    assert parameters.load(path) == parameters.nominal()


def test_missing_parameter_fails(tmp_path):
    raw = dict(parameters.NOMINAL)
    del raw["tune_lag_s"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(parameters.ParameterError, match="tune_lag_s"):
        parameters.load(path)


@pytest.mark.parametrize("field, value", [
    ("iu_a", [12.5e-6] * 7),
    ("iu_a", "12.5u"),
    ("ota_gbw_hz", "100 MHz"),
    ("cint_f", None),
    ("cint_f", -4.5e-12),
    ("dac_delay", 1.5),
    ("kv_current_a", [1e-6, 0.0, 2e-6]),
    ("substeps", 16.5),
    ("rin_ohm", math.nan),
])
def test_garbled_parameter_fails(field, value):
    raw = json.loads(json.dumps(parameters.NOMINAL))
    raw[field] = value
    with pytest.raises(parameters.ParameterError):
        parameters.validate(raw)


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"fs_hz": 50e6,')
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "absent.json")
    unknown = dict(parameters.NOMINAL, kit="nokit")
    with pytest.raises(parameters.ParameterError, match="kit"):
        parameters.validate(unknown)


def test_failed_block_run_fails_the_bench(tmp_path, monkeypatch, capsys):
    from model import bench_sndr

    header = tmp_path / "header.spice"
    header.write_text('.include "nokit/models_missing.spice"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert bench_sndr.main() == 1
    captured = capsys.readouterr()
    assert "sndr_db" not in captured.out
    assert "dac_units" in captured.err


def test_kv_edges_and_raw_reader(tmp_path):
    from model import blocks

    time = np.linspace(0, 1e-6, 20001)
    signal = 0.9 + 0.9 * np.sin(2 * np.pi * 12.5e6 * time)
    crossings = blocks.rising_crossings(time, signal, 0.9, 0.6)
    assert (crossings.size - 1) / (crossings[-1] - crossings[0]) == pytest.approx(12.5e6, rel=1e-4)

    raw = tmp_path / "noise.raw"
    raw.write_text("Title: t\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\tfrequency\tfrequency\n\t1\tinoise_spectrum\tvoltage-density\nValues:\n"
                   " 0\t1e3\n\t2e-8\n\n 1\t1e4\n\t1e-8\n")
    names, table = blocks.read_raw(raw)
    assert names == ["frequency", "inoise_spectrum"]
    assert table.tolist() == [[1e3, 2e-8], [1e4, 1e-8]]


def test_spectrum_density_reads_dbfs():
    points = 4096
    samples = 4 + 2.0 * np.sin(2 * np.pi * 101 * np.arange(points) / points)
    frequency, level = spectrum.density(samples, 50e6)
    assert frequency[101] == pytest.approx(101 * 50e6 / points)
    assert level[101] == pytest.approx(-6.02, abs=0.1)
    assert level[101] - np.median(level) > 100
