"""Bench model_sndr: block simulations at this corner and sample, then the loop model's SNDR."""
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    __package__ = "model"

from model import blocks, loop, measure, parameters, spectrum  # noqa: E402

CLOCKS = 65536
LEVEL_DBFS = -6.0

# parameters that no block run sets yet, and why
NOMINAL_NOTES = {
    "cvg_f": "virtual-ground capacitance per side, wire and dac estimate",
    "ota_swing_v": "ota output range, from the summer_dc ramp limits",
}


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise blocks.BlockError(f"{name} is not set; the bench runs under signoff")
    return value


def summer_amplitude(im2, gsum):
    """Integrator output amplitude, in volts, that carries the test tone in band.

    In band the summer's current cancels that of the NRZ minor DAC, 16 Im2 per volt of input.
    """
    return 16 * im2 * measure.FULL_SCALE_V * 10 ** (LEVEL_DBFS / 20) / gsum


def build(folder):
    """Parameters of this corner and sample, and the lines that say where each came from."""
    runs = blocks.Blocks(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder)
    temperature = float(environment("SIGNOFF_TEMP"))
    chosen = parameters.nominal()
    figures = {}
    notes = []

    units = blocks.dac_units(runs)
    chosen.update(iu_a=units["iu_a"], rin_ohm=units["rin_ohm"], cint_f=units["cint_f"], dac_delay=units["dac_delay"],
                  dac_rise_charge_c=units["dac_rise_charge_c"], dac_fall_charge_c=units["dac_fall_charge_c"])
    figures["iu_mean_ua"] = sum(units["iu_a"]) / len(units["iu_a"]) * 1e6
    figures["iu_spread_pct"] = (max(units["iu_a"]) - min(units["iu_a"])) / (figures["iu_mean_ua"] * 1e-6) * 100
    figures["rin_kohm"] = units["rin_ohm"] / 1e3
    figures["cint_pf"] = units["cint_f"] * 1e12
    figures["dac_delay_t"] = units["dac_delay"]
    # referred to the input at zero input, where each unit rises and falls once every two clocks
    asymmetry = [rise + fall for rise, fall in zip(units["dac_rise_charge_c"], units["dac_fall_charge_c"])]
    figures["dac_asymmetry_mv"] = 8 * max(abs(value) for value in asymmetry) * units["rin_ohm"] * chosen["fs_hz"] / 2 * 1e3
    notes.append("main-dac charge errors in 1e-18 C, rise then fall: " + ", ".join(
        f"{rise * 1e18:.0f} {fall * 1e18:.0f}" for rise, fall in zip(units["dac_rise_charge_c"], units["dac_fall_charge_c"])))

    summer = blocks.summer_minor(runs)
    chosen.update({name: summer[name] for name in ("gsum_a_per_v", "summer_bound_a", "summer_input_v",
                                                     "summer_current_a", "im2_a", "im0_a")})
    figures["gsum_ua_per_v"] = summer["gsum_a_per_v"] * 1e6
    figures["drive_bound_k2"] = summer["summer_bound_a"] / (2 * summer["im2_a"])
    figures["summer_hd3_db"] = blocks.harmonic_db(summer["summer_input_v"], summer["summer_current_a"],
                                                  summer_amplitude(summer["im2_a"], summer["gsum_a_per_v"]))
    figures["im2_ua"] = summer["im2_a"] * 1e6
    figures["im0_ua"] = summer["im0_a"] * 1e6

    front = blocks.front_noise(runs, temperature, units["rin_ohm"])
    chosen.update(ota_gain_db=front["ota_gain_db"], ota_gbw_hz=front["ota_gbw_hz"],
                  input_noise_v2_per_hz=front["input_noise_v2_per_hz"])
    figures["ota_gain_db"] = front["ota_gain_db"]
    figures["ota_gbw_mhz"] = front["ota_gbw_hz"] / 1e6
    figures["input_noise_nv"] = math.sqrt(front["input_noise_v2_per_hz"]) * 1e9
    notes.append("input noise is an estimate: .noise of the front end held at one operating point, "
                 "without the summer, sampler and flicker of the running dac; ngspice has no periodic noise analysis")
    notes.append(f"input noise with the held dac's logic and shared references kept would be "
                 f"{math.sqrt(front['held_noise_v2_per_hz']) * 1e9:.1f} nV/rtHz; Rin alone gives "
                 f"{math.sqrt(front['rin_thermal_v2_per_hz']) * 1e9:.1f} nV/rtHz")

    vco = blocks.vco_kv(runs)
    chosen.update(kv_current_a=vco["kv_current_a"], kv_frequency_hz=vco["kv_frequency_hz"], tune_lag_s=vco["tune_lag_s"])
    figures["tune_lag_ns"] = vco["tune_lag_s"] * 1e9
    notes.append("tune step delays in ns, rising then falling: " + " ".join(f"{delay * 1e9:.2f}" for delay in vco["tune_delays_s"]))
    notes.append(f"vco at code {vco['vco_code']}, kv table " + ", ".join(
        f"{current * 1e6:.1f} uA {frequency / 1e6:.3f} MHz"
        for current, frequency in zip(vco["kv_current_a"], vco["kv_frequency_hz"])))

    quantizer = blocks.samplers(runs, vco["vco_code"], float(environment("SIGNOFF_VDD")))
    chosen.update({name: quantizer[name] for name in ("thresholds_rise_steps", "thresholds_fall_steps")})
    figures.update({name: quantizer[name] for name in ("threshold_error_deg", "folded_error_deg", "sampler_offset_mv",
                                                        "sampler_hysteresis_mv", "sampler_strays", "offset_shift_deg")})
    notes.append("sampler thresholds from the flip levels of eight samplers after forced decisions and the vco through the "
                 "quantizer's input network, another mismatch draw of the vco than vco_kv's; kickback and aperture are left out")
    isf = blocks.vco_isf(runs, vco["vco_code"], vco["tune_lag_s"], float(environment("SIGNOFF_VDD")))
    chosen.update(vco_isf=isf["vco_isf"], vco_isf_phase_steps=isf["vco_isf_phase_steps"])
    figures.update({name: isf[name] for name in ("vco_isf", "vco_isf_phase_steps", "isf_pp_steps", "isf_others_steps")})
    notes.append(f"ring's answer to a step of one nrz code: {isf['isf_pp_steps']:.4f} steps peak to peak once an edge interval, "
                 f"the other harmonics of the ring's frequency {isf['isf_others_steps']:.4f} steps together, fit residual "
                 f"{isf['isf_residual_steps']:.4f} steps rms; the model takes the one of the edge interval alone")
    noise = blocks.tune_noise(runs, vco["vco_code"], vco["kv_current_a"], vco["kv_frequency_hz"], temperature)
    chosen["vco_phase_noise_dbc"] = noise["vco_phase_noise_dbc"]
    figures.update({name: noise[name] for name in ("vco_phase_noise_dbc", "tune_phase_noise_dbc", "ring_phase_noise_dbc")})
    notes.append("vco phase noise is an estimate: white FM from .noise of the tune path held at one operating point, "
                 "band mean over 1 kHz to 500 kHz weighted by f^2, plus the ring's own devices counted as its two bias "
                 "diodes; ngspice has no periodic noise analysis")

    for name, reason in NOMINAL_NOTES.items():
        notes.append(f"{name} is nominal: {reason}")
    return parameters.validate(chosen), figures, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    seed = int(seed_text) if seed_text.strip() else 1
    try:
        chosen, figures, notes = build(folder)
    except (blocks.BlockError, parameters.ParameterError, OSError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        return 1
    with open(folder / "model_parameters.json", "w") as handle:
        json.dump(chosen, handle, indent=1)

    result = measure.run(chosen, CLOCKS, seed, LEVEL_DBFS, keep_codes=True)
    coefficients = loop.coefficients(chosen)
    for line in notes:
        print(f"note: {line}")
    print(f"note: noise seed {seed}, {CLOCKS} clocks after {measure.SETTLE_CLOCKS}, tone {result['tone_hz'] / 1e3:.2f} kHz at {LEVEL_DBFS:g} dBFS")
    for name in ("k1", "k2", "k0", "kvi_per_ua"):
        print(f"{name} = {coefficients[name]:.5g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for name in ("sndr_db", "sqnr_db", "hd2_db", "hd3_db", "peak_phase_error_steps", "slips"):
        if math.isfinite(result[name]):
            print(f"{name} = {result[name]:.5g}")
        else:
            print(f"note: {name} has nothing in its bins")
    frequency, level = spectrum.density(result["codes"], chosen["fs_hz"])
    keep = (frequency > 0) & (frequency <= 2 * measure.BAND_HZ)
    np.savetxt(folder / "spectrum.dat", np.column_stack([frequency[keep], level[keep]]),
               header="frequency level_dbfs", comments="", fmt="%.6g")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
