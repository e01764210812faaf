import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import tone_bench  # noqa: E402
import tone_codes  # noqa: E402
from test_tone_codes import harmonic_peak, tone  # noqa: E402


def test_power_mean_of_like_records_is_their_figure():
    codes = tone([(2, 2.0, 0.0), (6, harmonic_peak(-50), 0.3)])
    single = tone_codes.figures(codes)
    mean = tone_bench.power_mean([codes] * 4)
    assert mean["tone_sndr_db"] == pytest.approx(single["tone_sndr_db"], abs=1e-9)
    assert mean["tone_hd3_db"] == pytest.approx(single["tone_hd3_db"], abs=1e-9)


def test_power_mean_adds_powers_not_decibels():
    # one record with a -50 dBc spur and three clean ones: the mean is 6 dB better than the worst
    # record, where a mean of decibels would be far higher
    dirty = tone([(2, 2.0, 0.0), (9, harmonic_peak(-50), 0.4)])
    clean = tone([(2, 2.0, 0.0), (9, harmonic_peak(-80), 0.4)])
    mean = tone_bench.power_mean([dirty, clean, clean, clean])
    expected = -10 * math.log10((10 ** -5 + 3 * 10 ** -8) / 4)
    assert mean["tone_sndr_db"] == pytest.approx(expected, abs=0.05)
    assert mean["tone_band_edge_db"] == pytest.approx(-expected, abs=0.05)


def test_deck_sets_the_phase_and_takes_the_cells(tmp_path):
    text = tone_bench.deck_text(90, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "cells.spice")
    lines = text.split("\n")
    assert lines[0].startswith("adc_tone:")
    assert ".param tone_phase=90" in lines
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert len(includes) == 3 + len(tone_bench.PARENTS)
    assert all('"' in line for line in includes)
    assert "{tone_phase}" in text
    assert lines[-2] == ".end"


def test_deck_with_another_include_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "adc_tone.sp"
    deck.write_text(tone_bench.DECK.read_text().replace("* schedule.", ".include other.spice\n* schedule.", 1))
    monkeypatch.setattr(tone_bench, "DECK", deck)
    with pytest.raises(tone_bench.blocks.BlockError):
        tone_bench.deck_text(0, "h", "n", "c")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert tone_bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_a_failed_phase_run_fails_the_bench(tmp_path, monkeypatch):
    # a stand-in ngspice that fails on the 180 degree deck and leaves no table
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    fake = bin_ / "ngspice"
    fake.write_text("#!/bin/sh\ngrep -q 'tone_phase=180' \"$2\" && { echo 'Error: stand-in failure'; exit 1; }\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(tone_bench.blocks.BlockError, match="phase 180"):
        tone_bench.run_phases(tmp_path, tmp_path / "header.spice", tmp_path / "netlist.spice")
