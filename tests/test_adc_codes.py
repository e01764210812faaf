import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import adc_codes  # noqa: E402

PERIOD = 20e-9
VDD = 1.8
STARTS = (1e-6, 4e-6, 7e-6)


def write_run(path, window_codes, window_volts, clocks=96):
    """A transient whose d word holds the given codes, one per clock."""
    time = np.arange(0, 10e-6, PERIOD / 4)
    bits = np.zeros((8, time.size))
    differential = np.zeros(time.size)
    for start, codes, volts in zip(STARTS, window_codes, window_volts):
        for k in range(clocks):
            inside = (time >= start + k * PERIOD) & (time < start + (k + 1) * PERIOD)
            bits[: codes[k % len(codes)], inside] = VDD
        differential[(time >= start - 0.2e-6) & (time < start + clocks * PERIOD + 0.2e-6)] = volts
    header = "time " + " ".join(f"v(d{k})" for k in range(8)) + " v(inp) v(inn)"
    table = np.column_stack([time, bits.T, 0.9 + differential / 2, 0.9 - differential / 2])
    np.savetxt(path, table, header=header, comments="")


def run(path):
    columns = adc_codes.load(str(path))
    return adc_codes.figures(columns, STARTS, 96, PERIOD, 10e-9, VDD)


def test_ideal_converter(tmp_path):
    path = tmp_path / "codes.dat"
    write_run(path, [[2], [3, 5], [6]], [-0.25, 0.0, 0.25])
    result = run(path)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["offset_pct_fs"] == pytest.approx(0.0, abs=1e-6)
    assert result["code_p025"] == pytest.approx(6.0)
    assert result["level3_count"] == 48 and result["level5_count"] == 48
    assert result["level0_count"] == 0


def test_double_gain_and_swapped_sign(tmp_path):
    path = tmp_path / "codes.dat"
    write_run(path, [[0], [4], [8]], [-0.25, 0.0, 0.25])
    assert run(path)["gain_error_pct"] == pytest.approx(100.0, abs=1e-6)
    write_run(path, [[6], [4], [2]], [-0.25, 0.0, 0.25])
    assert run(path)["gain_error_pct"] == pytest.approx(-200.0, abs=1e-6)


def test_offset_sign_and_pin_voltage(tmp_path):
    path = tmp_path / "codes.dat"
    # the converter reads 0.1 code high: +1.25 mV, 0.125% of full scale
    write_run(path, [[2] * 9 + [3], [4] * 9 + [5], [6] * 9 + [7]], [-0.25, 0.0, 0.25], clocks=100)
    result = adc_codes.figures(adc_codes.load(str(path)), STARTS, 100, PERIOD, 10e-9, VDD)
    assert result["offset_pct_fs"] == pytest.approx(1.25, rel=1e-6)
    # gain is taken against the voltage at the pins, so a 2% smaller input reads 2% more gain
    write_run(path, [[2], [4], [6]], [-0.245, 0.0, 0.245])
    assert run(path)["gain_error_pct"] == pytest.approx(100 * (0.25 / 0.245 - 1), rel=1e-6)


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(adc_codes.DataError):
        adc_codes.load(str(tmp_path / "absent.dat"))
    path = tmp_path / "codes.dat"
    write_run(path, [[2], [4], [6]], [-0.25, 0.0, 0.25])
    text = path.read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join([text[0].replace("v(d7)", "v(dx)")] + text[1:]))
    with pytest.raises(adc_codes.DataError):
        adc_codes.load(str(tmp_path / "short.dat"))
    (tmp_path / "garbled.dat").write_text("\n".join(text[:50] + ["1e-9 nan-ish"] + text[50:]))
    with pytest.raises(adc_codes.DataError):
        adc_codes.load(str(tmp_path / "garbled.dat"))
    with pytest.raises(adc_codes.DataError):
        adc_codes.figures(adc_codes.load(str(path)), (1e-6, 4e-6, 9.9e-6), 96, PERIOD, 10e-9, VDD)


def test_bit_between_levels_fails(tmp_path):
    path = tmp_path / "codes.dat"
    write_run(path, [[2], [4], [6]], [-0.25, 0.0, 0.25])
    columns = adc_codes.load(str(path))
    columns["v(d0)"] = np.full_like(columns["v(d0)"], 0.9)
    with pytest.raises(adc_codes.DataError):
        adc_codes.figures(columns, STARTS, 96, PERIOD, 10e-9, VDD)


def test_main_exits_nonzero_without_data(tmp_path, capsys):
    assert adc_codes.main(["--data", str(tmp_path / "none.dat"), "--starts", "1e-6,2e-6,3e-6"]) == 1
    assert "missing" in capsys.readouterr().err


def test_range_windows(tmp_path):
    # codes 7 and 8 alternating at +0.45 V give a mean of 7.5, 0.1 under 4 + 8 Vd
    path = tmp_path / "codes.dat"
    write_run(path, [[1], [7, 8], [0, 1, 1, 1]], [-0.375, 0.45, -0.45])
    columns = adc_codes.load(str(path))
    result, counts = adc_codes.range_figures(columns, STARTS[1:], 96, PERIOD, 10e-9, VDD)
    assert counts[8] == 48 and counts[0] == 24 and counts[7] == 48
    assert result["range0_code_error"] == pytest.approx(-0.1, abs=1e-6)
    assert result["range1_code_error"] == pytest.approx(0.75 - 0.4, abs=1e-6)
    assert result["range_code_error"] == pytest.approx(0.35, abs=1e-6)


def test_levels_counted_over_every_window(tmp_path, capsys):
    # levels 0 and 8 occur only in the range windows, and must still be counted
    path = tmp_path / "codes.dat"
    write_run(path, [[0, 1], [4], [8, 7]], [-0.45, 0.0, 0.45])
    starts = ",".join(f"{value:.3e}" for value in STARTS)
    assert adc_codes.main(["--data", str(path), "--starts", starts, "--range-starts", f"{STARTS[0]:.3e},{STARTS[2]:.3e}",
                           "--offset", "10e-9", "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["level0_count"]) == 48 + 48
    assert int(printed["level8_count"]) == 48 + 48
    assert int(printed["level4_count"]) == 96


def test_relock_window(tmp_path, capsys):
    # after the overload the code settles at 6 and 7 alternating, half a code above 4 + 8 x 0.25
    path = tmp_path / "codes.dat"
    write_run(path, [[2], [4], [6, 7]], [-0.25, 0.0, 0.25])
    starts = ",".join(f"{value:.3e}" for value in STARTS)
    assert adc_codes.main(["--data", str(path), "--starts", starts, "--relock-start", f"{STARTS[2]:.3e}",
                           "--offset", "10e-9", "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["relock_code_error"]) == pytest.approx(0.5, abs=1e-6)
    assert float(printed["relock_vin_mv"]) == pytest.approx(250.0, abs=1e-6)
