"""Short block simulations that give the loop model its parameters at one corner and sample."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from quant_sweep import rising_crossings  # noqa: E402
import dac_asymmetry  # noqa: E402
from wrdata import DataError  # noqa: E402

from model import loop  # noqa: E402

DECKS = Path(__file__).parent / "decks"
ROOT = Path(__file__).parent.parent
BOLTZMANN = 1.380649e-23
BAND = (1e3, 500e3)

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
                    r"\bfailed!", re.M)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*\S)\s*$", re.M)

# noise that .noise of the held front end shows and the running converter does not: the
# main-dac logic, whose floating masters leave devices half on, and what every unit shares
# (the bias cell and the dac references), which cancels while four units steer each way
_DROPPED = re.compile(r"^onoise(\.m|_r)\.(xbias\.|xdac\.(xu\d\.)?(xmtg|xminv|xmnand|xmclk)|"
                      r"xdac\.(xrshift[np]|xmcasd|xmsinkd|xrdegd|xmpsd|xmpcd)\.)")
_DEVICE = re.compile(r"^onoise(\.m\.[^ ]*\.m[^.]*|_r\.[^ ]*\.r(body|head))$")


class BlockError(RuntimeError):
    pass


class Blocks:
    def __init__(self, header, netlist, folder):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, includes=()):
        """Run model/decks/NAME.sp with this corner's models and cells; returns its log."""
        text = (DECKS / f"{name}.sp").read_text().split("\n")
        lines = [text[0], f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / include}"' for include in includes]
        lines += text[1:] + [".end", ""]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                  stderr=subprocess.STDOUT, env=dict(os.environ, OPENBLAS_NUM_THREADS="1"))
        return checked_log(name, done.returncode, log)


def checked_log(name, returncode, log):
    """The text of an ngspice log; BlockError if the run exited non-zero or the log shows an error."""
    output = Path(log).read_text(errors="replace")
    found = _ERROR.search(output)
    if returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {returncode}"
        raise BlockError(f"{name}: ngspice failed ({reason}); see {log}")
    return output


def values(output, name):
    """Every value printed as `name = ...`, each split into numbers."""
    found = []
    for key, text in _VALUE.findall(output):
        if key == name:
            try:
                found.append([float(word) for word in text.split()])
            except ValueError as error:
                raise BlockError(f"{name} = {text} is not a list of numbers") from error
    return found


def one(output, name, deck):
    found = values(output, name)
    if len(found) != 1 or len(found[0]) != 1 or not math.isfinite(found[0][0]):
        raise BlockError(f"{deck}: expected one finite {name}, found {found}")
    return found[0][0]


# schedule of model/decks/dac_units.sp: clock edges rise at 5 ns and every 20 ns, unit k rises
# at the dac edge of clock 2 + k and falls at that of clock 18 - k, clock 10 switches nothing
DAC_PERIOD = 20e-9
DAC_SAMPLE = 5.05e-9
DAC_TRIAL_DELAY = 0.52
DAC_RISES = tuple(2 + unit for unit in range(8))
DAC_FALLS = tuple(18 - unit for unit in range(8))
DAC_BASE = 1
DAC_QUIET = 10
DAC_FLAT = (5e-9, 9.5e-9)


def charge(time, current, start, stop):
    """Integral of a current from start to stop, as dac_asymmetry takes it."""
    try:
        return dac_asymmetry.charge(time, current, start, stop)
    except DataError as error:
        raise BlockError(f"dac_units: {error}") from error


def dac_transitions(time, side_p, side_n):
    """Unit currents, rise and fall charge errors and the mean edge of the dac_units transient.

    Each transition's error is its window's charge less that of an ideal step at the edge, as in
    dac_asymmetry, between levels that the two quiet clocks pin and the plateaus' flat parts step.
    """
    pull = side_n - side_p
    period = DAC_PERIOD
    trial = DAC_SAMPLE + DAC_TRIAL_DELAY * period
    last = max(DAC_FALLS)

    def window(current, clock):
        centre = trial + clock * period
        return charge(time, current, centre - period / 2, centre + period / 2)

    def flat(current, clock):
        edge = trial + clock * period
        return charge(time, current, edge + DAC_FLAT[0], edge + DAC_FLAT[1]) / (DAC_FLAT[1] - DAC_FLAT[0])

    flats = {clock: flat(pull, clock) for clock in range(DAC_BASE, last + 1)}
    quiet = {DAC_BASE: window(pull, DAC_BASE) / period, DAC_QUIET: window(pull, DAC_QUIET) / period}
    levels = {DAC_BASE: quiet[DAC_BASE], DAC_QUIET: quiet[DAC_QUIET]}
    for first, stop, start_level, end_level in ((DAC_BASE + 1, DAC_QUIET, quiet[DAC_BASE], quiet[DAC_QUIET]),
                                                (DAC_QUIET + 1, last + 1, quiet[DAC_QUIET], quiet[DAC_BASE])):
        steps = [flats[clock] - flats[clock - 1] for clock in range(first, stop)]
        scale = (end_level - start_level) / sum(steps)
        if abs(scale - 1) > 1e-3:
            raise BlockError(f"dac_units: plateau steps of clocks {first} to {stop - 1} sum to {1 / scale:.5f} "
                             f"of the quiet levels' difference")
        level = start_level
        for clock, step in zip(range(first, stop), steps):
            level += scale * step
            levels[clock] = level

    # each unit must move the two holding sources by one unit in opposite senses
    for clock in DAC_RISES + DAC_FALLS:
        step_p = flat(side_p, clock) - flat(side_p, clock - 1)
        step_n = flat(side_n, clock) - flat(side_n, clock - 1)
        if step_p * step_n >= 0 or abs(abs(step_p) - abs(step_n)) > 0.02 * abs(step_n):
            raise BlockError(f"dac_units: clock {clock} moved vgp by {step_p:.4g} A and vgn by {step_n:.4g} A")

    rise, fall, currents = [], [], []
    for unit in range(8):
        up, down = DAC_RISES[unit], DAC_FALLS[unit]
        step_up = levels[up] - levels[up - 1]
        step_down = levels[down - 1] - levels[down]
        if step_up <= 0 or step_down <= 0 or abs(step_up - step_down) > 0.02 * step_up:
            raise BlockError(f"dac_units: unit {unit} steps the pull by {step_up:.4g} A rising and {step_down:.4g} A falling")
        currents.append((step_up + step_down) / 4)
        rise.append(window(pull, up) - period * (levels[up - 1] + levels[up]) / 2)
        fall.append(window(pull, down) - period * (levels[down - 1] + levels[down]) / 2)
    if not all(5e-6 < current < 25e-6 for current in currents):
        raise BlockError(f"dac_units: unit currents {currents} A")

    # an edge later by d adds 2 iu d to every rise error and takes it from every fall error
    shift = (sum(fall) - sum(rise)) / (4 * sum(currents))
    delay = DAC_TRIAL_DELAY + shift / period
    rise = [error + 2 * current * shift for error, current in zip(rise, currents)]
    fall = [error - 2 * current * shift for error, current in zip(fall, currents)]
    if not 0.3 < delay < 0.8:
        raise BlockError(f"dac_units: mean dac edge {delay:.4f} T after the sample")
    if max(abs(value) for value in rise + fall) > 2e-15:
        raise BlockError(f"dac_units: charge errors {rise} and {fall} C")
    return {"iu_a": currents, "dac_rise_charge_c": rise, "dac_fall_charge_c": fall, "dac_delay": delay}


def dac_units(blocks):
    output = blocks.run("dac_units")
    names, data = _table(blocks.folder / "dac_units.dat")
    for name in ("i(vholdp)", "i(vholdn)"):
        if name not in names:
            raise BlockError(f"dac_units: column {name} missing")
    found = dac_transitions(data[:, 0], data[:, names.index("i(vholdp)")], data[:, names.index("i(vholdn)")])
    found.update(rin_ohm=one(output, "rin_ohm", "dac_units"), cint_f=one(output, "cint_f", "dac_units"))
    return found


# summer transfer: the ramp of model/decks/summer_minor.sp on an even grid between the
# operating points' ends
SUMMER_POINTS = 81
SUMMER_AGREEMENT = 0.01
SUMMER_REACH_V = 1e-3


def summer_transfer(path, points, gsum, bound):
    """Differential input and output current of the summer's ramp on SUMMER_POINTS inputs."""
    names, data = _finite_table(path)
    difference = _column(names, data, "inp") - _column(names, data, "inn")
    drive = _column(names, data, "i(vsum_p)") - _column(names, data, "i(vsum_n)")
    low, high = min(points), max(points)
    if not np.all(np.diff(difference) > 0):
        raise BlockError(f"{path}: the ramp's input does not rise at every point")
    if difference[0] > low + SUMMER_REACH_V or difference[-1] < high - SUMMER_REACH_V:
        raise BlockError(f"{path}: the ramp runs from {difference[0]:.4f} to {difference[-1]:.4f} V, "
                         f"not over {low:.4f} to {high:.4f} V")

    inputs = np.linspace(low, high, SUMMER_POINTS)
    currents = np.interp(inputs, difference, drive)
    slope = (np.interp(0.05, difference, drive) - np.interp(-0.05, difference, drive)) / 0.1
    if abs(slope / gsum - 1) > SUMMER_AGREEMENT:
        raise BlockError(f"{path}: the ramp's gsum {slope * 1e6:.3f} uA/V against {gsum * 1e6:.3f} uA/V "
                         f"at the operating points")
    for value, current in ((low, currents[0]), (high, currents[-1])):
        if abs(current - points[value]) > SUMMER_AGREEMENT * bound:
            raise BlockError(f"{path}: the ramp gives {current * 1e6:.3f} uA at {value:.4f} V against "
                             f"{points[value] * 1e6:.3f} uA at the operating point")
    return [float(value) for value in inputs], [float(value) for value in currents]


def summer_minor(blocks):
    output = blocks.run("summer_minor")
    points = {round(point[0], 4): point[1] - point[2] for point in values(output, "summer_point")}
    if len(points) != 4 or sorted(points)[1:3] != [-0.05, 0.05]:
        raise BlockError(f"summer_minor: summer points {points}")
    inputs = sorted(points)
    gsum = (points[0.05] - points[-0.05]) / 0.1
    bound = (abs(points[inputs[0]]) + abs(points[inputs[-1]])) / 2
    transfer_input, transfer_current = summer_transfer(blocks.folder / "summer_minor.dat", points, gsum, bound)
    return {
        "gsum_a_per_v": gsum,
        "summer_bound_a": bound,
        "summer_input_v": transfer_input,
        "summer_current_a": transfer_current,
        "im2_a": one(output, "im2_a", "summer_minor"),
        "im0_a": one(output, "im0_a", "summer_minor"),
    }


def harmonic_db(inputs, currents, amplitude, order=3, samples=4096):
    """Harmonic `order` of a table's output for a sine of `amplitude` at its input, in dB against the fundamental."""
    if not amplitude > 0:
        raise BlockError(f"harmonic of a sine of {amplitude} V")
    phase = 2 * np.pi * np.arange(samples) / samples
    spectrum = np.abs(np.fft.rfft(np.interp(amplitude * np.sin(phase), inputs, currents)))
    if not spectrum[1] > 0:
        raise BlockError("the table gives no fundamental")
    return 20 * math.log10(spectrum[order] / spectrum[1]) if spectrum[order] > 0 else -math.inf


def read_raw(path):
    """Names and values of an ASCII ngspice raw file with real vectors."""
    lines = Path(path).read_text().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    first = lines.index("Values:") + 1
    numbers = " ".join(lines[first:]).split()
    table = np.empty((points, count))
    position = 0
    for point in range(points):
        position += 1  # point index
        table[point] = [float(word) for word in numbers[position:position + count]]
        position += count
    return names, table


def resistor_noise(output, deck, temperature, resistance):
    """A lone res_high_po's .noise within 20% of 4kTR, or the deck's noise estimate means nothing."""
    resistor = one(output, "resistor_noise_v2_per_hz", deck)
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * resistance
    if not 0.8 < resistor / thermal < 1.25:
        raise BlockError(f"{deck}: res_high_po gave {resistor:.3g} V2/Hz in .noise against 4kTR {thermal:.3g}")
    return thermal


def front_noise(blocks, temperature, rin):
    output = blocks.run("front_noise", includes=["spice/integrator.spice"])
    figures = {"ota_gain_db": one(output, "ota_gain_db", "front_noise"),
               "ota_gbw_hz": one(output, "ota_gbw_hz", "front_noise")}

    # the kit's res_high_po must make its thermal noise in .noise, or the estimate means nothing
    thermal = resistor_noise(output, "front_noise", temperature, rin)

    names, table = read_raw(blocks.folder / "front_noise.raw")
    frequency = table[:, names.index("frequency")]
    gain = table[:, names.index("onoise_spectrum")] / table[:, names.index("inoise_spectrum")]
    devices = [index for index, name in enumerate(names) if _DEVICE.match(name)]
    total = np.zeros(frequency.size)
    dropped = np.zeros(frequency.size)
    for index in devices:
        power = table[:, index] ** 2
        total += power
        if _DROPPED.match(names[index]):
            dropped += power
    check = np.sum(total) / np.sum(table[:, names.index("onoise_spectrum")] ** 2)
    if not 0.98 < check < 1.02:
        raise BlockError(f"front_noise: device contributions add up to {check:.3f} of the total")

    def band_mean(density):
        inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
        x, y = frequency[inside], density[inside]
        return float(np.sum(np.diff(x) * (y[1:] + y[:-1]) / 2) / (x[-1] - x[0]))

    figures["input_noise_v2_per_hz"] = band_mean((total - dropped) / gain ** 2)
    figures["held_noise_v2_per_hz"] = band_mean(total / gain ** 2)
    figures["rin_thermal_v2_per_hz"] = 2 * thermal
    return figures


# tune levels of model/decks/vco_kv.sp: start and end of each, in seconds, and the two steps
# about zero drive whose delay gives the tune lag (the drive ramps over 5 ns from each start)
KV_LEVELS = ((20e-9, 230e-9), (230e-9, 360e-9), (360e-9, 540e-9), (540e-9, 780e-9),
             (780e-9, 1160e-9), (1160e-9, 1300e-9), (1300e-9, 1410e-9))
KV_SETTLE = 40e-9
KV_FIRST_SETTLE = 100e-9
KV_RAMP = 5e-9
LAG_STEPS = (1, 2)
TAPS = 8


def tap_edges(time, data, names):
    """Rising 0.9 V crossings of each of the eight phase outputs."""
    edges = []
    for tap in range(TAPS):
        name = f"v(ph{tap})"
        if name not in names:
            raise BlockError(f"vco_kv: column {name} missing")
        edges.append(rising_crossings(time, data[:, names.index(name)], 0.9, 0.6))
    return edges


def tap_frequency(edges, start, end):
    """Frequency from every tap's own edges in the window, so that the taps' uneven spacing drops out."""
    turns = 0
    span = 0.0
    for tap in edges:
        inside = tap[(tap >= start) & (tap <= end)]
        if inside.size >= 2:
            turns += inside.size - 1
            span += inside[-1] - inside[0]
    if turns < 1:
        raise BlockError(f"vco_kv: {turns} periods of the taps between {start * 1e9:.0f} and {end * 1e9:.0f} ns")
    return turns / span


def step_delay(edges, step, before, after, rate_before, rate_after):
    """Effective delay of a frequency step, from each tap's phase lines before and after it.

    Each tap's edges are numbered through the step, a line of the measured rate is laid through
    its edges on either side, and the lines cross where an ideal VCO would have stepped.
    """
    if abs(rate_after - rate_before) < 0.02 * rate_before:
        raise BlockError(f"vco_kv: the step at {step * 1e9:.1f} ns moved the frequency by less than 2%")
    crossings = []
    for tap in edges:
        pre = (tap >= before[0]) & (tap <= before[1])
        post = (tap >= after[0]) & (tap <= after[1])
        if not pre.any() or not post.any():
            continue
        index = np.arange(tap.size)
        offset_pre = np.mean(index[pre] - rate_before * tap[pre])
        offset_post = np.mean(index[post] - rate_after * tap[post])
        crossings.append((offset_pre - offset_post) / (rate_after - rate_before))
    if len(crossings) < TAPS // 2:
        raise BlockError(f"vco_kv: only {len(crossings)} taps have edges on both sides of the step at {step * 1e9:.1f} ns")
    return float(np.mean(crossings)) - step


def vco_kv(blocks):
    output = blocks.run("vco_kv")
    code = one(output, "vco_code", "vco_kv")
    names, data = _table(blocks.folder / "vco_kv.dat")
    time = data[:, 0]
    if time[-1] < KV_LEVELS[-1][1] - 1e-9:
        raise BlockError(f"vco_kv: the sweep ends at {time[-1] * 1e9:.0f} ns")
    difference = data[:, names.index("i(vtune_n)")] - data[:, names.index("i(vtune_p)")]
    edges = tap_edges(time, data, names)
    windows = [(start + (KV_FIRST_SETTLE if index == 0 else KV_SETTLE), end)
               for index, (start, end) in enumerate(KV_LEVELS)]
    rates = [tap_frequency(edges, start, end) for start, end in windows]
    currents = [float(np.mean(difference[(time >= start) & (time <= end)])) for start, end in windows]

    delays = []
    for level in LAG_STEPS:
        step = KV_LEVELS[level][0] + KV_RAMP / 2
        delays.append(step_delay(edges, step, windows[level - 1], windows[level], rates[level - 1], rates[level]))
    if not all(0 < delay < 40e-9 for delay in delays):
        raise BlockError(f"vco_kv: tune step delays {[f'{delay * 1e9:.2f}' for delay in delays]} ns")

    # the search must have found a code near 12.5 mhz, within about one and a half coarse steps
    if abs(rates[0] / 12.5e6 - 1) > 0.03:
        raise BlockError(f"vco_kv: code {code:.0f} runs at {rates[0] / 1e6:.3f} MHz with no tune drive")

    table = sorted(zip(currents, rates))
    if not all(b[1] > a[1] for a, b in zip(table, table[1:])):
        raise BlockError(f"vco_kv: frequency does not rise with tune current: {table}")
    return {"kv_current_a": [point[0] for point in table], "kv_frequency_hz": [point[1] for point in table],
            "vco_code": int(code), "tune_delays_s": delays, "tune_lag_s": float(np.mean(delays))}


def _table(path):
    try:
        with open(path) as handle:
            names = [name.lower() for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise BlockError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise BlockError(f"{path}: not a table of numbers ({error})") from error
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise BlockError(f"{path}: {data.shape} values against {len(names)} names")
    return names, data


# sampler thresholds: model/decks/samplers.sp
SAMPLER_INPUTS = ("direct0", "mid0", "direct1", "mid1", "direct2", "mid2", "direct3", "mid3")
SAMPLER_READ = 14e-9
TEST_LEVELS = 8
MAX_STRAYS = 2
PHASE_CYCLES = 2
STEP_DEG = 22.5
MAX_THRESHOLD_ERROR_STEPS = 2.0


def _wrap(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def _code_parameters(folder, code):
    """An include that sets the coarse bits of `code` for the decks that run the vco."""
    if not 0 <= code <= 31:
        raise BlockError(f"vco code {code} is not a five-bit code")
    path = Path(folder) / "vco_code.sp"
    path.write_text("".join(f".param code_bit{bit}={(int(code) >> bit) & 1}\n" for bit in range(5)))
    return path


def _finite_table(path):
    names, data = _table(path)
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: values that are not finite")
    return names, data


def _column(names, data, node):
    for name in (node, f"v({node})"):
        if name in names:
            return data[:, names.index(name)]
    raise BlockError(f"column {node} missing from {names}")


def sampler_levels(time, clock, difference, decisions, vdd, read=SAMPLER_READ):
    """Input levels, in volts, at which each sampler flips after a clear low decision (its rising
    level) and after a clear high one (its falling level).

    Clocks 4j and 4j + 2 force a low and a high decision, and clocks 4j + 1 and
    4j + 3 test one level each, rising with j. Each level is the boundary
    between two test levels that the fewest decisions of the series disagree
    with, the mean of the boundaries where several tie. A sampler must take
    every forced decision, decide low at the lowest test level and high at the
    highest, and leave at most MAX_STRAYS decisions of a series astray.
    Returns the rising and falling levels and the largest count of strays.
    """
    edges = rising_crossings(time, clock, 0.5 * vdd, 0.2 * vdd)
    edges = edges[edges + read <= time[-1]]
    if edges.size < 4 * TEST_LEVELS:
        raise BlockError(f"samplers: {edges.size} clocks, {4 * TEST_LEVELS} needed")
    edges = edges[:4 * TEST_LEVELS]
    value = np.interp(edges, time, difference)
    if np.any(value[0::4] >= value[1::4]) or np.any(value[2::4] <= value[3::4]) or np.any(np.diff(value[1::4]) <= 0):
        raise BlockError("samplers: the test input is not the forcing and test series")
    rising, falling = [], []
    strays = 0
    for index, decision in enumerate(decisions):
        level = np.interp(edges + read, time, decision)
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise BlockError(f"samplers: sampler {index} is between levels after a clock")
        high = level > 0.5 * vdd
        if np.any(high[0::4]) or not np.all(high[2::4]):
            raise BlockError(f"samplers: sampler {index} does not take the forced decisions")
        for first, found, after in ((1, rising, "low"), (3, falling, "high")):
            bits = high[first::4]
            values = value[first::4]
            cost = np.array([np.sum(bits[:cut]) + np.sum(~bits[cut:]) for cut in range(1, bits.size)])
            if bits[0] or not bits[-1] or cost.min() > MAX_STRAYS:
                raise BlockError(f"samplers: sampler {index} has no clear level after a {after} decision "
                                 f"({''.join('1' if bit else '0' for bit in bits)})")
            cuts = np.flatnonzero(cost == cost.min()) + 1
            found.append(float(np.mean((values[cuts - 1] + values[cuts]) / 2)))
            strays = max(strays, int(cost.min()))
    return rising, falling, strays


def _level_crossings(time, signal, level):
    """Times where signal crosses level, and +1 or -1 for rising or falling."""
    above = signal > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), np.where(above[index + 1], 1, -1)


def sampler_thresholds(time, ring, differences, rising_levels, falling_levels, vdd, cycles=PHASE_CYCLES):
    """Rising and falling threshold of each sampler in phase steps on the model's grid.

    The phase is that of ring node a0, linear between its rising crossings of
    half the supply, over the last `cycles` whole cycles. Sampler k's rising
    threshold is where its input difference rises through its rising level, and
    its falling one where the difference falls through its falling level.
    Thresholds are taken relative to sampler 0's rising one, as in quant_sweep,
    and their common shift is removed, because it only moves the lock point.
    """
    crossings = rising_crossings(time, ring, 0.5 * vdd, 0.3 * vdd)
    if crossings.size < cycles + 1:
        raise BlockError(f"samplers: {crossings.size} rising crossings of a0")
    crossings = crossings[-cycles - 1:]
    periods = np.diff(crossings)
    if np.ptp(periods) > 0.01 * np.mean(periods):
        raise BlockError(f"samplers: the ring has not settled, periods {periods * 1e9} ns")
    count = len(differences)
    raw = np.zeros(2 * count)
    for sampler, difference in enumerate(differences):
        for sense, column, level in ((1, sampler, rising_levels[sampler]), (-1, sampler + count, falling_levels[sampler])):
            times, senses = _level_crossings(time, difference, level)
            inside = (times >= crossings[0]) & (times < crossings[-1])
            chosen = times[inside & (senses == sense)]
            if chosen.size != cycles:
                raise BlockError(f"samplers: sampler {sampler} crosses its {'rising' if sense > 0 else 'falling'} "
                                 f"level {chosen.size} times {'up' if sense > 0 else 'down'} in {cycles} ring cycles")
            cycle = np.searchsorted(crossings, chosen, side="right") - 1
            degrees = 360.0 * (chosen - crossings[cycle]) / periods[cycle]
            raw[column] = (degrees[0] + np.mean(_wrap(degrees - degrees[0]))) % 360.0

    if np.sum(_wrap(raw[1:count] - raw[0])) < 0:
        raise BlockError("samplers: the thresholds run against the bit order")
    nominal = STEP_DEG * np.arange(2 * count)
    error = _wrap((raw - raw[0]) % 360.0 - nominal)
    error -= error.mean()
    if np.max(np.abs(error)) > MAX_THRESHOLD_ERROR_STEPS * STEP_DEG:
        raise BlockError(f"samplers: threshold errors {np.round(error, 1)} degrees")
    steps = (nominal + error) / STEP_DEG
    return [float(value) for value in steps[:count]], [float(value) for value in steps[count:]]


def _quantizer_network(netlist, folder):
    """The quantizer's edge capacitors and resistor pairs from the netlist, as subcircuit quantizer_network."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+quantizer\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BlockError(f"samplers: no subcircuit quantizer in {netlist}")
    lines = [line for line in found.group(0).split("\n") if re.match(r"x(cedge|ravg|rdirect)\d\w*\s", line, re.I)]
    kinds = [re.match(r"x(cedge|ravg|rdirect)", line, re.I).group(1).lower() for line in lines]
    if [kinds.count(kind) for kind in ("cedge", "ravg", "rdirect")] != [8, 16, 16]:
        raise BlockError(f"samplers: the quantizer's input network has {len(lines)} elements, not 8 capacitors and 32 resistors")
    ports = " ".join(f"{node} {node}b" for node in SAMPLER_INPUTS)
    path = Path(folder) / "quantizer_network.sp"
    path.write_text("\n".join([f".subckt quantizer_network vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {ports}"]
                               + lines + [".ends", ""]))
    return path


def samplers(blocks, code, vdd):
    """The sixteen thresholds of this corner and sample, in phase steps, and the figures behind them."""
    blocks.run("samplers")
    names, data = _finite_table(blocks.folder / "samplers.dat")
    difference = _column(names, data, "test_p") - _column(names, data, "test_n")
    decisions = [_column(names, data, f"q{k}") for k in range(len(SAMPLER_INPUTS))]
    rising, falling, strays = sampler_levels(data[:, 0], _column(names, data, "clk"), difference, decisions, vdd)

    blocks.run("ring_phases", includes=[_code_parameters(blocks.folder, code),
                                        _quantizer_network(blocks.netlist, blocks.folder)])
    names, data = _finite_table(blocks.folder / "ring_phases.dat")
    time = data[:, 0]
    ring = _column(names, data, "xvco.a0")
    differences = [_column(names, data, node) - _column(names, data, f"{node}b") for node in SAMPLER_INPUTS]
    rise, fall = sampler_thresholds(time, ring, differences, rising, falling, vdd)
    zero = [0.0] * len(rising)
    bare_rise, bare_fall = sampler_thresholds(time, ring, differences, zero, zero, vdd)
    error = np.array(rise + fall) - np.arange(2 * len(rising))
    shift = np.array(rise + fall) - np.array(bare_rise + bare_fall)
    crossings = rising_crossings(time, ring, 0.5 * vdd, 0.3 * vdd)
    return {
        "thresholds_rise_steps": rise,
        "thresholds_fall_steps": fall,
        "rising_levels_v": rising,
        "falling_levels_v": falling,
        "threshold_error_deg": float(np.max(np.abs(error)) * STEP_DEG),
        "folded_error_deg": float(np.max(np.abs(error.reshape(4, 4).mean(axis=0))) * STEP_DEG),
        "sampler_offset_mv": float(np.max(np.abs(np.add(rising, falling))) / 2 * 1e3),
        "sampler_hysteresis_mv": float(np.mean(np.subtract(rising, falling)) / 2 * 1e3),
        "sampler_strays": strays,
        "offset_shift_deg": float(np.max(np.abs(shift)) * STEP_DEG),
        "ring_hz": float(1 / np.mean(np.diff(crossings[-PHASE_CYCLES - 1:]))),
    }


# the ring's phase answer to tune steps: model/decks/vco_isf.sp
ISF_FROM = 140e-9
ISF_START = 200e-9
ISF_STEP = 4.375e-6
# 81 steps, the time between them drawn from 103 to 183 ns (one ring period of spread) with a
# fixed seed, so that they fall at phases spread over the ring's cycle whatever its frequency at
# the two levels: of the seeds 0 to 159, seed 48 keeps the harmonics' condition lowest (24.6 at
# worst) for ring frequencies of 9 to 16 MHz
ISF_STEPS = ISF_START + np.concatenate([[0.0], np.cumsum(np.random.default_rng(48).uniform(103e-9, 183e-9, 80))])
ISF_END = ISF_STEPS[-1] + 100e-9
ISF_MAX_CONDITION = 50.0
ISF_SETTLE = 20e-9
ISF_GROUPS = 16
ISF_MAX_RESIDUAL_STEPS = 0.01
# harmonics of the ring's frequency in the fit: with mismatch the stages differ, so the answer
# repeats once a cycle; the 8th, once an edge interval, is the one the model takes
ISF_HARMONICS = tuple(range(1, 17))
ISF_MODEL_HARMONIC = 8


def _isf_waves(theta):
    """Cosine and sine of each of ISF_HARMONICS of the ring's frequency at the phases theta, in steps."""
    return np.column_stack([wave(harmonic * math.pi * theta / 8) for harmonic in ISF_HARMONICS for wave in (np.cos, np.sin)])


def _isf_columns(times, groups, steps, theta):
    """Least-squares columns of the ring's phase, in cycles, at each edge.

    The tune current alternates between two levels at the steps, so the phase is the time
    spent at each level times its frequency, plus for every step behind the edge a shift
    of one sign (the tune lag's) and, with the phases theta of the ring at the steps in
    steps, a shift that depends on that phase in each of ISF_HARMONICS. Each edge group
    (a tap's rising or falling edge) has its own offset at each level, which takes up the
    ripple that the tune level gives within a cycle.
    """
    behind = np.searchsorted(steps, times)
    bounds = np.concatenate([[ISF_FROM], steps])
    spans = np.diff(bounds)
    level = np.arange(spans.size) % 2
    spent = [np.concatenate([[0.0], np.cumsum(np.where(level == side, spans, 0.0))]) for side in (0, 1)]
    since = times - bounds[behind]
    state = behind % 2
    columns = [spent[side][behind] + np.where(state == side, since, 0.0) for side in (0, 1)]
    columns.append(state.astype(float))
    sign = np.where(np.arange(steps.size) % 2 == 0, 1.0, -1.0)
    if theta is not None:
        shifts = np.vstack([np.zeros(2 * len(ISF_HARMONICS)), np.cumsum(sign[:, None] * _isf_waves(theta), axis=0)])
        columns += list(shifts[behind].T)
    for group in range(1, ISF_GROUPS):
        member = (groups == group).astype(float)
        columns += [member, member * state]
    columns.append(np.ones(times.size))
    return np.column_stack(columns)


def isf_fit(edges, groups, references, steps, lag):
    """The ring's phase-dependent answer to tune steps, as the loop model takes it.

    edges and groups: the times of the taps' edges from ISF_FROM and each one's group,
    0 to 15, group 0 being ph0's rising edge; references: the times at which sampler 0's
    input difference rises through zero, the origin of the model's phase; steps: the
    times of the tune steps, the first one from level 0 to level 1; lag: the model's tune
    lag in seconds.

    The model scales the tune part of the ring's frequency by 1 + a cos(pi (theta - phi)),
    theta the ring's phase in steps, after the lag. A step of df at phase theta_k then shifts
    the phase for good by 16 a df / (w sqrt(1 + (w lag)^2)) cos(pi (theta_k - phi) + pi / 2
    + atan(w lag)) steps, w = 16 pi f, which the fit of the first harmonic is turned into.
    """
    edges, groups = np.asarray(edges, dtype=float), np.asarray(groups)
    order = np.argsort(edges, kind="stable")
    edges, groups = edges[order], groups[order]
    cycles = np.zeros(edges.size)
    for group in range(ISF_GROUPS):
        member = groups == group
        if member.sum() < 8:
            raise BlockError(f"vco_isf: {member.sum()} edges in group {group}")
        cycles[member] = np.arange(member.sum())
    keep = np.ones(edges.size, dtype=bool)
    for step in steps:
        keep &= ~((edges >= step) & (edges < step + ISF_SETTLE))
    edges, groups, cycles = edges[keep], groups[keep], cycles[keep]

    theta = None
    for _ in range(3):
        matrix = _isf_columns(edges, groups, steps, theta)
        solution = np.linalg.lstsq(matrix, cycles, rcond=None)[0]

        def phase(times):
            return _isf_columns(np.asarray(times, dtype=float), np.zeros(len(times), dtype=int), steps, theta) @ solution
        origin = phase(references)
        origin = float(np.mean(_wrap(360.0 * (origin - origin[0])) / 360.0) + origin[0])
        theta = 16.0 * ((phase(steps) - origin) % 1.0)
    residual = 16.0 * float(np.std(cycles - matrix @ solution))
    if residual > ISF_MAX_RESIDUAL_STEPS:
        raise BlockError(f"vco_isf: the fit leaves {residual:.4f} steps rms")
    spread = np.linalg.svd(_isf_waves(theta), compute_uv=False)
    if spread[-1] * ISF_MAX_CONDITION < spread[0]:
        raise BlockError(f"vco_isf: the steps fall at phases that leave the harmonics of the ring apart "
                         f"(condition {spread[0] / max(spread[-1], 1e-300):.3g})")

    low, high = solution[0], solution[1]
    shift = 16.0 * (high - low)
    fitted = 16.0 * solution[3:3 + 2 * len(ISF_HARMONICS)].reshape(-1, 2)
    first = fitted[ISF_HARMONICS.index(ISF_MODEL_HARMONIC)]
    others = [float(np.hypot(*pair)) for harmonic, pair in zip(ISF_HARMONICS, fitted) if harmonic != ISF_MODEL_HARMONIC]
    amplitude = float(np.hypot(*first))
    angle = math.atan2(first[1], first[0])
    if shift < 0:
        angle += math.pi
    rate = 16.0 * math.pi * 0.5 * (low + high)
    return {
        "vco_isf": float(amplitude * rate * math.sqrt(1.0 + (rate * lag) ** 2) / abs(shift)),
        "vco_isf_phase_steps": float(((angle + 0.5 * math.pi + math.atan(rate * lag)) / math.pi) % 2.0),
        "isf_pp_steps": 2.0 * amplitude,
        "isf_others_steps": float(np.sqrt(np.sum(np.square(others)))),
        "isf_residual_steps": residual,
        "isf_step_hz": float(high - low),
    }


def vco_isf(blocks, code, lag, vdd):
    """The ring's phase-dependent answer to a step of one NRZ code, at the code of vco_kv."""
    blocks.run("vco_isf", includes=[_code_parameters(blocks.folder, code), _quantizer_network(blocks.netlist, blocks.folder),
                                    _isf_steps(blocks.folder)])
    names, data = _finite_table(blocks.folder / "vco_isf.dat")
    time = data[:, 0]
    if time[-1] < ISF_END - 1e-9:
        raise BlockError(f"vco_isf: the run ends at {time[-1] * 1e9:.0f} ns")
    edges, groups = [], []
    for tap in range(ISF_GROUPS // 2):
        times, senses = _level_crossings(time, _column(names, data, f"ph{tap}"), 0.5 * vdd)
        inside = times >= ISF_FROM
        edges.append(times[inside])
        groups.append(2 * tap + (senses[inside] < 0))
    difference = _column(names, data, "direct0") - _column(names, data, "direct0b")
    times, senses = _level_crossings(time, difference, 0.0)
    references = times[(senses > 0) & (times >= ISF_FROM)]
    return isf_fit(np.concatenate(edges), np.concatenate(groups), references, ISF_STEPS, lag)


def _isf_steps(folder):
    """An include with the deck's tune steps: one nrz unit steered between the tune nodes at ISF_STEPS, 0.3 ns edges."""
    levels = {"p": (0.0, ISF_STEP), "n": (ISF_STEP, 0.0)}
    lines = []
    for side, (low, high) in levels.items():
        points = [(0.0, low)]
        for index, step in enumerate(ISF_STEPS):
            before, after = (low, high) if index % 2 == 0 else (high, low)
            points += [(step, before), (step + 0.3e-9, after)]
        text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        lines.append(f"istep_{side} tune_{side} 0 pwl({text})")
    path = Path(folder) / "vco_isf_steps.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# vco phase noise: model/decks/tune_noise.sp
PHASE_NOISE_OFFSET_HZ = 1e6


def phase_noise_dbc(frequency_noise, offset=PHASE_NOISE_OFFSET_HZ):
    """White-FM phase noise L(offset) in dBc/Hz of a one-sided frequency noise in Hz2/Hz."""
    if not frequency_noise > 0:
        raise BlockError(f"frequency noise {frequency_noise} Hz2/Hz is not above zero")
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


def _band_mean(frequency, density, band=BAND, exponent=0):
    """Mean of a density over the band, weighted by frequency to `power`, its ends
    interpolated between the sweep's points."""
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise BlockError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span {band} Hz")
    inside = (frequency > band[0]) & (frequency < band[1])
    x = np.concatenate([[band[0]], frequency[inside], [band[1]]])
    weight = x ** exponent
    y = np.interp(x, frequency, density) * weight

    def integral(values):
        return np.sum(np.diff(x) * (values[1:] + values[:-1]) / 2)

    return float(integral(y) / integral(weight))


def bias_diodes(netlist):
    """Instance names, in lower case, of the vco's pbias and nbias diodes in the netlist."""
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt\s+vco\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BlockError(f"tune_noise: no subcircuit vco in {netlist}")
    diodes = {}
    for line in found.group(0).lower().split("\n"):
        words = line.split()
        if len(words) > 4 and words[0].startswith("x") and words[1] == words[2] and words[1] in ("pbias", "nbias"):
            diodes.setdefault(words[1], []).append(words[0])
    if sorted(diodes) != ["nbias", "pbias"] or any(len(names) != 1 for names in diodes.values()):
        raise BlockError(f"tune_noise: bias diodes of the vco {diodes}, one on pbias and one on nbias expected")
    return [diodes["pbias"][0], diodes["nbias"][0]]


def tune_noise(blocks, code, kv_current, kv_frequency, temperature):
    """VCO phase noise from the tune-path current noise and an estimate of the ring's own devices.

    Tune current noise enters behind the first integrator, so the loop shapes
    it like input noise times f; the white-FM level that gives the same in-band
    error is its band mean weighted by f squared. The ring's sources copy the
    pbias diode and its sinks the nbias diode, each an eighth of the diode at
    its current density, and each of the 16 sets one half-delay. Their own
    noise then moves the frequency as much as the two diodes' noise does, which
    .noise gives, so it is counted once more.
    """
    output = blocks.run("tune_noise", includes=[_code_parameters(blocks.folder, code)])

    # the vco's reference resistor alone must make its thermal noise in .noise
    resistance = one(output, "resistor_ohm", "tune_noise")
    resistor_noise(output, "tune_noise", temperature, resistance)

    names, table = read_raw(blocks.folder / "tune_noise.raw")
    frequency = table[:, names.index("frequency")]
    gain = table[:, names.index("onoise_spectrum")] / table[:, names.index("inoise_spectrum")]
    diodes = [f"xvco.{name}" for name in bias_diodes(blocks.netlist)]
    groups = dict.fromkeys(("summer", "minor_dacs", "vco", "bias", "resistors", "diodes"), 0.0)
    owners = {"xsum": "summer", "xnrz": "minor_dacs", "xrz": "minor_dacs", "xvco": "vco", "xbias": "bias"}
    total = np.zeros(frequency.size)
    for index, name in enumerate(names):
        if not _DEVICE.match(name):
            continue
        power = table[:, index] ** 2 / gain ** 2
        total += power
        parts = name.split(".")
        owner = parts[2] if parts[1] == "m" else parts[1]
        share = _band_mean(frequency, power, exponent=2)
        if owner in owners:
            groups[owners[owner]] += share
        if name.startswith("onoise_r.") and owner in ("xsum", "xvco"):
            groups["resistors"] += share
        if any(name.startswith(f"onoise.m.{diode}.") for diode in diodes):
            groups["diodes"] += share
    check = np.sum(total * gain ** 2) / np.sum(table[:, names.index("onoise_spectrum")] ** 2)
    if not 0.98 < check < 1.02:
        raise BlockError(f"tune_noise: device contributions add up to {check:.3f} of the total")
    if not groups["resistors"] > 0:
        raise BlockError("tune_noise: the poly resistors of the summer and the vco make no noise in .noise")
    if not groups["diodes"] > 0:
        raise BlockError(f"tune_noise: no noise from the bias diodes {diodes}")

    current_noise = _band_mean(frequency, total, exponent=2)
    kv = loop.kv_slope(kv_current, kv_frequency)
    return {
        "vco_phase_noise_dbc": phase_noise_dbc(kv ** 2 * (current_noise + groups["diodes"])),
        "tune_phase_noise_dbc": phase_noise_dbc(kv ** 2 * current_noise),
        "ring_phase_noise_dbc": phase_noise_dbc(kv ** 2 * groups["diodes"]),
        "tune_noise_a2_per_hz": current_noise,
        "shares": {name: value / current_noise for name, value in groups.items()},
        "resistor_ohm": resistance,
    }
