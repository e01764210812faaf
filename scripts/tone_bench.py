#!/usr/bin/env python3
"""Bench adc_tone: the transistor converter with a -6 dBFS tone at four tone phases.

One record of 1024 clocks holds seven bins of noise and distortion, so its SNDR moves by a few
dB with the tone's phase. The bench runs benches/adc_tone.sp at the phases 0, 90, 180 and 270
degrees, side by side (one ngspice thread each), and judges the power mean: the tone's power
over the four records against their noise and distortion.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import tone_codes  # noqa: E402
from wrdata import DataError  # noqa: E402
from model import blocks, bench_match  # noqa: E402

PHASES = (0, 90, 180, 270)
DECK = ROOT / "benches" / "adc_tone.sp"
PARENTS = ("spice/integrator.spice", "spice/nipringadc.spice")


def deck_text(phase, header, netlist, cells):
    """The bench deck at one tone phase, with this corner's models and cells."""
    lines = DECK.read_text().split("\n")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if len(body) != len(lines) - 1 - len(PARENTS):
        raise blocks.BlockError(f"{DECK} should include {', '.join(PARENTS)} and nothing else")
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{cells}"']
    head += [f'.include "{ROOT / parent}"' for parent in PARENTS]
    head += [f".param tone_phase={phase}"]
    return "\n".join(head + body + [".end", ""])


def run_phases(folder, header, netlist):
    """Start the four runs together and wait for them; returns each phase's folder."""
    texts = [(ROOT / parent).read_text() for parent in PARENTS] + [DECK.read_text()]
    cells = folder / "kit_cells.spice"
    cells.write_text(bench_match.kit_cells(texts))
    runs = {}
    for phase in PHASES:
        where = folder / f"phase_{phase}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "adc_tone.sp").write_text(deck_text(phase, header, netlist, cells))
        log = open(where / "adc_tone.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "adc_tone.sp"], cwd=where, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
        runs[phase] = (process, log, where)
    failed = []
    for phase, (process, log, where) in runs.items():
        code = process.wait()
        log.close()
        try:
            blocks.checked_log(f"phase {phase}", code, where / "adc_tone.log")
        except blocks.BlockError as error:
            failed.append(str(error))
    if failed:
        raise blocks.BlockError("; ".join(failed))
    return {phase: where for phase, (_, _, where) in runs.items()}


def power_mean(records):
    """Figures of the four records: SNDR and harmonics from their summed powers."""
    parts = [tone_codes.powers(codes) for codes in records]
    summed = {name: sum(part[name] for part in parts) for name in parts[0]}
    result = tone_codes.ratios(summed)
    edge, signal = summed["band_edge"], summed["signal"]
    result["tone_band_edge_db"] = 10 * math.log10(edge / signal) if edge > 0 else -math.inf
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    except KeyError as missing:
        print(f"adc_tone: {missing.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 1
    try:
        folders = run_phases(folder, header, netlist)
        records, single, shifts = [], {}, []
        for phase, where in folders.items():
            try:
                codes, shift = tone_codes.read_record(str(where / "tone_codes.dat"), vdd)
            except DataError as error:
                raise DataError(f"phase {phase}: {error}") from error
            single[phase] = tone_codes.figures(codes)
            records.append(codes)
            shifts.append(shift)
        result = power_mean(records)
    except (blocks.BlockError, DataError, OSError) as error:
        print(f"adc_tone: {error}", file=sys.stderr)
        return 1
    print(f"note: power mean over the tone phases {', '.join(str(phase) for phase in PHASES)} degrees")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for phase, figures in single.items():
        print(f"tone_sndr_p{phase}_db = {figures['tone_sndr_db']:.6g}")
    print(f"tone_dbfs = {np.mean([figures['tone_dbfs'] for figures in single.values()]):.6g}")
    print(f"tone_gate_line_shift_mv = {max(shifts, key=abs) * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
