import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import quant_sweep  # noqa: E402

PERIOD = 20e-9
FIRST_EDGE = 5e-9
VDD = 1.8
SETTLE = 0.2e-6
CLOCKS = 128
RATIO = 132 / 128
STEP = 2e-10


def write_run(path, rising, falling, levels, direction=1.0, stop=3.0e-6, ratio=RATIO):
    """A sweep with the given sampler thresholds (degrees of ring phase) and x word counts."""
    time = np.arange(0.0, stop, STEP)
    frequency = ratio * 12.5e6
    phase = direction * 360.0 * frequency * time + 40.0
    a0 = 0.5 * VDD * (1.0 + np.sin(np.radians(direction * phase)))

    into = (time - FIRST_EDGE) % PERIOD
    clk = VDD * np.clip(np.minimum(into / 2e-10, (10.2e-9 - into) / 2e-10), 0.0, 1.0)
    clk[time < FIRST_EDGE] = 0.0

    # decisions change 1 ns after each edge and hold for the clock
    edges = FIRST_EDGE + 1e-10 + PERIOD * np.arange(int(stop / PERIOD) + 1)
    sampled = np.interp(edges, time, phase) % 360.0
    clock = np.searchsorted(edges + 1e-9, time, side="right") - 1
    valid = clock >= 0
    q = np.zeros((8, time.size))
    x = np.zeros((8, time.size))
    for bit in range(8):
        width = (falling[bit] - rising[bit]) % 360.0
        decision = ((sampled - rising[bit]) % 360.0) < width
        q[bit, valid] = VDD * decision[clock[valid]]
    count = np.asarray(levels)[clock[valid] % len(levels)]
    for bit in range(8):
        x[bit, valid] = VDD * (count > bit)

    header = ("time v(xvco.a0) v(clk) " + " ".join(f"v(x{k})" for k in range(8)) + " "
              + " ".join(f"v(xquantizer.q{k})" for k in range(8)) + " v(filter3)")
    table = np.column_stack([time, a0, clk, x.T, q.T, np.full(time.size, 0.5)])
    np.savetxt(path, table, header=header, comments="")


def ideal_thresholds(direction=1.0):
    """Thresholds 22.5 degrees apart, each midway between two sampled phases of the grid."""
    step = 360.0 / CLOCKS
    first = FIRST_EDGE + 1e-10 + PERIOD * np.ceil((SETTLE - FIRST_EDGE - 1e-10) / PERIOD)
    phase = direction * 360.0 * RATIO * 12.5e6 * first + 40.0
    rising = phase % step + 0.5 * step + 4 * step + 22.5 * np.arange(8)
    return rising, rising + 180.0


def run(path):
    return quant_sweep.figures(quant_sweep.load(str(path)), VDD, SETTLE, CLOCKS, 15e-9)


def test_ideal_quantizer(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds()
    write_run(path, rising, falling, [4])
    result = run(path)
    for index in range(16):
        assert result[f"threshold{index}_deg"] == pytest.approx(22.5 * index, abs=1e-3)
    assert result["threshold_error_deg"] == pytest.approx(0.0, abs=1e-3)
    assert result["stray_decisions"] == 0
    assert result["phase_resolution_deg"] == pytest.approx(360.0 / CLOCKS, rel=1e-3)
    assert result["phase_turns"] == pytest.approx(1.0, rel=1e-3)
    assert result["vco_mhz"] == pytest.approx(12.5 * RATIO, rel=1e-4)


def test_one_threshold_moved(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds()
    falling[5] += 2 * 360.0 / CLOCKS
    write_run(path, rising, falling, [4])
    result = run(path)
    assert result["threshold13_deg"] == pytest.approx(22.5 * 13 + 5.625, abs=1e-3)
    assert result["threshold_error_deg"] == pytest.approx(5.625 * 15 / 16, abs=1e-3)
    assert result["threshold_rms_deg"] == pytest.approx(5.625 * np.sqrt(15) / 16, abs=1e-3)
    assert result["folded_error_deg"] == pytest.approx(5.625 * 3 / 16, abs=1e-3)


def test_half_turn_pattern_folds_away(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds()
    step = 360.0 / CLOCKS
    pattern = step * np.array([2, 1, -1, -2, -2, -1, 1, 2])
    write_run(path, rising + pattern, falling + pattern, [4])
    result = run(path)
    assert result["threshold_error_deg"] == pytest.approx(2 * step, abs=1e-3)
    assert result["folded_error_deg"] == pytest.approx(0.0, abs=1e-3)


def test_ring_running_the_other_way(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds(direction=-1.0)
    falling[2] += 360.0 / CLOCKS
    write_run(path, rising, falling, [4], direction=-1.0)
    result = run(path)
    assert result["threshold2_deg"] == pytest.approx(45.0 + 2.8125, abs=1e-3)
    assert result["threshold_error_deg"] == pytest.approx(2.8125 * 15 / 16, abs=1e-3)


def test_level_counts(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds()
    write_run(path, rising, falling, [0, 1, 2, 3, 4, 5, 6, 7, 8, 8, 8, 4, 4, 4, 4, 4])
    result = run(path)
    expected = [8, 8, 8, 8, 48, 8, 8, 8, 24]
    assert [result[f"level{level}_count"] for level in range(9)] == expected


def test_stuck_sampler(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds()
    falling[3] = rising[3]
    write_run(path, rising, falling, [4])
    with pytest.raises(quant_sweep.DataError, match="sampler 3"):
        run(path)


def test_missing_and_garbled_data(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    assert quant_sweep.main(["--data", str(path)]) == 1

    rising, falling = ideal_thresholds()
    write_run(path, rising, falling, [4])
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(xquantizer.q6)", "v(q6)")] + lines[1:]))
    with pytest.raises(quant_sweep.DataError, match="xquantizer.q6"):
        quant_sweep.load(str(path))

    lines[200] = lines[200].replace(lines[200].split()[3], "nan", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(quant_sweep.DataError, match="not numbers"):
        quant_sweep.load(str(path))

    path.write_text("\n".join(lines[:1000] + [lines[1000][:20]] + lines[1001:]))
    with pytest.raises(quant_sweep.DataError):
        quant_sweep.load(str(path))

    write_run(path, rising, falling, [4], stop=2.0e-6)
    with pytest.raises(quant_sweep.DataError, match="clock edges"):
        run(path)


def test_bit_between_levels(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds()
    write_run(path, rising, falling, [4])
    data = np.loadtxt(path, skiprows=1)
    header = path.read_text().splitlines()[0]
    data[data[:, 0] > 1.0e-6, 4] = 0.5 * VDD
    np.savetxt(path, data, header=header, comments="")
    with pytest.raises(quant_sweep.DataError, match="between levels"):
        run(path)


def test_ring_not_locked(tmp_path):
    path = tmp_path / "quant_sweep.dat"
    rising, falling = ideal_thresholds()
    write_run(path, rising, falling, [4], ratio=1.036)
    with pytest.raises(quant_sweep.DataError, match="not locked"):
        run(path)
