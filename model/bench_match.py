"""Bench model_match: the transistor converter against the loop model at three DC inputs."""
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "model"

from model import bench_sndr, blocks, loop, parameters  # noqa: E402

import adc_codes  # noqa: E402  (scripts/, on the path through model.blocks)
from wrdata import DataError, read_table  # noqa: E402

CLOCK = 20e-9
WINDOW = 96
# the output word is read 17 ns after the window's clock edge, once the main dac has retimed it
# on the falling edge
SAMPLE_OFFSET = 17e-9
FIRST_EDGE = 1e-9

# schedule in clocks. a step of 0.25 V in lock settled within 8 clocks and the close at 0 V within
# 16 at tt, ss and ff, so each wait is twice that
CLOSE = 10
ACQUIRE = 32
SETTLE = 16
SPARE = 2

MODEL_SETTLE = 2048
MODEL_CLOCKS = 16384

WINDOWS = ("m025", "0", "p025")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
_STEPPING = re.compile(r"(gmin|source) stepping|transient op", re.I)
_CONVERGED = re.compile(r"source stepping completed|gmin stepping completed|transient op finished successfully", re.I)
# largest distance of the main-dac gate line at the operating point from its mean over the last
# window, 2% of the unit current at gm/id 8
GATE_LINE_V = 2.5e-3
GATE_LINE = "v(xadc.xdac.ng)"


def schedule():
    """Times of model/decks/adc_match.sp and the start of each counted window, in seconds."""
    close = CLOSE
    window_0 = close + ACQUIRE
    step_up = window_0 + WINDOW + SPARE
    window_p025 = step_up + SETTLE
    step_back = window_p025 + WINDOW + SPARE
    # +0.25 to -0.25 V goes through 0 V, so the loop is never stepped by more than 0.25 V
    step_down = step_back + SETTLE
    window_m025 = step_down + SETTLE
    stop = window_m025 + WINDOW + SPARE
    times = {"tclose": close, "tstep1": step_up, "tstep2": step_back, "tstep3": step_down, "tstop": stop}
    starts = {"0": window_0, "p025": window_p025, "m025": window_m025}
    return ({name: clocks * CLOCK for name, clocks in times.items()},
            {name: clocks * CLOCK + FIRST_EDGE for name, clocks in starts.items()})


def kit_cells(texts):
    """The kit's standard-cell subcircuits that these netlists call, as one text."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise blocks.BlockError("PDK_ROOT is not set, so the kit's standard cells cannot be read")
    library = (Path(root) / KIT_CELLS).read_text()
    wanted = sorted({name.lower() for text in texts for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text)})
    found = []
    for name in wanted:
        cell = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library, re.M | re.S | re.I)
        if cell is None:
            raise blocks.BlockError(f"{name} is not in {KIT_CELLS}")
        found.append(cell.group(0))
    return "\n".join(found) + "\n"


def converter(runs, code):
    """Run the transistor converter at `code`; returns the path of its output table."""
    folder = runs.folder
    times, _ = schedule()
    lines = [f".param match_code={code}"]
    lines += [f".param {name}={value:.6g}" for name, value in times.items()]
    lines += [".csparam tstop={tstop}"]
    (folder / "match_schedule.spice").write_text("\n".join(lines) + "\n")
    parents = ["spice/integrator.spice", "spice/nipringadc.spice"]
    texts = [(blocks.ROOT / name).read_text() for name in parents] + [(blocks.DECKS / "adc_match.sp").read_text()]
    (folder / "kit_cells.spice").write_text(kit_cells(texts))

    output = runs.run("adc_match", includes=[folder / "kit_cells.spice", *parents, folder / "match_schedule.spice"])
    if _STEPPING.search(output) and not _CONVERGED.search(output):
        raise blocks.BlockError(f"adc_match: the operating point did not converge; see {folder / 'adc_match.log'}")
    return folder / "match_codes.dat"


def gate_line_shift(path, start, stop):
    """Mean of the main-dac gate line from start to stop less its value at the operating point."""
    names, data = read_table(path)
    if GATE_LINE not in names:
        raise DataError(f"{path}: column {GATE_LINE} not in header {names}")
    time, line = data[:, 0], data[:, names.index(GATE_LINE)]
    inside = (time >= start) & (time <= stop)
    if not inside.any() or time[0] != 0:
        raise DataError(f"{path}: no gate line at the operating point or from {start:.4g} to {stop:.4g} s")
    return float(line[inside].mean() - line[0])


def window_means(path, starts, vdd):
    """Mean code, mean of each half and mean differential input of every window."""
    columns = adc_codes.load(str(path))
    result = {}
    for name, start in starts.items():
        codes = adc_codes.sample_codes(columns, start, WINDOW, CLOCK, SAMPLE_OFFSET, vdd)
        if codes.size != WINDOW:
            raise DataError(f"window {name}: {codes.size} codes")
        half = WINDOW // 2
        result[name] = {
            "code": float(codes.mean()),
            "first_half": float(codes[:half].mean()),
            "second_half": float(codes[half:].mean()),
            "vin": adc_codes.mean_input(columns, start, start + WINDOW * CLOCK),
            "start": start,
        }
    return result


def model_means(chosen, inputs):
    """Noiseless mean code of the model at each held input."""
    means = {}
    for name, volts in inputs.items():
        codes = loop.simulate(chosen, np.full(MODEL_SETTLE + MODEL_CLOCKS, volts))["codes"]
        means[name] = float(np.mean(codes[MODEL_SETTLE:]))
    return means


def code_error(transistor, model):
    """Largest absolute difference of the mean codes, in LSB (one output code)."""
    if not transistor or set(transistor) != set(model):
        raise ValueError(f"windows {sorted(transistor)} against model inputs {sorted(model)}")
    differences = [abs(transistor[name] - model[name]) for name in transistor]
    if not all(math.isfinite(value) for value in differences):
        raise ValueError(f"mean codes that are not numbers: {transistor}, {model}")
    return max(differences)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(bench_sndr.environment("SIGNOFF_VDD"))
        chosen, _, _ = bench_sndr.build(folder)
        runs = blocks.Blocks(bench_sndr.environment("SIGNOFF_HEADER"), bench_sndr.environment("SIGNOFF_NETLIST"), folder)
        code = int(blocks.one((folder / "vco_kv.log").read_text(errors="replace"), "vco_code", "vco_kv"))
        if not 0 <= code <= 31:
            raise blocks.BlockError(f"vco_kv: code {code}")

        table = converter(runs, code)
        windows = window_means(table, schedule()[1], vdd)
        last = windows["m025"]["start"]
        # the operating point stands in for 2 us of start-up, so its gate line must be the running one
        shift = gate_line_shift(table, last, last + WINDOW * CLOCK)
        if abs(shift) > GATE_LINE_V:
            raise blocks.BlockError(f"adc_match: the main-dac gate line moved {shift * 1e3:.2f} mV from the "
                                    f"operating point, more than {GATE_LINE_V * 1e3:g} mV")
        transistor = {name: window["code"] for name, window in windows.items()}
        model = model_means(chosen, {name: window["vin"] for name, window in windows.items()})
        error = code_error(transistor, model)
    except (blocks.BlockError, parameters.ParameterError, DataError, OSError, ValueError) as failure:
        print(f"model_match: {failure}", file=sys.stderr)
        return 1

    print(f"note: coarse code {code} from the vco-alone search, held in the converter")
    print(f"note: model noiseless, {MODEL_CLOCKS} clocks after {MODEL_SETTLE} at each window's mean input")
    print(f"vco_code = {code}")
    for name in WINDOWS:
        window = windows[name]
        print(f"vin_{name}_mv = {window['vin'] * 1e3:.5g}")
        print(f"transistor_code_{name} = {window['code']:.5g}")
        print(f"model_code_{name} = {model[name]:.5g}")
        print(f"half_difference_{name} = {window['second_half'] - window['first_half']:.4g}")
    print(f"gate_line_shift_mv = {shift * 1e3:.3g}")
    print(f"code_error_lsb = {error:.4g}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
