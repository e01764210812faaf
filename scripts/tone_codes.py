#!/usr/bin/env python3
"""SNDR and harmonics of one adc_tone record of 1024 clocks; scripts/tone_bench.py reads four."""
import argparse
import math
import os
import sys

import numpy as np
from adc_codes import load as load_codes, sample_codes
from wrdata import DataError

CLOCK = 20e-9
FS = 1 / CLOCK
BAND = 500e3
POINTS = 1024
READ_START = 1.6e-6
# the clock source rises 1 ns into each period, half a clock after the falling edge that retimed the word
EDGE = 1e-9
FULL_SCALE_CODES = 4.0

# the tone makes two cycles over the record, so under the periodic Hann window every coherent
# component sits on three bins with powers 1/4, 1 and 1/4 of its centre bin
TONE_BIN = 2
LAST_BIN = int(BAND / FS * POINTS)
TONE_BINS = (1, 2, 3)
HARMONIC_BINS = {2: (3, 4, 5), 3: (5, 6, 7)}
LOBE_POWER = 1.5
# the three highest in-band bins, 391 to 488 kHz
EDGE_BINS = (LAST_BIN - 2, LAST_BIN - 1, LAST_BIN)

# the deck starts from the operating point, which stands in for the 2 us that the main-dac gate
# line takes to charge after a supply ramp, so the line must hold its value (2% of the unit
# current at gm/id 8, as in model_match)
GATE_LINE = "v(xadc.xdac.ng)"
GATE_LINE_V = 2.5e-3


def load(path):
    return load_codes(path, extra=(GATE_LINE,))


def read_codes(columns, vdd):
    return sample_codes(columns, READ_START, POINTS, CLOCK, EDGE, vdd).astype(float)


def gate_line_shift(columns):
    """Mean of the main-dac gate line over the read clocks less its value at the operating point."""
    time, line = columns["time"], columns[GATE_LINE]
    inside = (time >= READ_START) & (time <= READ_START + POINTS * CLOCK)
    if time[0] != 0 or not inside.any():
        raise DataError("no gate line at the operating point or over the read clocks")
    return float(line[inside].mean() - line[0])


def spectrum(codes):
    codes = np.asarray(codes, dtype=float)
    if codes.size != POINTS:
        raise DataError(f"{codes.size} codes, not {POINTS}")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(POINTS) / POINTS)
    return np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2


def powers(codes):
    """The tone's power, in-band noise and distortion, each harmonic and the band-edge bins."""
    power = spectrum(codes)
    band = power[1:LAST_BIN + 1]
    if int(np.argmax(band)) + 1 != TONE_BIN:
        raise DataError(f"the largest in-band bin is {int(np.argmax(band)) + 1}, not the tone's bin {TONE_BIN}")

    # signal is the tone's lobe, noise and distortion every other in-band bin but dc
    result = {"signal": float(power[list(TONE_BINS)].sum()),
              "noise_and_distortion": float(power[TONE_BINS[-1] + 1:LAST_BIN + 1].sum()),
              "band_edge": float(power[list(EDGE_BINS)].sum())}
    # neighbouring lobes share their edge bins, so each harmonic is read from its centre alone
    for order, bins in HARMONIC_BINS.items():
        result[f"hd{order}"] = float(LOBE_POWER * power[bins[1]])
    return result


def ratios(parts):
    """SNDR and harmonics in dB from the powers of one record, or of several summed."""
    signal = parts["signal"]
    result = {"tone_sndr_db": 10 * math.log10(signal / parts["noise_and_distortion"])}
    for order in HARMONIC_BINS:
        harmonic = parts[f"hd{order}"]
        result[f"tone_hd{order}_db"] = 10 * math.log10(harmonic / signal) if harmonic > 0 else -math.inf
    return result


def figures(codes):
    parts = powers(codes)
    result = ratios(parts)
    full_scale = LOBE_POWER * (FULL_SCALE_CODES * POINTS / 4) ** 2
    result["tone_dbfs"] = 10 * math.log10(parts["signal"] / full_scale)
    return result


def read_record(path, vdd):
    """Codes of one run's table and its gate-line shift; DataError if the line moved too far."""
    columns = load(path)
    shift = gate_line_shift(columns)
    if abs(shift) > GATE_LINE_V:
        raise DataError(f"the main-dac gate line moved {shift * 1e3:.2f} mV from the operating point, "
                        f"more than {GATE_LINE_V * 1e3:g} mV")
    return read_codes(columns, vdd), shift


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tone_codes.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)
    try:
        codes, shift = read_record(args.data, args.vdd)
        result = figures(codes)
    except DataError as error:
        print(f"tone_codes: {error}", file=sys.stderr)
        return 1
    result["tone_mean_code"] = float(codes.mean())
    result["tone_gate_line_shift_mv"] = shift * 1e3
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
