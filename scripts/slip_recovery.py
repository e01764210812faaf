#!/usr/bin/env python3
"""Acquisition after a close, with the VCO's tune lag and the OTA's windup.

The loop of scripts/loop_coefficients.py, with two effects of the drawn
circuit added:

    tau dy/dt = (w_b - k2 m - 2 k0 r) - y     the VCO rate y follows its drive
    w_b = clip(w, -bound, bound)              the summer saturates
    |w| <= rail bound                         the OTA winds on to its rail

Time is in clocks and phase in 22.5 degree steps, as there.
"""
import argparse
import sys

import numpy as np
from numba import njit

sys.path.insert(0, __file__.rsplit("/", 1)[0])
from loop_coefficients import DAC_DELAY, RZ_START, triangle  # noqa: E402

SUBSTEPS = 16
RAIL = 1.3
TUNE_LOW = 1.0
TUNE_HIGH = 0.8
INPUTS = (-3.6, -2.0, 2.0, 3.6)
STARTS = np.linspace(-7.5, 7.5, 31)


@njit(cache=True)
def acquire(u, k1, k2, k0, bound, start, tau):
    n = u.shape[0]
    codes = np.empty(n, dtype=np.int64)
    w = 0.0
    y = 0.0
    e = start
    m_old = 0.0
    level_old = int(np.floor(e + 0.5))
    for i in range(n):
        level = int(np.floor(e + 0.5))
        code = triangle(level + 4)
        codes[i] = code
        frequency = triangle(4 + level - level_old)
        level_old = level
        m_new = code - 4.0
        r_new = frequency - 4.0
        for segment in range(3):
            if segment == 0:
                m, r, h = m_old, 0.0, RZ_START
            elif segment == 1:
                m, r, h = m_old, r_new, DAC_DELAY - RZ_START
            else:
                m, r, h = m_new, r_new, 1.0 - DAC_DELAY
            dt = h / SUBSTEPS
            follow = 1.0 - np.exp(-dt / tau) if tau > 0.0 else 1.0
            for _ in range(SUBSTEPS):
                drive = min(max(w, -bound), bound) - k2 * m - 2.0 * k0 * r
                y += (drive - y) * follow
                e += min(max(y, -4.0 * TUNE_LOW), 4.0 * TUNE_HIGH) * dt
                w += k1 * (u[i] - m) * dt
                w = min(max(w, -RAIL * bound), RAIL * bound)
        m_old = m_new
    return codes


def misses(k1, k2, k0, bound_k2, tau, clocks=600, settle=400):
    """Starts whose mean code after `settle` clocks is off 4 + u by more than 0.1."""
    count = 0
    for u in INPUTS:
        for start in STARTS:
            codes = acquire(np.full(clocks, u), k1, k2, k0, bound_k2 * k2, start, tau)
            if abs(codes[settle:].mean() - 4.0 - u) > 0.1:
                count += 1
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--k1", type=float, default=0.25)
    parser.add_argument("--k2", type=float, default=0.71)
    parser.add_argument("--k0", type=float, nargs="+", default=[0.25, 0.40])
    parser.add_argument("--tau", type=float, nargs="+", default=[0.0, 0.1, 0.2, 0.3, 0.4])
    parser.add_argument("--bound", type=float, nargs="+", default=[3.8, 4.05, 4.2])
    args = parser.parse_args()
    total = len(INPUTS) * len(STARTS)
    print(f"k1 {args.k1:.2f}, k2 {args.k2:.2f}; starts off target of {total}")
    print("k0     lag (T)  " + "  ".join(f"{bound:>5.2f} k2" for bound in args.bound))
    for k0 in args.k0:
        for tau in args.tau:
            row = "  ".join(f"{misses(args.k1, args.k2, k0, bound, tau):>8d}" for bound in args.bound)
            print(f"{k0:<6.2f} {tau:<8.2f} {row}")


if __name__ == "__main__":
    main()
