#!/usr/bin/env python3
"""Effective delay of the VCO's frequency after each step of vco_tune's tune sweep.

Reads tune_sweep.dat (time and the eight phase outputs).  Every rising edge of
any phase output is an eighth of a turn, so the sorted edges give the ring's
phase.  Straight lines fitted before and after a step cross at the instant at
which an ideal VCO would have stepped, and its distance from the middle of the
drive's ramp is the delay that the loop sees.
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import DataError, read_table  # noqa: E402

PHASES = [f"v(ph{index})" for index in range(8)]


def rising_edges(time, values):
    threshold = 0.5 * (values.max() + values.min())
    below = values < threshold
    index = np.where(below[:-1] & ~below[1:])[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ring_phase(names, data):
    missing = [name for name in ["time"] + PHASES if name not in names]
    if missing:
        raise DataError(f"columns missing: {', '.join(missing)}")
    time = data[:, names.index("time")]
    edges = np.sort(np.concatenate([rising_edges(time, data[:, names.index(name)]) for name in PHASES]))
    return edges, np.arange(len(edges)) / 8.0


def step_delay(edges, turns, step, before, after, least=12):
    """Delay in seconds of the frequency step whose drive is centred at `step`."""
    pre = (edges > step - before[0]) & (edges < step - before[1])
    post = (edges > step + after[0]) & (edges < step + after[1])
    if pre.sum() < least or post.sum() < least:
        raise DataError(f"step at {step * 1e9:.1f} ns: {pre.sum()} and {post.sum()} edges around it, "
                        f"at least {least} needed on each side")
    slope_pre, offset_pre = np.polyfit(edges[pre], turns[pre], 1)
    slope_post, offset_post = np.polyfit(edges[post], turns[post], 1)
    if abs(slope_post - slope_pre) < 0.02 * max(slope_pre, slope_post):
        raise DataError(f"step at {step * 1e9:.1f} ns: frequency moved by less than 2%")
    return (offset_pre - offset_post) / (slope_post - slope_pre) - step


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tune_sweep.dat"))
    parser.add_argument("--level", type=float, default=450e-9, help="length of each tune level")
    parser.add_argument("--ramp", type=float, default=5e-9, help="rise time of the drive between levels")
    parser.add_argument("--first", type=int, default=2, help="first level counted; the ring stops at level 0")
    parser.add_argument("--levels", type=int, default=7)
    args = parser.parse_args(argv)
    try:
        names, data = read_table(args.data)
        edges, turns = ring_phase(names, data)
        delays = []
        for level in range(args.first, args.levels):
            step = level * args.level + args.ramp / 2
            delays.append(step_delay(edges, turns, step, (args.level - 100e-9, 10e-9),
                                     (150e-9, args.level - 10e-9)))
    except DataError as error:
        print(f"tune_delay: {error}", file=sys.stderr)
        return 1
    print("note: tune step delays in ns " + " ".join(f"{delay * 1e9:.2f}" for delay in delays))
    print(f"tune_delay_ns = {max(delays) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
