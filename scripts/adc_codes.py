#!/usr/bin/env python3
"""Mean codes, gain and offset of a converter transient.

Reads codes.dat, written by the bench with `wrdata` (one time column and a
header: time, d0..d7, inp, inn), samples the output word once a clock and
prints the figures of the bench as "name = number".
"""
import argparse
import os
import sys

import numpy as np
from wrdata import DataError, read_table

CODES_PER_VOLT = 8.0
FULL_SCALE = 1.0
LEVELS = 9


def load(path, extra=("v(inp)", "v(inn)")):
    names, data = read_table(path)
    wanted = ["time"] + [f"v(d{k})" for k in range(8)] + list(extra)
    columns = {}
    for name in wanted:
        if name not in names:
            raise DataError(f"{path}: column {name} not in header {names}")
        columns[name] = data[:, names.index(name)]
    return columns


def sample_codes(columns, start, clocks, period, offset, vdd):
    """Code (count of ones) at start + k period + offset for k in 0..clocks-1."""
    time = columns["time"]
    instants = start + np.arange(clocks) * period + offset
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise DataError(f"window {start:.3e} + {clocks} clocks runs past the data ({time[-1]:.3e} s)")
    bits = np.array([np.interp(instants, time, columns[f"v(d{k})"]) for k in range(8)])
    if np.any((bits > 0.2 * vdd) & (bits < 0.8 * vdd)):
        raise DataError(f"window at {start:.3e}: an output bit is between levels at its sampling instant")
    return (bits > 0.5 * vdd).sum(axis=0)


def mean_input(columns, start, stop):
    time = columns["time"]
    grid = np.linspace(start, stop, 2001)
    differential = np.interp(grid, time, columns["v(inp)"]) - np.interp(grid, time, columns["v(inn)"])
    return float(differential.mean())


def figures(columns, starts, clocks, period, offset, vdd):
    codes, inputs, counts = [], [], np.zeros(LEVELS, dtype=int)
    for start in starts:
        window = sample_codes(columns, start, clocks, period, offset, vdd)
        codes.append(window.mean())
        inputs.append(mean_input(columns, start, start + clocks * period))
        counts += np.bincount(window, minlength=LEVELS)[:LEVELS]
    slope, intercept = np.polyfit(inputs, codes, 1)
    result = {
        "gain_error_pct": (slope / CODES_PER_VOLT - 1.0) * 100.0,
        "offset_pct_fs": (intercept - LEVELS // 2) / slope / FULL_SCALE * 100.0,
    }
    for name, code, volts in zip(("m025", "0", "p025"), codes, inputs):
        result[f"code_{name}"] = code
        result[f"vin_{name}_mv"] = volts * 1e3
    for level in range(LEVELS):
        result[f"level{level}_count"] = int(counts[level])
    return result


def range_figures(columns, starts, clocks, period, offset, vdd):
    """Worst distance of the mean code from 4 + 8 Vd over the range windows."""
    result, worst, counts = {}, 0.0, np.zeros(LEVELS, dtype=int)
    for index, start in enumerate(starts):
        window = sample_codes(columns, start, clocks, period, offset, vdd)
        counts += np.bincount(window, minlength=LEVELS)[:LEVELS]
        volts = mean_input(columns, start, start + clocks * period)
        error = window.mean() - (LEVELS // 2 + CODES_PER_VOLT * volts)
        result[f"range{index}_vin_mv"] = volts * 1e3
        result[f"range{index}_code_error"] = error
        worst = max(worst, abs(error))
    result["range_code_error"] = worst
    return result, counts


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.dat"))
    parser.add_argument("--starts", required=True, help="window starts in seconds, comma separated")
    parser.add_argument("--clocks", type=int, default=96)
    parser.add_argument("--period", type=float, default=20e-9)
    parser.add_argument("--offset", type=float, default=18e-9, help="sampling instant after each window clock")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--range-starts", help="starts of the windows near the ends of the input range")
    parser.add_argument("--relock-start", type=float, help="start of the window after an overload")
    args = parser.parse_args(argv)
    starts = [float(value) for value in args.starts.split(",")]
    if len(starts) != 3:
        parser.error("three windows are needed: -0.25, 0 and +0.25 V")
    try:
        columns = load(args.data)
        result = figures(columns, starts, args.clocks, args.period, args.offset, args.vdd)
        if args.range_starts:
            range_starts = [float(value) for value in args.range_starts.split(",")]
            extra, counts = range_figures(columns, range_starts, args.clocks, args.period, args.offset, args.vdd)
            result.update(extra)
            # the levels are counted over every window, the range windows too
            for level in range(LEVELS):
                result[f"level{level}_count"] += int(counts[level])
        if args.relock_start is not None:
            window = sample_codes(columns, args.relock_start, args.clocks, args.period, args.offset, args.vdd)
            volts = mean_input(columns, args.relock_start, args.relock_start + args.clocks * args.period)
            result["relock_vin_mv"] = volts * 1e3
            result["relock_code_error"] = abs(window.mean() - (LEVELS // 2 + CODES_PER_VOLT * volts))
    except DataError as error:
        print(f"adc_codes: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
