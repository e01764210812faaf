#!/usr/bin/env python3
"""Loop coefficients k1, k2 and k0 from a discrete-time equivalent of the loop.

The phase error e (in 22.5 degree steps) and the integrator drive w (steps per
clock) are integrated exactly between events, because every input is piecewise
constant: the main and NRZ minor DACs switch 0.55 T after each sample and the RZ
minor DAC is on from 0.5 T to T.  Time is in clocks.

    dw/dt = k1 (u - m)            m = code - 4, u = 8 Vd
    de/dt = w - k2 m - 2 k0 r     r = F - 4 during the RZ half clock

The XOR detector folds past 180 degrees, so e is only read through the
nine-level triangle of the quantizer, and a slip shows as a large |e|.
"""
import argparse
import itertools
import os

import numpy as np
from numba import njit

DAC_DELAY = 0.55
RZ_START = 0.5
RZ_END = 1.0
BAND = 500e3
FS = 50e6
SUBSTEPS = 8
BOUNDS = (3.2, 3.6, 4.0, 4.2, 4.5, 5.0, 25.0)
RANGE_INPUT = 3.6
K1_SCALES = (0.65, 0.8, 1.0, 1.25, 1.5)
VCO_SPREADS = ((0.85, 1.17), (0.76, 1.31))
TUNE_RANGE = 0.7
DRIVE_BOUND = 4.0


@njit(cache=True)
def triangle(k):
    k = k % 16
    return k if k <= 8 else 16 - k


@njit(cache=True)
def advance(w, e, u, m, r, k1, k2, k0, h, state):
    """Integrate over h clocks; the VCO rate saturates at the tune range."""
    slope = k1 * (u - m)
    dt = h / SUBSTEPS
    for _ in range(SUBSTEPS):
        rate = w + 0.5 * slope * dt - k2 * m - 2.0 * k0 * r
        if abs(rate) > state[0]:
            state[0] = abs(rate)
        rate = min(max(rate, -4.0 * TUNE_RANGE), 4.0 * TUNE_RANGE)
        e += rate * dt
        w += slope * dt
    return w, e


@njit(cache=True)
def acquire(u, k1, k2, k0, bound, start):
    """Codes after closing the loop at phase error `start`, with |w| bounded."""
    n = u.shape[0]
    codes = np.empty(n, dtype=np.int64)
    state = np.zeros(1)
    w = 0.0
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
        for m, r, h in ((m_old, 0.0, RZ_START), (m_old, r_new, DAC_DELAY - RZ_START),
                        (m_new, r_new, RZ_END - DAC_DELAY)):
            w, e = advance(w, e, u[i], m, r, k1, k2, k0, h, state)
            w = min(max(w, -bound), bound)
        m_old = m_new
    return codes


def acquisition_failures(k1, k2, k0, bound):
    """Starts off target after 1000 clocks, of 96: six DC inputs, sixteen start phases."""
    failures = 0
    for dc in (-RANGE_INPUT, -2.4, -2.0, 2.0, 2.4, RANGE_INPUT):
        for start in np.linspace(-7.5, 7.5, 16):
            codes = acquire(np.full(1500, dc), k1, k2, k0, bound, start)
            if abs(codes[1000:].mean() - 4 - dc) > 0.05:
                failures += 1
    return failures


@njit(cache=True)
def simulate(u, k1, k2, k0, settle=0):
    """Codes, the peak |e| after `settle` clocks and the peak tune demand.

    The tune demand is the largest |VCO rate - 4| asked for, in steps per
    clock; the VCO itself saturates at 4 x TUNE_RANGE.
    """
    n = u.shape[0]
    state = np.zeros(1)
    codes = np.empty(n, dtype=np.int64)
    w = 0.0
    e = 0.0
    m_old = 0.0
    level_old = 0
    peak = 0.0
    for i in range(n):
        level = int(np.floor(e + 0.5))
        code = triangle(level + 4)
        codes[i] = code
        if i >= settle and abs(e) > peak:
            peak = abs(e)
        step = level - level_old
        level_old = level
        frequency = triangle(4 + step)
        m_new = code - 4.0
        r_new = frequency - 4.0
        # sample to the falling edge: old DAC word, no RZ pulse
        w, e = advance(w, e, u[i], m_old, 0.0, k1, k2, k0, RZ_START, state)
        # falling edge to the DAC update: RZ pulse on, old NRZ word
        w, e = advance(w, e, u[i], m_old, r_new, k1, k2, k0, DAC_DELAY - RZ_START, state)
        # DAC update to the next sample
        w, e = advance(w, e, u[i], m_new, r_new, k1, k2, k0, RZ_END - DAC_DELAY, state)
        m_old = m_new
    return codes, peak, state[0] / 4.0


def sqnr_db(codes, tone_bin, n):
    window = np.hanning(n)
    spectrum = np.abs(np.fft.rfft((codes - np.mean(codes)) * window)) ** 2
    band = int(BAND / FS * n)
    signal = spectrum[tone_bin - 2:tone_bin + 3].sum()
    noise = spectrum[3:band + 1].sum() - signal
    return 10 * np.log10(signal / noise)


def tone(n, amplitude_codes, bin_):
    return amplitude_codes * np.sin(2 * np.pi * bin_ * np.arange(n) / n)


def evaluate(k1, k2, k0, n=8192):
    bin_ = int(round(100e3 / FS * n)) | 1
    results = {"sqnr": [], "peak_tone": [], "peak_dc": [], "tune": []}
    for s1, s2, s0 in itertools.product((0.7, 1.0, 1.3), repeat=3):
        a, b, c = k1 * s1, k2 * s2, k0 * s0
        codes, peak, demand = simulate(tone(n, 2.0, bin_), a, b, c)
        results["sqnr"].append(sqnr_db(codes.astype(float), bin_, n))
        results["peak_tone"].append(peak)
        results["tune"].append(demand)
        worst_dc = 0.0
        for dc in (-2.4, -1.0, 1.0, 2.4):
            codes, peak, _ = simulate(np.full(1024, dc), a, b, c, 256)
            if abs(codes[512:].mean() - 4 - dc) > 0.1:
                peak = 99.0
            worst_dc = max(worst_dc, peak)
        results["peak_dc"].append(worst_dc)
    nominal = 13
    return {
        "sqnr_nominal": results["sqnr"][nominal],
        "sqnr_worst": min(results["sqnr"]),
        "peak_tone_nominal": results["peak_tone"][nominal],
        "peak_tone_worst": max(results["peak_tone"]),
        "peak_dc_worst": max(results["peak_dc"]),
        "tune_nominal": results["tune"][nominal],
        "tune_worst": max(results["tune"]),
    }


def corner_box(k1, k2, k0, spread, bound_ratio, n=8192):
    """Worst figures with k1 over K1_SCALES and k2, k0 over the VCO spread.

    k1 already carries the VCO speed, so it moves on its own; the drive bound
    is a current ratio to the NRZ unit and follows k2.
    """
    bin_ = int(round(100e3 / FS * n)) | 1
    worst = {"sqnr": 999.0, "peak_tone": 0.0, "range_error": 0.0}
    for s1 in K1_SCALES:
        for s2 in (spread[0], 1.0, spread[1]):
            a, b, c = k1 * s1, k2 * s2, k0 * s2
            codes, peak, _ = simulate(tone(n, 2.0, bin_), a, b, c)
            worst["sqnr"] = min(worst["sqnr"], sqnr_db(codes.astype(float), bin_, n))
            worst["peak_tone"] = max(worst["peak_tone"], peak)
            for dc in (-RANGE_INPUT, RANGE_INPUT):
                for start in np.linspace(-3.5, 3.5, 8):
                    codes = acquire(np.full(2000, dc), a, b, c, bound_ratio * b, start)
                    worst["range_error"] = max(worst["range_error"], abs(codes[1000:].mean() - 4 - dc))
    return worst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", help="reStructuredText file for the chosen set")
    args = parser.parse_args()

    best = None
    for k1 in np.arange(0.05, 0.61, 0.05):
        for k2 in np.arange(0.2, 1.21, 0.1):
            for k0 in np.arange(0.0, 1.01, 0.1):
                figures = evaluate(k1, k2, k0)
                peak = max(figures["peak_tone_worst"], figures["peak_dc_worst"])
                if peak >= 3.5 or figures["tune_worst"] > TUNE_RANGE:
                    continue
                score = figures["sqnr_worst"]
                if best is None or score > best[0]:
                    best = (score, (k1, k2, k0), figures)
    if best is None:
        raise SystemExit("no coefficient set keeps the phase error inside the detector")
    score, (k1, k2, k0), figures = best
    print(f"k1 = {k1:.2f}  k2 = {k2:.2f}  k0 = {k0:.2f}")
    for key, value in figures.items():
        print(f"{key} = {value:.2f}")
    bounds = {ratio: acquisition_failures(k1, k2, k0, ratio * k2) for ratio in BOUNDS}
    for ratio, failures in bounds.items():
        print(f"drive bound {ratio:.1f} k2: {failures} of 96 starts off target")
    boxes = {spread: corner_box(k1, k2, k0, spread, DRIVE_BOUND) for spread in VCO_SPREADS}
    for spread, worst in boxes.items():
        print(f"corner box, vco {spread[0]:.2f} to {spread[1]:.2f}: " + ", ".join(f"{key} {value:.3f}" for key, value in worst.items()))
    if args.write:
        with open(args.write, "w") as handle:
            handle.write(report(k1, k2, k0, figures, bounds, boxes))


def report(k1, k2, k0, figures, bounds, boxes):
    rows = "\n".join(f"{ratio:<23.1f}{failures:>2} of 96" for ratio, failures in bounds.items())
    box_rows = "\n".join(
        f"{spread[0]:.2f} to {spread[1]:.2f}{'':<9}{worst['sqnr']:>5.1f} dB{worst['peak_tone']:>12.2f} steps"
        f"{worst['range_error']:>12.3f} code"
        for spread, worst in boxes.items())
    return f"""..  generated by scripts/loop_coefficients.py --write doc/loop_coefficients.rst; do not edit

Loop coefficients
=================

The loop is modelled clock by clock with exact integration between events: the
main and NRZ minor DACs switch 0.55 T after each sample, the RZ minor DAC acts
in the low half of the clock, and the nine-level XOR detector folds past 180
degrees. A grid of k1, k2 and k0 was
searched, with k1 from 0.05 to 0.60, k2 from 0.2 to 1.2 and k0 from 0 to 1.0.
The VCO rate saturates at 0.3 and 1.7 of 12.5 MHz, the tune range that the VCO
must reach. A set is kept only if, with each coefficient at 0.7, 1.0 and 1.3 of
its value (27 combinations), the peak phase error stays below 3.5 steps (the
detector folds at 4) for the -6 dBFS 100 kHz tone and, after 256 clocks of
settling, for DC inputs of +-0.125 and +-0.3 V, and the tone never asks the
VCO for more than 70% of its centre frequency. Among those, the set with the
best worst-case SQNR was chosen.

=====================  ==========
Coefficient            Value
=====================  ==========
k1 (main DAC)          {k1:.2f}
k2 (NRZ minor DAC)     {k2:.2f}
k0 (RZ minor DAC)      {k0:.2f}
=====================  ==========

=======================================================  ==========
Figure (ideal blocks, 8192 clocks, Hann window)          Value
=======================================================  ==========
SQNR in 500 kHz, nominal coefficients                    {figures['sqnr_nominal']:.1f} dB
SQNR in 500 kHz, worst of the 27 combinations            {figures['sqnr_worst']:.1f} dB
Peak phase error, tone, nominal                          {figures['peak_tone_nominal']:.2f} steps
Peak phase error, tone, worst combination                {figures['peak_tone_worst']:.2f} steps
Peak phase error, DC to 0.3 V, worst combination         {figures['peak_dc_worst']:.2f} steps
Peak tune demand, tone, nominal                          {figures['tune_nominal']:.2f} of f0
Peak tune demand, tone, worst combination                {figures['tune_worst']:.2f} of f0
=======================================================  ==========

The loop closes at a random phase between the VCO and the reference, and may
first slip. While it slips the mean code is near 4, so the integrator runs away
unless its drive into the tune nodes is bounded near the full output of the NRZ
minor DAC (4 k2). A DC input of Vd needs a steady drive of 8 Vd k2, so the bound
also ends the input range: 3.2 k2 compresses the mean code beyond 80% of full
scale. The table counts the starts whose mean code after 1000 clocks stays more
than 0.05 code from 4 + 8 Vd, of 96 (DC inputs of -0.45, -0.3, -0.25, +0.25,
+0.3 and +0.45 V, sixteen start phases), with the integrator drive bounded at
a multiple of k2. Below 4.0 k2 the misses are the two inputs at 90% of full
scale, held short of their code, and above 4.2 k2 starts at those inputs slip
without end.

=====================  ==========
Drive bound (k2)       Off target
=====================  ==========
{rows}
=====================  ==========

Over the corners the coefficients move together with the VCO speed, which
enters k2 and k0 alone and k1 with Gsum Iu / Cint, whose resistor and MIM
corners add. The box below takes k1 at 0.65, 0.8, 1.0, 1.25 and 1.5 of its
value and k2 and k0 at the ends and centre of a VCO spread, with the drive
bound at {DRIVE_BOUND:.1f} k2 as a current ratio. It gives the worst SQNR for the
-6 dBFS tone, its peak phase error, and the worst distance of the mean code
from 4 + 8 Vd at +-0.45 V (90% of full scale) over eight start phases.

=====================  ==========  ===============  ===============
VCO spread             SQNR        Peak phase       DC range error
=====================  ==========  ===============  ===============
{box_rows}
=====================  ==========  ===============  ===============
"""


if __name__ == "__main__":
    main()
