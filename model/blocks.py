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
        output = log.read_text(errors="replace")
        found = _ERROR.search(output)
        if done.returncode != 0 or found:
            reason = found.group(0).strip() if found else f"exit code {done.returncode}"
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


def dac_units(blocks):
    output = blocks.run("dac_units")
    levels = values(output, "dac_level")
    if [int(level[0]) for level in levels] != list(range(9)):
        raise BlockError(f"dac_units: levels {levels}")
    currents = []
    for unit in range(8):
        # one more unit leaves vgn for vgp, so the two holding sources move by one unit in opposite senses
        step_p = levels[unit + 1][1] - levels[unit][1]
        step_n = levels[unit + 1][2] - levels[unit][2]
        if step_p * step_n >= 0 or abs(abs(step_p) - abs(step_n)) > 0.02 * abs(step_n):
            raise BlockError(f"dac_units: unit {unit} moved vgp by {step_p:.4g} A and vgn by {step_n:.4g} A")
        currents.append((abs(step_p) + abs(step_n)) / 2)
    if not all(5e-6 < current < 25e-6 for current in currents):
        raise BlockError(f"dac_units: unit currents {currents} A")
    return {"iu_a": currents, "rin_ohm": one(output, "rin_ohm", "dac_units"), "cint_f": one(output, "cint_f", "dac_units")}


def summer_minor(blocks):
    output = blocks.run("summer_minor")
    points = {round(point[0], 4): point[1] - point[2] for point in values(output, "summer_point")}
    if len(points) != 4:
        raise BlockError(f"summer_minor: summer points {points}")
    inputs = sorted(points)
    gsum = (points[0.05] - points[-0.05]) / 0.1
    bound = (abs(points[inputs[0]]) + abs(points[inputs[-1]])) / 2
    return {
        "gsum_a_per_v": gsum,
        "summer_bound_a": bound,
        "im2_a": one(output, "im2_a", "summer_minor"),
        "im0_a": one(output, "im0_a", "summer_minor"),
    }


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


def front_noise(blocks, temperature, rin):
    output = blocks.run("front_noise", includes=["spice/integrator.spice"])
    figures = {"ota_gain_db": one(output, "ota_gain_db", "front_noise"),
               "ota_gbw_hz": one(output, "ota_gbw_hz", "front_noise")}

    # the kit's res_high_po must make its thermal noise in .noise, or the estimate means nothing
    resistor = one(output, "resistor_noise_v2_per_hz", "front_noise")
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * rin
    if not 0.8 < resistor / thermal < 1.25:
        raise BlockError(f"front_noise: res_high_po gave {resistor:.3g} V2/Hz in .noise against 4kTR {thermal:.3g}")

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


# tune levels of model/decks/vco_kv.sp: start and end of each, in seconds
KV_LEVELS = ((0, 800e-9), (805e-9, 1350e-9), (1355e-9, 1800e-9), (1805e-9, 2200e-9),
             (2205e-9, 2600e-9), (2605e-9, 3000e-9), (3005e-9, 3400e-9))
KV_SETTLE = 100e-9


def vco_kv(blocks):
    output = blocks.run("vco_kv")
    code = one(output, "vco_code", "vco_kv")
    names, data = _table(blocks.folder / "vco_kv.dat")
    time = data[:, 0]
    phase = data[:, names.index("v(xvco.a0)") if "v(xvco.a0)" in names else names.index("xvco.a0")]
    difference = data[:, names.index("i(vtune_n)")] - data[:, names.index("i(vtune_p)")]
    crossings = rising_crossings(time, phase, 0.9, 0.6)
    table = []
    for start, end in KV_LEVELS:
        edges = crossings[(crossings >= start + KV_SETTLE) & (crossings <= end)]
        if edges.size < 2:
            raise BlockError(f"vco_kv: {edges.size} edges in the level from {start * 1e9:.0f} ns")
        inside = (time >= start + KV_SETTLE) & (time <= end)
        table.append((float(np.mean(difference[inside])), (edges.size - 1) / (edges[-1] - edges[0])))
    table.sort()
    return {"kv_current_a": [point[0] for point in table], "kv_frequency_hz": [point[1] for point in table],
            "vco_code": int(code)}


def _table(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise BlockError(f"{path}: {data.shape} values against {len(names)} names")
    return names, data
