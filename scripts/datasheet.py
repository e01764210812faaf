#!/usr/bin/env python3
"""Datasheet of nipringadc, written from a whole signoff run with its plots."""
import argparse
import json
import math
import os
import re
import shlex
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_codes  # noqa: E402
import results_table  # noqa: E402
from wrdata import DataError, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = results_table.CORNERS
COLORS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
STYLES = {-20: ":", 27: "-", 100: "--"}
TARGET_MHZ = 12.5
CLOCK_MHZ = 50.0

# sky130_fd_pr__res_high_po, typical: body and head sheet resistances, their
# temperature coefficients (tnom 30 C) and the width and length offsets of the model
RES_BODY_SHEET = 317.3885
RES_HEAD_SHEET = 345.8312
RES_BODY_DW = -0.001
RES_BODY_DL = 0.247
RES_HEAD_DW = 0.1558
RES_BODY_TC = (0.514e-3, 0.122e-5)
RES_HEAD_TC = (-4.3e-4, 12e-6)
RES_TNOM = 30.0
RES_CORNER = {"typical": 0.0, "high": 0.125, "low": -0.125}

PINS = {
    "vdd": ("supply", "positive supply, 1.71 to 1.89 V"),
    "vss": ("supply", "ground"),
    "inp": ("input", "positive input, through Rin to the integrator's virtual ground"),
    "inn": ("input", "negative input, through Rin to the integrator's virtual ground"),
    "vref": ("input", "0.9 V reference, high impedance, also the integrator's output common mode"),
    "clk": ("input", "50 MHz sample clock, rising edge samples"),
    "rst_n": ("input", "reset, active low: stops the VCO, and resets cal_ctrl beside it"),
    "d": ("output", "thermometer output word, retimed on the falling clock edge"),
    "loop_en": ("input", "closes the loop, from cal_ctrl"),
    "cb": ("input", "VCO coarse bits, from cal_ctrl"),
    "f": ("output", "frequency word to cal_ctrl, one bit a sampled phase that moved in the last clock"),
}

LOGIC_PINS = {
    "clk": "50 MHz sample clock, rising edge",
    "rst_n": "asynchronous reset, active low",
    "f": "frequency word from the core",
    "cb": "coarse bits to the core, 10000 in reset",
    "loop_en": "closes the loop, asserted with cal_done",
    "cal_done": "search finished",
    "cal_error": "search failed, loop_en stays low",
}


class SheetError(Exception):
    pass


def read_text(path):
    if not os.path.exists(path):
        raise SheetError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corners_of(config):
    data = load_toml(config)
    include = data.get("include")
    found = []
    for path in ([include] if isinstance(include, str) else include or []):
        found.extend(corners_of(path))
    return found + data.get("corner", [])


def benches_of(config):
    data = load_toml(config)
    return {bench["name"]: bench for bench in data.get("bench", [])}


def doc_title(path):
    """First heading of a project document, for citing it by title."""
    for line in read_text(path).splitlines():
        if line.startswith("# "):
            return line[2:].strip()
        if line.strip() and not line.startswith(".."):
            return line.strip()
    raise SheetError(f"{path} has no title")


def number(value):
    return f"{value:.4g}"


# run folders

POINT = re.compile(r"^(?P<corner>[a-z]+)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?(?:_sample_(?P<sample>\d+))?$")



def tone_lines(spec, corner_temps, source):
    """The transistor tone run beside the model's sndr row."""
    found = points(spec, "adc_tone", corner_temps)
    figures = printed(os.path.join(found[0][2], "command.log")) if found else {}
    if "tone_sndr_db" not in figures:
        return [f"Row sndr is the loop model's. adc_tone, the transistor converter with a -6 dBFS tone, did not",
                f"give a figure in the {source}.", ""]
    harmonics = ", ".join(f"HD{order} at {figures[f'tone_hd{order}_db']:.1f} dBc" for order in (2, 3)
                          if f"tone_hd{order}_db" in figures)
    return ["Row sndr is the loop model's, whose summer is the transfer that summer_minor measures",
            "and whose VCO answers a tune step with a phase shift that depends on the ring's phase, as",
            "the deck vco_isf measures it.",
            f"On transistors at tt (adc_tone, row tone_sndr), a -6 dBFS tone near 100 kHz reads",
            f"{figures['tone_sndr_db']:.1f} dB SNDR in 500 kHz, the power mean of four records of 1024 clocks at tone",
            f"phases 0, 90, 180 and 270 degrees, with {harmonics}, {source}; most of the noise and",
            "distortion lies in the bins at the band edge, and several dB of it are still outside the",
            "model. That mean moves by more than 2 dB for changes that leave the circuit nearly the",
            "same, such as one capacitor split into two halves (doc/failures/tone_band_edge.md).", ""]

def points(spec, bench, corner_temps):
    """(corner, temperature, folder) of every run of a bench, nominal points named by their temperature."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        return []
    found = {}
    for name in sorted(os.listdir(folder)):
        match = POINT.match(name)
        path = os.path.join(folder, name)
        if not match or match["sample"] or not os.path.isdir(path):
            continue
        corner = match["corner"]
        temp = float(match["temp"]) if match["temp"] else corner_temps.get(corner)
        if match["temp"] or (corner, temp) not in found:
            found[(corner, temp)] = path
    order = {corner: index for index, corner in enumerate(CORNERS)}
    return [(corner, temp, path) for (corner, temp), path in
            sorted(found.items(), key=lambda item: (order.get(item[0][0], 9), item[0][1] or 0))]


def measured_rin(spec):
    """Rin in kOhm of every model_sndr run, by corner."""
    folder = os.path.join(spec, "model_sndr")
    found = {}
    if not os.path.isdir(folder):
        return found
    for name in sorted(os.listdir(folder)):
        match = POINT.match(name)
        figures = printed(os.path.join(folder, name, "command.log"))
        if match and "rin_kohm" in figures:
            found.setdefault(match["corner"], []).append(figures["rin_kohm"])
    return found


def printed(path):
    """The figures a run printed as 'name = number'."""
    result = {}
    if not os.path.exists(path):
        return result
    for line in read_text(path).splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line.strip())
        if match:
            try:
                result[match[1]] = float(match[2])
            except ValueError:
                pass
    return result


def netlist_words(extracted, bench, alone=False):
    cells = sorted(extracted.get(bench, ()))
    if not cells:
        return "schematics"
    drawn = "extracted " + " and ".join(cell.upper() if cell == "vco" else cell for cell in cells)
    return drawn if alone else drawn + " with the other blocks as schematics"


def millivolts(volts):
    text = f"{volts * 1e3:.1f}"
    return "0.0" if text == "-0.0" else text


# tables

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, item in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(item) if str(item) else " "))
    return lines + [""]


def judge(spec, values):
    every = [value for corner in values.values() for value in corner]
    if not every:
        return "not run"
    low, high = spec.get("min"), spec.get("max")
    inside = all((low is None or value >= low) and (high is None or value <= high) for value in every)
    return "met" if inside else "not met"


def characteristics(config, values, netlists, pending, spec_folder):
    name = os.path.splitext(os.path.basename(config))[0]
    open_rows = results_table.pending_rows(pending, name)
    extracted = results_table.extracted_cells(spec_folder)
    table, unmet = [], []
    for spec in results_table.rows_of(config):
        row = spec["name"]
        bench = spec["figure"].split(".")[0]
        # mismatch samples are drawn at the typical corner alone
        covered = spec.get("corners", ["tt"] if "samples" in spec else list(CORNERS))
        cells = []
        for corner in CORNERS:
            if corner not in covered:
                cells.append("-")
            elif corner in values[row]:
                cells.append(results_table.cell(values[row][corner]))
            else:
                cells.append("not run")
        status = judge(spec, values[row])
        missing = [corner for corner in CORNERS if corner in covered and corner not in values[row]]
        if missing and status != "not run":
            status += ", " + ", ".join(missing) + " not run"
        if spec.get("stretch"):
            status = "stretch, " + status
        label = f"{row} (pending)" if row in open_rows else row
        netlist = results_table.netlist_text(netlists[row], extracted.get(bench), spec.get("about", "")) if row in values else "-"
        table.append([label, results_table.limit_text(spec), *cells, status, netlist])
        if "not " in status:
            verdicts = {corner: judge(spec, {corner: values[row][corner]}) for corner in CORNERS if corner in values[row]}
            parts = []
            for verdict in ("not met", "met"):
                where = [corner for corner, found in verdicts.items() if found == verdict]
                if where:
                    parts.append(f"{verdict} at {' and '.join(where)}")
            parts.append(f"not run at {' and '.join(missing)}" if missing and verdicts else "not run" if missing else "")
            if spec.get("stretch"):
                parts.append("a stretch goal")
            if row in open_rows:
                parts.append("on signoff/pending")
            unmet.append(f"{row}: " + ", ".join(part for part in parts if part))
    return table, unmet


# figures

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return os.path.basename(path)


def vco_codes(spec, corner_temps):
    """Frequency of every code that vco_tune ran, from its log."""
    curves = []
    for corner, temp, folder in points(spec, "vco_tune", corner_temps):
        log = os.path.join(folder, "run.log")
        if not os.path.exists(log):
            continue
        codes = {int(code): float(mhz) for code, mhz in
                 re.findall(r"note: code (\d+) runs at (\S+) mhz", read_text(log))}
        if not codes:
            raise SheetError(f"{log}: vco_tune printed no frequency of a code")
        curves.append((corner, temp, sorted(codes.items())))
    return curves


def plot_vco(curves, path, source, netlist):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, temp, codes in curves:
        axes.plot([code for code, _ in codes], [mhz for _, mhz in codes], STYLES.get(temp, "-"), marker="o",
                  color=COLORS.get(corner, "k"), markersize=4, label=f"{corner} {temp:g} C")
    axes.axhline(TARGET_MHZ, color="0.5", linewidth=0.8)
    axes.set_xlabel("coarse code cb[4:0]")
    axes.set_ylabel("free-running frequency (MHz)")
    axes.set_xlim(-1, 32)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    name = save(figure, path)
    text = (f"Free-running VCO frequency against the coarse code, from vco_tune on the {netlist} "
            f"loaded by its samplers' input stage, "
            f"{source}. Each point is a code that the bench's search ran (codes 0 and 31, the five "
            f"search trials and the codes beside 12.5 MHz), so the points lie closest together near "
            f"12.5 MHz. The grey line is 12.5 MHz.")
    return name, text


def ota_curves(spec, corner_temps):
    curves = []
    for corner, temp, folder in points(spec, "ota_ac", corner_temps):
        path = os.path.join(folder, "ota_loop.dat")
        if not os.path.exists(path):
            continue
        names, data = read_table(path)
        for column in ("loop_db", "loop_deg"):
            if column not in names:
                raise SheetError(f"{path}: column {column} not in header {names}")
        curves.append((corner, temp, data[:, 0], data[:, names.index("loop_db")], data[:, names.index("loop_deg")]))
    return curves


def plot_ota(curves, path, source):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner, temp, frequency, loop_db, loop_deg in curves:
        style = dict(color=COLORS.get(corner, "k"), linestyle=STYLES.get(temp, "-"), linewidth=1)
        gain.semilogx(frequency, loop_db, label=f"{corner} {temp:g} C", **style)
        phase.semilogx(frequency, np.unwrap(np.radians(loop_deg)) * 180 / np.pi, **style)
    gain.axhline(0, color="0.5", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    gain.legend(fontsize=7, ncol=3)
    name = save(figure, path)
    text = (f"Differential loop gain of the OTA in its integrator, from ota_ac on the schematics, {source}.")
    return name, text


def window_options(folder, bench_post):
    """Window starts and sampling of adc_codes as the run called it, else as the configuration does."""
    command = os.path.join(folder, "post.log.cmd")
    text = read_text(command) if os.path.exists(command) else bench_post or ""
    match = re.search(r"adc_codes\.py(.*?)(?:'|$)", text, re.S)
    if not match:
        raise SheetError(f"{folder}: no adc_codes command to take the windows from")
    words = shlex.split(match[1])
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--starts", default="")
    parser.add_argument("--range-starts", default="")
    parser.add_argument("--relock-start", type=float)
    parser.add_argument("--clocks", type=int, default=96)
    parser.add_argument("--period", type=float, default=20e-9)
    parser.add_argument("--offset", type=float, default=18e-9)
    options, _ = parser.parse_known_args(words)
    return options


def windows(folder, bench_post, vdd):
    """(kind, input in V, mean code) of every window of a converter run."""
    options = window_options(folder, bench_post)
    columns = adc_codes.load(os.path.join(folder, "codes.dat"))
    kinds = [("gain", float(start)) for start in options.starts.split(",") if start]
    kinds += [("range", float(start)) for start in options.range_starts.split(",") if start]
    if options.relock_start is not None:
        kinds.append(("relock", options.relock_start))
    found = []
    for kind, start in kinds:
        codes = adc_codes.sample_codes(columns, start, options.clocks, options.period, options.offset, vdd)
        volts = adc_codes.mean_input(columns, start, start + options.clocks * options.period)
        found.append((kind, volts, float(codes.mean())))
    return found


def plot_transfer(fixed, calibrated, path, source, netlist):
    figure, axes = plt.subplots(figsize=(6, 3.8))
    line = np.linspace(-0.5, 0.5, 3)
    axes.plot(line, 4 + 8 * line, color="0.6", linewidth=0.8, label="4 + 8 Vd")
    marks = {"gain": ("o", "adc_fixed tt, gain windows"), "range": ("s", "adc_fixed tt, after a close"),
             "relock": ("^", "adc_fixed tt, after the overload")}
    for kind, (marker, label) in marks.items():
        chosen = [(volts, code) for what, volts, code in fixed if what == kind]
        if chosen:
            axes.plot(*zip(*chosen), marker, color="k", fillstyle="none", markersize=7, linestyle="none", label=label)
    for corner, found in calibrated:
        chosen = [(volts, code) for _, volts, code in found]
        axes.plot(*zip(*chosen), "x", color=COLORS.get(corner, "k"), linestyle="none", label=f"adc_cal {corner}")
    axes.set_xlabel("differential input Vd (V)")
    axes.set_ylabel("mean code")
    axes.set_xlim(-0.55, 0.55)
    axes.set_ylim(-0.3, 8.3)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    name = save(figure, path)
    text = (f"Mean output code against the differential input over 96-clock windows, from adc_fixed at tt "
            f"(coarse bits held) and adc_cal at each corner (after the search), on the {netlist}, {source}.")
    return name, text


def spectrum_run(spec):
    """The model_sndr run with a spectrum file and the lowest printed SNDR."""
    folder = os.path.join(spec, "model_sndr")
    best = None
    if not os.path.isdir(folder):
        return None
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name, "spectrum.dat")
        if not os.path.exists(path):
            continue
        # a command bench logs to command.log, a deck to run.log
        logs = [os.path.join(folder, name, log) for log in ("command.log", "run.log")]
        log = next((path for path in logs if os.path.exists(path)), logs[-1])
        sndr = printed(log).get("sndr_db", math.inf)
        if best is None or sndr < best[1]:
            best = (name, sndr, path)
    return best


def match_rows(spec):
    """Mean codes of the transistors and the model at each input of every model_match run."""
    rows = []
    for corner, _, folder in points(spec, "model_match", {}):
        figures = printed(os.path.join(folder, "command.log"))
        for name in ("m025", "0", "p025"):
            keys = (f"vin_{name}_mv", f"transistor_code_{name}", f"model_code_{name}")
            if not all(key in figures for key in keys) or "vco_code" not in figures:
                raise SheetError(f"{folder}: model_match printed no {name} window")
            volts, transistors, model = (figures[key] for key in keys)
            rows.append([corner, f"{figures['vco_code']:.0f}", f"{volts:.1f}", f"{transistors:.4f}",
                         f"{model:.4f}", f"{transistors - model:+.4f}"])
    return rows


def plot_spectrum(found, path, source):
    point, sndr, data_path = found
    names, data = read_table(data_path)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogx(data[:, 0], data[:, 1], color="k", linewidth=0.6)
    axes.axvline(500e3, color="0.5", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)" if "dbfs" in names[1] else names[1])
    axes.grid(alpha=0.3, which="both")
    name = save(figure, path)
    level = f", SNDR {sndr:.1f} dB" if math.isfinite(sndr) else ""
    text = (f"Output spectrum of the behavioural model at its worst point ({point.replace('_', ' ')}{level}), "
            f"from model_sndr, {source}. Its thermal and phase noise are estimates (doc/model.rst). "
            f"The grey line is the 500 kHz band edge.")
    return name, text


def figure_lines(image, caption, width="70%"):
    return [f".. figure:: {image}", f"   :width: {width}", "", "   " + caption, ""]


# design facts read from the sources

def ports_of(netlist, cell):
    text = read_text(netlist).replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SheetError(f"{netlist} has no subcircuit {cell}")
    return match[1].split()


def bus_groups(names):
    """Ports in order, with numbered bits folded into buses (d0..d7 as d[7:0])."""
    groups = []
    for name in names:
        match = re.match(r"^([a-z_]+?)(\d+)$", name)
        base, bit = (match[1], int(match[2])) if match and match[1] in PINS else (name, None)
        if groups and bit is not None and groups[-1][0] == base:
            groups[-1][1].append(bit)
        else:
            groups.append((base, [] if bit is None else [bit]))
    return [(f"{base}[{max(bits)}:{min(bits)}]" if bits else base, base) for base, bits in groups]


def logic_ports(rtl):
    text = read_text(rtl)
    found = re.findall(r"^\s*(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text, re.M)
    if not found:
        raise SheetError(f"{rtl} declares no ports")
    return [(name + (width or ""), direction) for direction, width, name in found]


def logic_parameters(rtl):
    text = read_text(rtl)
    values = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    for key in ("SETTLE_CLOCKS", "COUNT_CLOCKS", "TARGET", "FIRST_MIN", "FIRST_MAX"):
        if key not in values:
            raise SheetError(f"{rtl} has no parameter {key}")
    return {key: int(value) for key, value in values.items()}


def input_resistor(integrator):
    text = read_text(integrator)
    match = re.search(r"^xrinp\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)\s+l=([\d.]+)", text, re.M)
    if not match:
        raise SheetError(f"{integrator} has no res_high_po input resistor xrinp")
    return float(match[1]), float(match[2])


def resistance(width, length, temp, corner):
    """Resistance of a res_high_po body and its heads from the kit's typical parameters."""
    scale = 1 + RES_CORNER[corner]
    body_width = width + RES_BODY_DW
    body = RES_BODY_SHEET * (length + RES_BODY_DL) / body_width
    head = RES_HEAD_SHEET / (body_width + RES_HEAD_DW)
    delta = temp - RES_TNOM
    body *= 1 + RES_BODY_TC[0] * delta + RES_BODY_TC[1] * delta ** 2
    head *= 1 + RES_HEAD_TC[0] * delta + RES_HEAD_TC[1] * delta ** 2
    return scale * (body + head)


def diagram(readme):
    match = re.search(r"^```\n(.*?)^```", read_text(readme), re.S | re.M)
    if not match:
        raise SheetError(f"{readme} has no block diagram")
    return match[1].rstrip("\n").splitlines()


# document

def write_sheet(args):
    run = args.run
    spec = os.path.join(run, "nipringadc", "spec")
    values_csv = os.path.join(spec, "values.csv")
    if not os.path.exists(values_csv):
        raise SheetError(f"{values_csv} is missing")
    try:
        values, netlists = results_table.read_values(values_csv)
    except results_table.ValuesError as error:
        raise SheetError(str(error)) from error

    source = args.source or f"signoff run of commit {args.commit}"
    corners = {corner["name"]: corner for corner in corners_of(args.config)}
    corner_temps = {name: corner.get("temp") for name, corner in corners.items()}
    benches = benches_of(args.config)
    extracted = results_table.extracted_cells(spec)
    os.makedirs(args.plots, exist_ok=True)
    plot_link = os.path.relpath(args.plots, os.path.dirname(os.path.abspath(args.write)))

    def image(name):
        return os.path.join(plot_link, name)

    def row_cells(row):
        return {corner: results_table.cell(found) for corner, found in values[row].items()}

    lines = [f".. generated by scripts/datasheet.py from the {source}, do not edit", ""]
    lines += ["nipringadc", "==========", ""]

    # description
    lines += [
        "nipringadc is a second-order continuous-time delta-sigma ADC for SKY130 (sky130A).",
        "It converts a 1 Vpp differential input in a 500 kHz band at 50 MS/s from one 1.8 V",
        "supply into a nine-level code, with a target of 66 dB SNDR.",
        "",
        "The first integrator is an active-RC stage. The second is a current-starved ring",
        "VCO, whose sampled phase is quantized: eight samplers resolve the ring phase in",
        "22.5 degree steps, and an XOR with a reference at fs/4 turns it into a thermometer",
        "word. A main DAC closes the loop around both integrators, and two minor DACs (NRZ",
        "and return-to-zero) act on the VCO tune nodes to shape the noise transfer function",
        "and compensate the loop delay. The integrator drives the tune nodes through the",
        "summer, whose sense followers hold a degeneration resistor at the divided",
        "integrator outputs while shunts carry the signal current, so the resistor alone",
        "sets its transconductance; its tail current bounds the drive just below the NRZ",
        "minor DAC's full output. A five-bit coarse current array, set by a",
        "successive-approximation search in cal_ctrl at start-up, centres the free-running",
        "VCO on 12.5 MHz.",
        "",
        "::",
        "",
    ]
    lines += ["   " + line for line in diagram(args.readme)] + [""]
    lines += [
        "The output code is the number of ones in d[7:0], 0 to 8. The mean code is",
        "4 + 8 Vd, with Vd the differential input in volts, so 4 is zero input and the",
        "full scale of +-0.5 V spans the nine levels.",
        "",
    ]

    # pins
    lines += ["Pins", "----", "",
              f"The analog core is the subcircuit nipringadc in {args.netlist_name}. cal_ctrl",
              "(rtl/cal_ctrl.sv) is synthesised logic placed beside it.", ""]
    rows = []
    for label, base in bus_groups(ports_of(args.netlist, "nipringadc")):
        if base not in PINS:
            raise SheetError(f"port {label} of nipringadc has no entry in the pin table of scripts/datasheet.py")
        rows.append([label, *PINS[base]])
    lines += list_table(["Pin", "Direction", "Meaning"], rows, [15, 12, 73])

    # operating conditions
    lines += ["Operating conditions", "--------------------", ""]
    lines += list_table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply vdd", "1.71", "1.80", "1.89", "V"],
        ["Temperature", "-20", "27", "100", "C"],
        ["Input common mode", "", "0.9", "", "V"],
        ["Full scale, differential", "", "1", "", "Vpp"],
        ["Sample clock", "", "50", "", "MHz"],
        ["Reference vref", "", "0.9", "", "V"],
    ], [40, 12, 12, 12, 12])
    lines += ["Every row is simulated at three corners, each at its own supply, and at the",
              "temperatures its row names:", ""]
    rows = [[name, corner.get("process", ""), f"{corner.get('vdd', 0):.2f}", f"{corner.get('temp', 0):g}",
             corner.get("res", "typical"), corner.get("cap", "typical")] for name, corner in corners.items()]
    lines += list_table(["Corner", "MOS", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)

    # electrical characteristics
    table, unmet = characteristics(args.config, values, netlists, args.pending, spec)
    lines += ["Electrical characteristics", "--------------------------", "",
              f"Figures of the {source}. Each cell gives the least and greatest value over the",
              "temperatures and samples of that corner. A dash marks a corner that the row does",
              "not cover, and a row marked pending is on signoff/pending. The conditions of each",
              "row are given with its limit in signoff/nipringadc.limits.toml and",
              "signoff/nipringadc.toml.", ""]
    lines += list_table(["Row", "Limit", "tt", "ss", "ff", "Result", "Netlist"], table,
                        [20, 16, 12, 12, 12, 10, 18])
    report = os.path.join(run, "nipringadc", "report.json")
    if os.path.exists(report):
        with open(report) as handle:
            verdict = json.load(handle).get("verdict", "unknown")
        lines += [f"The run's signoff verdict was {verdict}.", ""]
    if unmet:
        lines += ["These rows are not met or did not run:", ""]
        lines += [f"- {text}" for text in unmet] + [""]
    lines += tone_lines(spec, corner_temps, source)

    # calibration
    parameters = logic_parameters(args.rtl)
    settle, count = parameters["SETTLE_CLOCKS"], parameters["COUNT_CLOCKS"]
    step = settle + count
    total = 2 + 5 * step
    lines += ["Calibration", "-----------", "",
              "After rst_n is released, cal_ctrl sets the five coarse bits by a",
              "successive-approximation search with the loop open, starting at the MSB. Each step",
              f"sets the trial bit, waits {settle} clocks for the ring to settle and counts the ones of",
              f"f[7:0] over {count} clocks. 12.5 MHz gives a count of {parameters['TARGET']}, and a count",
              f"above {parameters['TARGET'] + parameters.get('ROUNDING', 0)} clears the trial bit again, so the search ends on the code",
              "nearest 12.5 MHz. loop_en and cal_done are then asserted together, and cb[4:0]",
              "holds until the next reset. A count of zero at any step, a bit of f that keeps one",
              "value over a count (a stuck sampler), or a first count outside",
              f"{parameters['FIRST_MIN']} to {parameters['FIRST_MAX']} asserts cal_error instead and leaves the loop open.",
              "During the search the summer's gates are held, so the input does not move the VCO.",
              "",
              "rst_n must stay low until 5 us after the supply is in range. Clock edges are",
              "counted from the release, the first rising edge after it as edge 1.", ""]
    lines += list_table(["Phase", "Clocks", "Edges"], [
        ["Reset synchroniser", "2", "1 to 2"],
        ["Step 1 (trial 10000), settle", str(settle), f"3 to {2 + settle}"],
        ["Step 1, count", str(count), f"{3 + settle} to {2 + step}"],
        ["Steps 2 to 5", f"{step} each", f"{3 + step} to {total}"],
    ])
    lines += [f"cal_done is asserted by edge {total}, {total / CLOCK_MHZ:.2f} us after the release at 50 MHz. A",
              f"failing step k asserts cal_error at its last count edge, edge {2 + step} + {step} (k - 1).", ""]
    rows = [[name, direction, LOGIC_PINS.get(re.sub(r"\[.*", "", name), "")] for name, direction in logic_ports(args.rtl)]
    lines += list_table(["cal_ctrl port", "Direction", "Meaning"], rows, [20, 12, 68])
    found = []
    for corner, temp, folder in points(spec, "vco_cal", corner_temps):
        figures = printed(os.path.join(folder, "run.log"))
        if "cal_code" in figures:
            found.append([corner, f"{temp:g}", f"{figures['cal_code']:.0f}",
                          number(figures.get("freq_error_pct", math.nan)), number(figures.get("cal_time_us", math.nan))])
    if found:
        lines += [f"Codes found by vco_cal on the {netlist_words(extracted, 'vco_cal')}, {source}:", ""]
        lines += list_table(["Corner", "Temperature (C)", "Code", "Frequency error (%)", "cal_time (us)"], found)
    else:
        lines += [f"vco_cal did not run in the {source}.", ""]
    curves = vco_codes(spec, corner_temps)
    if curves:
        name, caption = plot_vco(curves, os.path.join(args.plots, "vco_codes.png"), source,
                                 netlist_words(extracted, "vco_tune", alone=True))
        lines += figure_lines(image(name), caption)
    else:
        lines += [f"vco_tune did not run in the {source}, so the VCO's frequency against code is not shown.", ""]

    # input resistance
    width, length = input_resistor(args.integrator)
    squares = (length + RES_BODY_DL) / (width + RES_BODY_DW)
    rows = [[name, f"{corner.get('temp', 27):g}", corner.get("res", "typical"),
             f"{resistance(width, length, corner.get('temp', 27), corner.get('res', 'typical')) / 1e3:.2f}"]
            for name, corner in corners.items()]
    lines += ["Input resistance", "----------------", "",
              "Each input pin sees a res_high_po resistor to the OTA's virtual ground, so the",
              "input current is Vd / (2 Rin) and the differential input resistance is 2 Rin. The",
              f"resistor is {width:g} um wide and {length:g} um long ({args.integrator_name}). With the kit's",
              f"typical body sheet resistance of {RES_BODY_SHEET:.1f} ohm per square over {squares:.2f} squares and",
              "the contact heads, Rin is as below at each corner's temperature, the resistor corner",
              "moving it by 12.5%. These values are computed from the kit's model parameters.", ""]
    lines += list_table(["Corner", "Temperature (C)", "Resistors", "Rin (kOhm)"], rows)
    measured = measured_rin(spec)
    if measured:
        lines += ["model_sndr measures Rin in each run by an operating point of one input resistor",
                  f"with its contacts, {source}:", ""]
        lines += list_table(["Corner", "Runs", "Rin (kOhm)"],
                            [[corner, str(len(values)), f"{min(values):.3f} to {max(values):.3f}"]
                             for corner, values in measured.items()])
    else:
        lines += [f"model_sndr did not run in the {source}, so no measured Rin is shown.", ""]

    # integrator
    lines += ["Integrator", "----------", ""]
    lines += ["The OTA is simulated in its integrator, loaded by the input resistors, Cint, the",
              "main DAC and the summer. Its DC gain, unity-gain bandwidth and the phase margins of",
              "its differential and common-mode loops are rows ota_gain, ota_gbw, ota_pm and",
              "cmfb_pm of the table above.", ""]
    ota_found = ota_curves(spec, corner_temps)
    if ota_found:
        name, caption = plot_ota(ota_found, os.path.join(args.plots, "ota_loop.png"), source)
        lines += figure_lines(image(name), caption)
    else:
        lines += [f"The OTA's loop gain curve is not in the {source}, because its ota_ac runs wrote no",
                  "ota_loop.dat.", ""]

    # dc transfer
    lines += ["DC transfer", "-----------", ""]
    fixed, calibrated = [], []
    adc_fixed = points(spec, "adc_fixed", corner_temps)
    for corner, temp, folder in adc_fixed:
        if os.path.exists(os.path.join(folder, "codes.dat")):
            fixed = windows(folder, benches.get("adc_fixed", {}).get("post"), corners[corner].get("vdd", 1.8))
    for corner, temp, folder in points(spec, "adc_cal", corner_temps):
        if os.path.exists(os.path.join(folder, "codes.dat")):
            calibrated.append((corner, windows(folder, benches.get("adc_cal", {}).get("post"),
                                               corners[corner].get("vdd", 1.8))))
    if fixed or calibrated:
        name, caption = plot_transfer(fixed, calibrated, os.path.join(args.plots, "dc_transfer.png"), source,
                                      netlist_words(extracted, "adc_fixed"))
        lines += figure_lines(image(name), caption)
        rows = []
        names = {"gain": "gain and offset", "range": "after a close of the loop", "relock": "after 25 clocks at +0.7 V"}
        for label, found in [("adc_fixed tt", fixed)] + [(f"adc_cal {corner}", found) for corner, found in calibrated]:
            for kind, volts, code in found:
                rows.append([label, names[kind], millivolts(volts), f"{code:.3f}", f"{code - 4 - 8 * volts:+.3f}"])
        lines += list_table(["Run", "Window", "Vd (mV)", "Mean code", "Error (codes)"], rows)
    else:
        lines += [f"Neither adc_fixed nor adc_cal wrote codes.dat in the {source}.", ""]

    # overload
    overload = {row: row_cells(row).get("tt", "not run") for row in ("dc_range", "overload_relock")}
    notes = [doc_title(os.path.join(args.failures, name)) for name in
             ("top_dc_range.md", "top_range_acquisition.md", "top_cal_close_slip.md")
             if os.path.exists(os.path.join(args.failures, name))]
    lines += ["Overload", "--------", "",
              "The input range is -0.45 to +0.45 V differential, 90% of full scale. The range holds",
              "at the temperature at which the search ran. cb[4:0] is held until the next reset",
              "while the VCO's frequency at a fixed code moves about 0.2% per kelvin, so after a",
              "large temperature change the loop slips at one end of the range and falls short of",
              "4 + 8 Vd at the other, until rst_n starts a new search. With sampler mismatch the",
              "model slips at -0.45 V (range_with_mismatch,",
              "on the pending list). The summer's tails bound the drive of the integrator into the",
              "tune nodes near the full output of the NRZ minor DAC, so the loop can stop a slip",
              "after an overload, or when it first closes, and still hold inputs to 90% of full",
              "scale. Beyond full scale the loop slips and the code runs through its levels. After",
              "an overload, and after every close of the loop, the output is specified from 120",
              "clocks on:", ""]
    lines += list_table(["Row", "Condition", "Limit", "tt"], [
        ["dc_range", "mean code at -0.45 and +0.45 V, from 120 clocks after the loop closes at that input",
         "at most 0.25 codes from 4 + 8 Vd", overload["dc_range"]],
        ["overload_relock", "mean code at +0.25 V, from 120 clocks after 25 clocks at +0.7 V",
         "at most 0.25 codes from 4 + 8 Vd", overload["overload_relock"]],
    ], [16, 44, 22, 18])
    if notes:
        lines += ["The failure notes " + ", ".join(f"\u201c{title}\u201d" for title in notes) +
                  " record how these rows were reached and what is still open.", ""]

    # model spectrum
    lines += ["Model spectrum", "--------------", "",
              ".. model spectrum: filled by scripts/datasheet.py from a model_sndr run folder that holds",
              "   spectrum.dat (frequency in Hz, then the level), at the point with the lowest sndr_db", ""]
    found = spectrum_run(spec)
    if found:
        name, caption = plot_spectrum(found, os.path.join(args.plots, "model_spectrum.png"), source)
        lines += figure_lines(image(name), caption)
    else:
        lines += [f"The model's output spectrum is not in the {source}.", ""]

    # model against transistors
    lines += ["Model against transistors", "-------------------------", ""]
    matched = match_rows(spec)
    if matched:
        lines += ["model_match holds the coarse code that a VCO-alone search found, runs the transistor",
                  "converter at three DC inputs and the model at the same code and parameters, and compares",
                  f"the mean codes of 96-clock windows, {source}:", ""]
        lines += list_table(["Corner", "Code", "Input (mV)", "Transistors", "Model", "Difference (LSB)"], matched)
    else:
        lines += [f"model_match did not run in the {source}.", ""]

    # layout
    lines += ["VCO layout", "----------", ""]
    layout_doc = read_text(args.layout_doc) if os.path.exists(args.layout_doc) else ""
    match = re.search(r"from the layout of commit (\w+)", layout_doc)
    drawn = f"the layout of commit {match[1]}" if match else "the drawn VCO"
    lines += figure_lines(os.path.relpath(args.layout_png, os.path.dirname(os.path.abspath(args.write))),
                          f"The drawn VCO, plotted by layout/plot.py from {drawn}, not from this run "
                          f"(VCO layout, section Floorplan).", "60%")
    vco_report = os.path.join(run, "vco", "report.json")
    if os.path.exists(vco_report):
        with open(vco_report) as handle:
            checks = json.load(handle).get("checks", {})
        rows = []
        for check in ("drc", "lvs", "pex"):
            for item in checks.get(check, {}).get("items", []):
                rows.append([check.upper(), item.get("status", ""), item.get("text", "")])
        vco_values = os.path.join(run, "vco", "spec", "values.csv")
        if os.path.exists(vco_values):
            try:
                steps, _ = results_table.read_values(vco_values)
            except results_table.ValuesError as error:
                raise SheetError(str(error)) from error
            limits = {spec["name"]: spec for spec in results_table.rows_of(args.vco_config)}
            for row, by_corner in steps.items():
                spread = ", ".join(f"{corner} {results_table.cell(by_corner[corner])}" for corner in CORNERS
                                   if corner in by_corner)
                if row not in limits:
                    raise SheetError(f"row {row} of {vco_values} is not in {args.vco_config}")
                rows.append([row, judge(limits[row], by_corner),
                             f"{spread} ({results_table.limit_text(limits[row])}, extracted VCO)"])
        lines += [f"Checks of the drawn VCO in the {source} (signoff/vco.toml):", ""]
        lines += list_table(["Check", "Status", "Result"], rows, [15, 15, 70])
    else:
        lines += [f"The drawn VCO's own checks are not in the {source}.", ""]

    with open(args.write, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="build/signoff of a whole signoff run (nipringadc/ and vco/)")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--source", help="the run in words, by default 'signoff run of commit HASH'")
    parser.add_argument("--write", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc/datasheet")
    parser.add_argument("--config", default="signoff/nipringadc.toml")
    parser.add_argument("--vco-config", default="signoff/vco.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--netlist", default="spice/nipringadc.spice")
    parser.add_argument("--integrator", default="spice/integrator.spice")
    parser.add_argument("--rtl", default="rtl/cal_ctrl.sv")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--failures", default="doc/failures")
    parser.add_argument("--layout-doc", default="doc/vco_layout.rst")
    parser.add_argument("--layout-png", default="doc/vco_layout.png")
    args = parser.parse_args(argv)
    args.netlist_name, args.integrator_name = args.netlist, args.integrator
    for key in ("run", "write", "plots", "config", "vco_config", "pending", "netlist", "integrator", "rtl", "readme",
                "failures", "layout_doc", "layout_png"):
        setattr(args, key, os.path.abspath(getattr(args, key)))
    # includes in the configurations are named from the repository root
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        write_sheet(args)
    except (SheetError, DataError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    finally:
        os.chdir(here)
    return 0


if __name__ == "__main__":
    sys.exit(main())
