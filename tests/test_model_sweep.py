import pytest

from model import parameters, sweep


def test_dc_point_follows_the_transfer():
    point = sweep.dc_point(parameters.nominal(), 0.25)
    assert point["mean_code"] == pytest.approx(6.0, abs=0.05)
    assert point["slips"] == 0


def test_overload_recovers():
    result = sweep.recovery(parameters.nominal(), 25, 1)
    assert 0 <= result["recovery_clocks"] < 200
    assert result["settled_code"] == pytest.approx(6.0, abs=0.05)


def test_unreadable_parameters_fail(tmp_path, capsys):
    assert sweep.main(["--corner", f"tt={tmp_path / 'missing.json'}"]) == 1
    assert "missing.json" in capsys.readouterr().err
