"""The loop model over DC input, tone level and overload at the parameters of given corners."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "model"

from model import loop, measure, parameters  # noqa: E402

DC_POINTS = np.round(np.linspace(-0.5, 0.5, 21), 3)
TONE_LEVELS_DBFS = (-20.0, -15.0, -10.0, -6.0, -3.0, -1.0, 0.0)
SETTLE = 512
DC_CLOCKS = 4096
TONE_CLOCKS = 16384
SEED = 1

# overload as adc_fixed applies it: 0.7 V for a while, then back to 0.25 V
OVERLOAD_V = 0.7
RETURN_V = 0.25
OVERLOAD_CLOCKS = (25, 200)
AFTER_CLOCKS = 2048
RECOVERY_WINDOW = 32
RECOVERY_LSB = 0.1


def dc_point(chosen, vin):
    run = loop.simulate(chosen, np.full(SETTLE + DC_CLOCKS, vin))
    codes = run["codes"][SETTLE:]
    return {"mean_code": float(np.mean(codes)), "ideal_code": 4 + 8 * vin,
            "peak_phase_error_steps": run["peak_error"], "slips": run["slips"]}


def recovery(chosen, overload_clocks, sign):
    """Clocks from the return to 0.25 V to the first 32-clock window after which every window lies within 0.1 LSB of the settled mean."""
    vin = np.concatenate([np.full(SETTLE, sign * RETURN_V), np.full(overload_clocks, sign * OVERLOAD_V),
                          np.full(AFTER_CLOCKS, sign * RETURN_V)])
    run = loop.simulate(chosen, vin)
    after = run["codes"][SETTLE + overload_clocks:].astype(float)
    settled = float(np.mean(after[-AFTER_CLOCKS // 2:]))
    means = np.convolve(after, np.ones(RECOVERY_WINDOW) / RECOVERY_WINDOW, mode="valid")
    outside = np.nonzero(np.abs(means - settled) > RECOVERY_LSB)[0]
    clocks = 0 if outside.size == 0 else int(outside[-1]) + 1
    if clocks > AFTER_CLOCKS // 2:
        return {"recovery_clocks": math.inf, "slips": run["slips"], "settled_code": settled}
    return {"recovery_clocks": clocks, "slips": run["slips"], "settled_code": settled}


def sweep(name, chosen, out):
    print(f"corner {name}", file=out)
    print("  dc input (V)  mean code  ideal code  peak phase error (steps)  slips", file=out)
    for vin in DC_POINTS:
        point = dc_point(chosen, float(vin))
        print(f"  {vin:+12.3f}  {point['mean_code']:9.4f}  {point['ideal_code']:10.4f}"
              f"  {point['peak_phase_error_steps']:24.3f}  {point['slips']:5d}", file=out)

    print("  tone (dBFS)  sndr (dB)  sqnr (dB)  peak phase error (steps)  slips", file=out)
    for level in TONE_LEVELS_DBFS:
        figures = measure.run(chosen, TONE_CLOCKS, SEED, level)
        print(f"  {level:11.1f}  {figures['sndr_db']:9.2f}  {figures['sqnr_db']:9.2f}"
              f"  {figures['peak_phase_error_steps']:24.3f}  {figures['slips']:5d}", file=out)

    print("  overload (clocks at 0.7 V)  sign  recovery (clocks to a settled 32-clock window)  slips  settled code", file=out)
    for clocks in OVERLOAD_CLOCKS:
        for sign in (1, -1):
            result = recovery(chosen, clocks, sign)
            shown = "none" if math.isinf(result["recovery_clocks"]) else str(result["recovery_clocks"])
            print(f"  {clocks:26d}  {sign:+4d}  {shown:>47}  {result['slips']:5d}  {result['settled_code']:12.4f}",
                  file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweep")
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=PARAMETERS.json",
                        help="a corner's name and the model_parameters.json that model_sndr wrote for it")
    args = parser.parse_args(argv)
    corners = []
    for item in args.corner:
        name, _, path = item.partition("=")
        if not name or not path:
            parser.error(f"--corner takes NAME=PATH, not {item!r}")
        try:
            corners.append((name, path, parameters.load(path)))
        except parameters.ParameterError as error:
            print(f"model.sweep: {error}", file=sys.stderr)
            return 1
    print(f"noise off for the dc and overload points; tone records of {TONE_CLOCKS} clocks with noise seed {SEED}")
    for name, path, chosen in corners:
        print(f"parameters of {name}: {path}")
        sweep(name, chosen, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
