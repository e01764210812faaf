import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tune_delay  # noqa: E402
from wrdata import DataError  # noqa: E402

LEVEL = 450e-9
RAMP = 5e-9


def sweep(delays, frequencies=(6e6, 8e6, 10e6, 12e6, 14e6, 16e6, 18e6), lag=0.4, dt=0.05e-9):
    """Eight phase outputs of a ring whose frequency follows each step after a pure delay and a lag."""
    time = np.arange(0.0, LEVEL * len(frequencies), dt)
    frequency = np.full_like(time, frequencies[0])
    for level in range(1, len(frequencies)):
        delay = delays[level - 1]
        start = level * LEVEL + RAMP / 2 + (1 - lag) * delay
        tau = lag * delay
        after = time > start
        rise = 1 - np.exp(-(time[after] - start) / tau) if tau > 0 else 1.0
        frequency[after] += (frequencies[level] - frequencies[level - 1]) * rise
    phase = np.cumsum(frequency) * dt
    columns = [time] + [1.8 * ((phase - index / 8.0) % 1.0 < 0.5) for index in range(8)]
    return ["time"] + tune_delay.PHASES, np.column_stack(columns)


def delays_of(names, data, first=2):
    edges, turns = tune_delay.ring_phase(names, data)
    return [tune_delay.step_delay(edges, turns, level * LEVEL + RAMP / 2, (LEVEL - 100e-9, 10e-9),
                                  (150e-9, LEVEL - 10e-9)) for level in range(first, 7)]


def test_known_delay():
    names, data = sweep([4e-9] * 6)
    measured = delays_of(names, data)
    assert measured == pytest.approx([4e-9] * 5, abs=0.3e-9)


def test_factor_of_two_is_seen():
    short = delays_of(*sweep([2e-9] * 6))
    long = delays_of(*sweep([8e-9] * 6))
    assert max(short) < 2.5e-9 and min(long) > 7.5e-9


@pytest.mark.parametrize("order", [(3e-9, 6e-9), (6e-9, 3e-9)])
def test_worst_step_in_either_order(tmp_path, capsys, order):
    names, data = sweep([order[0]] * 3 + [order[1]] * 3)
    path = tmp_path / "tune_sweep.dat"
    np.savetxt(path, data[::4], header=" ".join(names), comments="")
    assert tune_delay.main(["--data", str(path)]) == 0
    figure = [line for line in capsys.readouterr().out.splitlines() if line.startswith("tune_delay_ns")]
    assert float(figure[0].split("=")[1]) == pytest.approx(6.0, abs=0.4)


def test_missing_file_fails(tmp_path):
    assert tune_delay.main(["--data", str(tmp_path / "absent.dat")]) == 1


def test_missing_phase_fails():
    names, data = sweep([4e-9] * 6)
    with pytest.raises(DataError, match="v\\(ph7\\)"):
        tune_delay.ring_phase(names[:-1], data[:, :-1])


def test_stopped_ring_fails():
    names, data = sweep([4e-9] * 6)
    data[:, 1:] = 0.0
    data[: len(data) // 2, 1:] = 1.8
    with pytest.raises(DataError, match="edges around it"):
        delays_of(names, data)
