#!/usr/bin/env python3
"""Main-DAC rise and fall charge errors of benches/dac_asymmetry.sp, referred to the input at zero input."""
import argparse
import os
import sys

import numpy as np
from wrdata import DataError, read_table

UNITS = 8
RIN_IU = 62.5e-3
BASE_WINDOWS = (1, 2)
TOGGLE_WINDOWS = (29, 30, 31, 32)
HELD_TOGGLED_WINDOWS = (28, 33)


def unit_clocks(unit):
    """Clocks at which a unit leaves its rest state, holds, and returns."""
    first = 3 + 3 * unit
    return first, first + 1, first + 2


def rests_high(unit):
    return unit >= UNITS // 2


def load(path):
    header, data = read_table(path)
    for name in ("time", "i(vholdp)", "i(vholdn)"):
        if name not in header:
            raise DataError(f"{path}: column {name} not in header")
    time = data[:, header.index("time")]
    # the holding sources deliver what the dac pulls out of each virtual ground
    pull = -data[:, header.index("i(vholdp)")] + data[:, header.index("i(vholdn)")]
    return time, pull


def charge(time, current, start, stop):
    if start < time[0] or stop > time[-1]:
        raise DataError(f"window {start:.4e} to {stop:.4e} s runs past the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def figures(time, pull, nominal, period):
    def window(clock):
        centre = nominal + clock * period
        return charge(time, pull, centre - period / 2, centre + period / 2)

    def level(clocks):
        return float(np.mean([window(clock) for clock in clocks])) / period

    def error(clock, before, after):
        return window(clock) - period * (before + after) / 2

    base = level(BASE_WINDOWS)
    rise, fall, unit_current = [], [], []
    for unit in range(UNITS):
        leave, hold, back = unit_clocks(unit)
        held = level((hold,))
        unit_current.append(abs(held - base) / 2)
        leaving = error(leave, base, held)
        returning = error(back, held, base)
        if rests_high(unit):
            rise.append(returning)
            fall.append(leaving)
        else:
            rise.append(leaving)
            fall.append(returning)

    iu = float(np.mean(unit_current))
    if not 5e-6 < iu < 25e-6 or max(unit_current) > 1.2 * min(unit_current):
        raise DataError(f"unit currents {[f'{value * 1e6:.3f}' for value in unit_current]} uA do not fit the pattern")

    # at zero input every unit rises once and falls once every two clocks (code 4)
    to_mv = -RIN_IU / (iu * period) * 0.5 * 1e3
    result = {}
    totals = []
    for unit in range(UNITS):
        result[f"unit{unit}_rise_mv"] = rise[unit] * to_mv
        result[f"unit{unit}_fall_mv"] = fall[unit] * to_mv
        totals.append((rise[unit] + fall[unit]) * to_mv)
        result[f"unit{unit}_mv"] = totals[-1]

    toggled = level(HELD_TOGGLED_WINDOWS)
    together = sum(error(clock, base, toggled) for clock in TOGGLE_WINDOWS)
    result["asymmetry_mv"] = UNITS * max(abs(value) for value in totals)
    result["asymmetry_sum_mv"] = float(np.sum(totals))
    result["asymmetry_together_mv"] = together / len(TOGGLE_WINDOWS) * 2 * to_mv
    result["iu_ua"] = iu * 1e6
    result["plateau_drift_na"] = 1e9 * max(
        abs(window(BASE_WINDOWS[0]) - window(BASE_WINDOWS[1])) / period,
        abs(window(HELD_TOGGLED_WINDOWS[0]) - window(HELD_TOGGLED_WINDOWS[1])) / period,
    )
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_currents.dat"))
    parser.add_argument("--nominal", type=float, required=True, help="nominal dac edge of clock 0 in seconds")
    parser.add_argument("--period", type=float, default=20e-9)
    args = parser.parse_args(argv)
    try:
        time, pull = load(args.data)
        result = figures(time, pull, args.nominal, args.period)
    except DataError as error:
        print(f"dac_asymmetry: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
