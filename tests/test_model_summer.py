import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import bench_sndr, blocks, loop, measure, parameters  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_summer"
SWING = 1.6
GSUM = 27.6e-6
BOUND = 34.5e-6
COMMON = 17.5e-6
CUBIC = 0.0378


def tanh_summer(difference):
    return BOUND * np.tanh(GSUM * np.asarray(difference) / BOUND)


class FakeRuns:
    """A summer_minor run that leaves a log and a ramp file made from a known transfer."""

    def __init__(self, folder, garble=None):
        self.folder = Path(folder)
        self.garble = garble

    def run(self, name):
        assert name == "summer_minor"
        lines = ["im2_a = 4.375E-06", "im0_a = 5.02E-06"]
        for difference in (-0.05, 0.05, -SWING, SWING):
            if self.garble == "point" and difference == 0.05:
                continue
            current = float(tanh_summer(difference))
            lines.append(f"summer_point = {difference} {COMMON + current / 2:.6e} {COMMON - current / 2:.6e}")

        reach = 0.75 * SWING if self.garble == "short" else SWING
        difference = np.linspace(-reach, reach, 50 if self.garble == "few" else 1001)
        current = tanh_summer(difference)
        names = ["time", "v(inp)", "v(inn)", "i(vsum_p)", "i(vsum_n)"]
        if self.garble == "swapped":
            names[3:] = names[4:2:-1]
        table = np.column_stack([np.linspace(0, 20e-6, difference.size), 0.9 + difference / 2, 0.9 - difference / 2,
                                 COMMON + current / 2, COMMON - current / 2])
        if self.garble == "nan":
            table[300, 3] = np.nan
        if self.garble == "column":
            names, table = names[:4], table[:, :4]
        if self.garble != "missing":
            np.savetxt(self.folder / "summer_minor.dat", table, header=" ".join(names), comments="")
        if self.garble == "text":
            text = (self.folder / "summer_minor.dat").read_text().split("\n")
            text[200] = text[200].replace(text[200].split()[2], "overflow")
            (self.folder / "summer_minor.dat").write_text("\n".join(text))
        return "\n".join(lines) + "\n"


def test_summer_table_follows_the_ramp(tmp_path):
    found = blocks.summer_minor(FakeRuns(tmp_path))
    inputs = np.array(found["summer_input_v"])
    assert inputs == pytest.approx(np.linspace(-SWING, SWING, blocks.SUMMER_POINTS), abs=1e-12)
    assert found["summer_current_a"] == pytest.approx(list(tanh_summer(inputs)), abs=2e-10)
    assert found["gsum_a_per_v"] == pytest.approx(float(tanh_summer(0.05) / 0.05), rel=1e-5)
    assert found["summer_bound_a"] == pytest.approx(float(tanh_summer(SWING)), rel=1e-5)
    assert found["im2_a"] == pytest.approx(4.375e-6)
    parameters.validate(dict(parameters.nominal(), **found))


@pytest.mark.parametrize("garble, message", [
    ("missing", "No such file"),
    ("nan", "not finite"),
    ("text", "not a table of numbers"),
    ("few", "values against"),
    ("column", "i\\(vsum_n\\) missing"),
    ("swapped", "gsum"),
    ("short", "not over"),
    ("point", "summer points"),
])
def test_garbled_summer_run_fails(tmp_path, garble, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.summer_minor(FakeRuns(tmp_path, garble))


def cubic_hd3_db(amplitude):
    # v - c v^3 of a sine of amplitude a: a - 3 c a^3 / 4 at the fundamental, c a^3 / 4 at the third
    share = CUBIC * amplitude ** 2 / 4
    return 20 * math.log10(share / (1 - 3 * share))


def test_third_harmonic_of_a_known_cubic():
    inputs = np.linspace(-SWING, SWING, blocks.SUMMER_POINTS)
    currents = GSUM * inputs * (1 - CUBIC * inputs ** 2)
    assert cubic_hd3_db(0.63) == pytest.approx(-48.42, abs=0.01)
    for amplitude in (0.63, 0.315, 1.2):
        assert blocks.harmonic_db(inputs, currents, amplitude) == pytest.approx(cubic_hd3_db(amplitude), abs=0.02)


def test_straight_summer_has_no_third_harmonic():
    chosen = parameters.nominal()
    assert blocks.harmonic_db(chosen["summer_input_v"], chosen["summer_current_a"], 0.63) < -150
    with pytest.raises(blocks.BlockError):
        blocks.harmonic_db(chosen["summer_input_v"], chosen["summer_current_a"], 0.0)


def test_tone_amplitude_at_the_summer():
    assert bench_sndr.summer_amplitude(4.375e-6, 27.6e-6) == pytest.approx(0.6356, abs=1e-4)


def test_nominal_table_is_the_clipped_line():
    chosen = parameters.nominal()
    gsum, bound = chosen["gsum_a_per_v"], chosen["summer_bound_a"]
    probe = np.linspace(-2.0, 2.0, 4001)
    table = np.interp(probe, chosen["summer_input_v"], chosen["summer_current_a"])
    assert table == pytest.approx(np.clip(gsum * probe, -bound, bound), rel=1e-12, abs=1e-18)


@pytest.mark.parametrize("change", [
    {"summer_input_v": [-1.6, 0.0, 0.8, 1.6], "summer_current_a": [-3e-5, 0.0, 2e-5, 3e-5]},
    {"summer_input_v": [-1.6, -0.8, 0.0, 0.8, 1.2, 1.6]},
    {"summer_input_v": [-1.6, -0.8, 0.8, 0.0, 1.6]},
    {"summer_input_v": [0.1, 0.5, 0.8, 1.2, 1.6]},
    {"summer_input_v": [-1.6, -0.8, 0.0, 0.8, math.inf]},
    {"summer_current_a": [-3e-5, -2e-5, math.nan, 2e-5, 3e-5]},
    {"summer_current_a": "27.6u"},
])
def test_garbled_summer_table_fails(change):
    raw = json.loads(json.dumps(parameters.NOMINAL))
    raw["summer_input_v"] = [-1.6, -0.8, 0.0, 0.8, 1.6]
    raw["summer_current_a"] = [-3e-5, -2e-5, 0.0, 2e-5, 3e-5]
    parameters.validate(raw)
    raw.update(change)
    with pytest.raises(parameters.ParameterError, match="summer"):
        parameters.validate(raw)


def reference_codes():
    return {name: np.array([int(code) for code in codes])
            for name, codes in (line.split() for line in (CASES / "clipped_line_codes.txt").read_text().split("\n") if line)}


def test_clipped_line_gives_the_codes_of_the_clipped_summer():
    # codes of the model whose summer was gsum times the output clipped at the bound, written by
    # the loop model of commit 21df98a at its nominal parameters, where gsum was 27.8 ua/v and
    # the ring's tune sensitivity did not depend on its phase (vco_isf 0)
    chosen = parameters.nominal()
    inputs, currents = parameters.clipped_summer_table(27.8e-6)
    chosen.update(gsum_a_per_v=27.8e-6, summer_input_v=inputs, summer_current_a=currents, vco_isf=0.0)
    expected = reference_codes()
    assert sorted(expected) == ["overload", "tone"]
    drive, _ = measure.tone(chosen, 4096, -6.0)
    assert np.array_equal(loop.simulate(chosen, drive, seed=1)["codes"], expected["tone"])
    overload = np.concatenate([np.full(512, 0.25), np.full(200, 0.7), np.full(1024, 0.25),
                               np.full(512, -0.25), np.full(200, -0.7), np.full(1024, -0.25)])
    assert np.array_equal(loop.simulate(chosen, overload, seed=2)["codes"], expected["overload"])


def test_overload_reaches_the_bound():
    chosen = parameters.nominal()
    overload = np.concatenate([np.full(512, 0.25), np.full(200, 0.7), np.full(1024, 0.25)])
    wide = chosen["summer_bound_a"] * 2
    steeper = dict(chosen, summer_current_a=[-wide] + chosen["summer_current_a"][1:-1] + [wide])
    assert not np.array_equal(loop.simulate(chosen, overload, seed=2)["codes"],
                              loop.simulate(parameters.validate(steeper), overload, seed=2)["codes"])


def test_compressive_summer_lowers_the_sndr():
    # the ring's phase-dependent tune sensitivity left out, so the harmonics are the summer's
    chosen = dict(parameters.nominal(), vco_isf=0.0)
    inputs = np.linspace(-SWING, SWING, blocks.SUMMER_POINTS)
    bent = dict(chosen, summer_input_v=list(inputs),
                summer_current_a=list(chosen["gsum_a_per_v"] * inputs * (1 - CUBIC * inputs ** 2)))
    straight = measure.run(chosen, 4096, seed=1)
    compressed = measure.run(parameters.validate(bent), 4096, seed=1)
    assert compressed["sndr_db"] < straight["sndr_db"] - 3
    assert compressed["hd3_db"] > straight["hd3_db"] + 10
