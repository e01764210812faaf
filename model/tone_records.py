"""The loop model with adc_tone's stimulus and records: four tone phases, 1024 clocks each, power mean.

    python3 -m model.tone_records [PARAMETERS.json]

Without a file the nominal parameters are used. The run is noiseless, as the transistor bench is.
"""
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "model"

from model import loop, parameters  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import tone_bench  # noqa: E402
import tone_codes  # noqa: E402

# benches/adc_tone.sp: 0.25 V peak differential, two cycles over the record, read from 1.6 us
AMPLITUDE_V = 0.25
READ_START = tone_codes.READ_START
CLOCK = tone_codes.CLOCK
POINTS = tone_codes.POINTS
# the loop model starts in lock, so 50 clocks stand in for the bench's 50 clocks from the close
SETTLE = 50


def record(chosen, phase_deg):
    """Codes of one record, the tone's phase at t = 0 as in the bench's sine sources."""
    clocks = np.arange(-SETTLE, POINTS)
    times = READ_START + clocks * CLOCK
    frequency = tone_codes.TONE_BIN / (POINTS * CLOCK)
    vin = AMPLITUDE_V * np.sin(2 * np.pi * frequency * times + math.radians(phase_deg))
    return loop.simulate(chosen, vin)["codes"][SETTLE:].astype(float)


def figures(chosen):
    records = {phase: record(chosen, phase) for phase in tone_bench.PHASES}
    result = tone_bench.power_mean(list(records.values()))
    for phase, codes in records.items():
        result[f"tone_sndr_p{phase}_db"] = tone_codes.figures(codes)["tone_sndr_db"]
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m model.tone_records [PARAMETERS.json]", file=sys.stderr)
        return 2
    try:
        chosen = parameters.load(argv[0]) if argv else parameters.nominal()
    except parameters.ParameterError as error:
        print(f"model.tone_records: {error}", file=sys.stderr)
        return 1
    print(f"parameters: {argv[0] if argv else 'nominal'}; noiseless, adc_tone's four records")
    for name, value in figures(chosen).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
