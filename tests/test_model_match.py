import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench_match, bench_sndr, parameters  # noqa: E402
from wrdata import DataError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_match"
VDD = 1.8


def write_run(path, window_codes, window_volts):
    """A converter table whose output word holds the given codes in each window, one a clock."""
    _, starts = bench_match.schedule()
    period = bench_match.CLOCK
    time = np.arange(0, starts["m025"] + 100 * period, period / 4)
    bits = np.zeros((8, time.size))
    differential = np.zeros(time.size)
    for name, start in starts.items():
        codes = window_codes[name]
        for k in range(bench_match.WINDOW):
            inside = (time >= start + k * period) & (time < start + (k + 1) * period)
            bits[: codes[k % len(codes)], inside] = VDD
        differential[(time >= start - 0.1e-6) & (time < start + 97 * period)] = window_volts[name]
    header = "time " + " ".join(f"v(d{k})" for k in range(8)) + " v(inp) v(inn)"
    table = np.column_stack([time, bits.T, 0.9 + differential / 2, 0.9 - differential / 2])
    np.savetxt(path, table, header=header, comments="")


def test_known_codes(tmp_path):
    path = tmp_path / "match_codes.dat"
    write_run(path, {"m025": [2], "0": [3, 5], "p025": [6] * 47 + [7]}, {"m025": -0.25, "0": 0.0, "p025": 0.25})
    windows = bench_match.window_means(path, bench_match.schedule()[1], VDD)
    assert windows["m025"]["code"] == pytest.approx(2.0)
    assert windows["0"]["code"] == pytest.approx(4.0)
    assert windows["p025"]["code"] == pytest.approx(6 + 2 / 96)
    assert windows["p025"]["first_half"] == pytest.approx(6 + 1 / 48)
    assert windows["m025"]["vin"] == pytest.approx(-0.25)
    transistor = {name: window["code"] for name, window in windows.items()}
    model = {"m025": 2.1, "0": 3.95, "p025": 6.0}
    assert bench_match.code_error(transistor, model) == pytest.approx(0.1)


def test_code_error_needs_every_window():
    with pytest.raises(ValueError):
        bench_match.code_error({"m025": 2.0, "0": 4.0}, {"m025": 2.0, "0": 4.0, "p025": 6.0})
    with pytest.raises(ValueError):
        bench_match.code_error({}, {})
    with pytest.raises(ValueError):
        bench_match.code_error({"0": float("nan")}, {"0": 4.0})


def test_garbled_and_short_tables(tmp_path):
    starts = bench_match.schedule()[1]
    with pytest.raises(DataError):
        bench_match.window_means(CASES / "garbled_codes.dat", starts, VDD)
    with pytest.raises(DataError):
        bench_match.window_means(tmp_path / "missing.dat", starts, VDD)

    # a run that stopped inside the last window
    path = tmp_path / "match_codes.dat"
    write_run(path, {"m025": [2], "0": [4], "p025": [6]}, {"m025": -0.25, "0": 0.0, "p025": 0.25})
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) - 400]))
    with pytest.raises(DataError):
        bench_match.window_means(path, starts, VDD)


@pytest.mark.parametrize("table", ["missing", "garbled"])
def test_bench_fails_without_a_figure(tmp_path, monkeypatch, capsys, table):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "vco_kv.log").write_text("vco_code = 15\n")
    monkeypatch.setattr(bench_sndr, "build", lambda folder: (parameters.nominal(), {}, []))
    result = tmp_path / "missing.dat" if table == "missing" else CASES / "garbled_codes.dat"
    monkeypatch.setattr(bench_match, "converter", lambda runs, code: result)
    assert bench_match.main() == 1
    assert "code_error_lsb" not in capsys.readouterr().out


def test_gate_line_shift(tmp_path):
    path = tmp_path / "match_codes.dat"
    time = np.linspace(0, 4e-6, 401)
    line = 1.06 + 2e-3 * (time > 1e-6)
    np.savetxt(path, np.column_stack([time, line]), header="time v(xadc.xdac.ng)", comments="")
    assert bench_match.gate_line_shift(path, 2e-6, 3e-6) == pytest.approx(2e-3)
    np.savetxt(path, np.column_stack([time, line]), header="time v(xadc.xdac.pg)", comments="")
    with pytest.raises(DataError):
        bench_match.gate_line_shift(path, 2e-6, 3e-6)
    with pytest.raises(DataError):
        bench_match.gate_line_shift(path.with_name("missing.dat"), 2e-6, 3e-6)
