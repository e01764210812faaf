import math

import pytest

from model import parameters, tone_records


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_nominal_records(capsys):
    assert tone_records.main([]) == 0
    result = printed(capsys)
    phases = [result[f"tone_sndr_p{phase}_db"] for phase in (0, 90, 180, 270)]
    # the power mean lies between the worst and the best record
    assert min(phases) <= result["tone_sndr_db"] <= max(phases)
    assert result["tone_sndr_db"] > 60


def test_records_follow_the_bench_stimulus():
    codes = tone_records.record(parameters.nominal(), 0)
    assert codes.size == 1024
    # -6 dBFS: 0.25 V peak of a 0.5 V full scale, eight codes a volt, so two codes peak about four
    assert codes.mean() == pytest.approx(4.0, abs=0.05)
    assert 2 * math.sqrt(2) * codes.std() == pytest.approx(4.0, rel=0.1)


def test_unreadable_parameters_fail(tmp_path, capsys):
    path = tmp_path / "bad.json"
    path.write_text("{")
    assert tone_records.main([str(path)]) == 1
    assert "model.tone_records" in capsys.readouterr().err
    assert tone_records.main(["a", "b"]) == 2
