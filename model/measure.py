"""SNDR of the loop model for a coherent input tone."""
import math

import numpy as np

from . import loop, spectrum

BAND_HZ = 500e3
TONE_HZ = 100e3
FULL_SCALE_V = 0.5
SETTLE_CLOCKS = 512


def tone(parameters, clocks, level_dbfs=-6.0, frequency=TONE_HZ):
    """Input in volts for settle + record clocks, and the tone's bin in the record."""
    tone_bin = spectrum.coherent_bin(frequency, parameters["fs_hz"], clocks)
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    index = np.arange(-SETTLE_CLOCKS, clocks)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / clocks), tone_bin


def run(parameters, clocks=8192, seed=1, level_dbfs=-6.0, keep_codes=False):
    """Figures of one record: sndr with noise from `seed`, sqnr and distortion without noise."""
    vin, tone_bin = tone(parameters, clocks, level_dbfs)
    noisy = loop.simulate(parameters, vin, seed=seed)
    quiet = loop.simulate(parameters, vin, seed=None)
    fs = parameters["fs_hz"]
    with_noise = spectrum.figures(noisy["codes"][SETTLE_CLOCKS:], tone_bin, fs, BAND_HZ)
    without = spectrum.figures(quiet["codes"][SETTLE_CLOCKS:], tone_bin, fs, BAND_HZ)
    figures = {
        "sndr_db": with_noise["sndr_db"],
        "sqnr_db": without["sndr_db"],
        "hd2_db": without["hd2_db"],
        "hd3_db": without["hd3_db"],
        "peak_phase_error_steps": max(noisy["peak_error"], quiet["peak_error"]),
        "slips": noisy["slips"] + quiet["slips"],
        "tone_hz": tone_bin * fs / clocks,
    }
    if keep_codes:
        figures["codes"] = noisy["codes"][SETTLE_CLOCKS:]
    return figures


def worst(parameters, seeds, clocks=8192, level_dbfs=-6.0):
    """The figures of the seed with the lowest SNDR; ties go to the smaller seed."""
    chosen = None
    for seed in sorted(seeds):
        figures = run(parameters, clocks, seed, level_dbfs)
        if chosen is None or figures["sndr_db"] < chosen[1]["sndr_db"]:
            chosen = (seed, figures)
    if chosen is None:
        raise ValueError("no seed given")
    return chosen


def main(argv=None):
    import argparse

    from . import parameters as parameter_file

    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--parameters", help="JSON parameter file (default: the nominal set)")
    parser.add_argument("--clocks", type=int, default=8192)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    chosen = parameter_file.load(args.parameters) if args.parameters else parameter_file.nominal()
    for name, value in loop.coefficients(chosen).items():
        print(f"note: {name} {value:.4g}")
    for name, value in run(chosen, args.clocks, args.seed).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")
    return 0
