import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
sys.path.insert(0, SCRIPTS)
import tone_codes  # noqa: E402

VDD = 1.8
POINTS = tone_codes.POINTS
INDEX = np.arange(POINTS)


def tone(components, step=2.0 ** -12):
    """4 codes plus sines at the given bins and peak codes, quantized to a step far below one code."""
    codes = np.full(POINTS, 4.0)
    for bin_, peak, phase in components:
        codes += peak * np.sin(2 * np.pi * bin_ * INDEX / POINTS + phase)
    return np.round(codes / step) * step


def harmonic_peak(dbc):
    return 2.0 * 10 ** (dbc / 20)


def write_run(path, codes, gate_shift=0.0, stop=22.1e-6):
    """A transient whose d word holds one code a clock from the first read clock on."""
    time = np.arange(0, stop, tone_codes.CLOCK / 4)
    clock = np.floor(time / tone_codes.CLOCK + 1e-9).astype(int) - round(tone_codes.READ_START / tone_codes.CLOCK)
    level = np.zeros(time.size, dtype=int)
    inside = (clock >= 0) & (clock < len(codes))
    level[inside] = np.asarray(codes, dtype=int)[clock[inside]]
    bits = np.array([(level > k) * VDD for k in range(8)])
    gate = np.where(time > 0, 0.6 + gate_shift, 0.6)
    header = "time " + " ".join(f"v(d{k})" for k in range(8)) + " v(xadc.xdac.ng)"
    np.savetxt(path, np.column_stack([time, bits.T, gate]), header=header, comments="")


def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_known_third_harmonic():
    result = tone_codes.figures(tone([(2, 2.0, 0.3), (6, harmonic_peak(-50), 1.1)]))
    assert result["tone_hd3_db"] == pytest.approx(-50.0, abs=0.05)
    assert result["tone_sndr_db"] == pytest.approx(50.0, abs=0.05)
    assert result["tone_hd2_db"] < -90
    assert result["tone_dbfs"] == pytest.approx(-6.02, abs=0.01)


def test_harmonics_side_by_side():
    result = tone_codes.figures(tone([(2, 2.0, 0.0), (4, harmonic_peak(-60), 2.0), (6, harmonic_peak(-45), -0.5)]))
    assert result["tone_hd2_db"] == pytest.approx(-60.0, abs=0.05)
    assert result["tone_hd3_db"] == pytest.approx(-45.0, abs=0.05)


def test_band_edges():
    # spurs at bins 5 and 9 spread over bins 4 to 6 and 8 to 10, all counted; one at bin 12 over
    # 11 to 13, all out of band
    for bin_ in (5, 9):
        result = tone_codes.figures(tone([(2, 2.0, 0.0), (bin_, harmonic_peak(-50), 0.4)]))
        assert result["tone_sndr_db"] == pytest.approx(50.0, abs=0.05)
    result = tone_codes.figures(tone([(2, 2.0, 0.0), (6, harmonic_peak(-50), 0.0), (12, harmonic_peak(-30), 0.0)]))
    assert result["tone_sndr_db"] == pytest.approx(50.0, abs=0.05)


def test_no_tone_fails():
    with pytest.raises(tone_codes.DataError):
        tone_codes.figures(np.full(POINTS, 4.0))
    with pytest.raises(tone_codes.DataError):
        tone_codes.figures(tone([(2, 2.0, 0.0)])[:-1])


def test_codes_read_from_the_run(tmp_path, capsys):
    codes = np.round(tone([(2, 2.0, 0.2), (6, harmonic_peak(-30), 0.0)]) + 0.5 * np.sin(INDEX * 2.1)).astype(int)
    path = tmp_path / "tone_codes.dat"
    write_run(path, codes)
    assert np.array_equal(tone_codes.read_codes(tone_codes.load(str(path)), VDD), codes)
    assert tone_codes.main(["--data", str(path), "--vdd", str(VDD)]) == 0
    result = printed(capsys)
    expected = tone_codes.figures(codes)
    for name in ("tone_sndr_db", "tone_hd2_db", "tone_hd3_db"):
        assert result[name] == pytest.approx(expected[name], abs=1e-4)
    assert result["tone_mean_code"] == pytest.approx(codes.mean())


def test_missing_file_exits_nonzero(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(SCRIPTS, "tone_codes.py"), "--data", str(tmp_path / "none.dat")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "tone_sndr_db" not in done.stdout


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_file_exits_nonzero(tmp_path, capsys):
    path = tmp_path / "tone_codes.dat"
    write_run(path, tone([(2, 2.0, 0.0)]).round().astype(int))
    lines = path.read_text().splitlines()
    (tmp_path / "garbled.dat").write_text("\n".join(lines[:900] + ["2.2e-07 1.8 x"] + lines[900:]))
    (tmp_path / "renamed.dat").write_text("\n".join([lines[0].replace("v(d3)", "v(dx)")] + lines[1:]))
    (tmp_path / "empty.dat").write_text("")
    for name in ("garbled.dat", "renamed.dat", "empty.dat"):
        assert tone_codes.main(["--data", str(tmp_path / name)]) == 1
        error = capsys.readouterr()
        assert error.out == "" and error.err.startswith("tone_codes: ")


def test_short_run_and_moved_gate_line_fail(tmp_path, capsys):
    codes = tone([(2, 2.0, 0.0)]).round().astype(int)
    write_run(tmp_path / "short.dat", codes, stop=20e-6)
    assert tone_codes.main(["--data", str(tmp_path / "short.dat")]) == 1
    assert "runs past the data" in capsys.readouterr().err
    write_run(tmp_path / "moved.dat", codes, gate_shift=4e-3)
    assert tone_codes.main(["--data", str(tmp_path / "moved.dat")]) == 1
    assert "gate line moved" in capsys.readouterr().err
