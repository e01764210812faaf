"""Block parameters of the loop model, their nominal values and their checks."""
import json
import math

import numpy as np

UNITS = 8
THRESHOLDS = 16
MINIMUM_SUMMER_POINTS = 5


class ParameterError(ValueError):
    pass


def _nominal_kv_table():
    # straight line at Kvi 0.0202 per uA, held at 0.3 and 1.7 of the centre frequency
    f0 = 12.5e6
    kvi = 0.0202e6
    currents = np.linspace(-0.7 / kvi, 0.7 / kvi, 15)
    return [float(value) for value in currents], [float(f0 * (1 + kvi * value)) for value in currents]


_KV_CURRENT, _KV_FREQUENCY = _nominal_kv_table()
_GSUM = 32.2e-6
_SUMMER_BOUND = 3.95 * 2 * 4.375e-6


def clipped_summer_table(gsum):
    # straight line at gsum, clipped at the bound, with points on the clip corners and at +-1.6 V
    corner = _SUMMER_BOUND / gsum
    inputs = np.linspace(-corner, corner, 15)
    currents = gsum * inputs
    currents[0], currents[-1] = -_SUMMER_BOUND, _SUMMER_BOUND
    inputs = [-1.6] + [float(value) for value in inputs] + [1.6]
    currents = [-_SUMMER_BOUND] + [float(value) for value in currents] + [_SUMMER_BOUND]
    return inputs, currents


_SUMMER_INPUT, _SUMMER_CURRENT = clipped_summer_table(_GSUM)

NOMINAL = {
    "fs_hz": 50e6,
    "rin_ohm": 5000.0,
    "cint_f": 4.5e-12,
    "cvg_f": 0.25e-12,
    "ota_gain_db": 66.0,
    "ota_gbw_hz": 100e6,
    "ota_swing_v": 1.5,
    "gsum_a_per_v": _GSUM,
    "summer_bound_a": _SUMMER_BOUND,
    "summer_input_v": _SUMMER_INPUT,
    "summer_current_a": _SUMMER_CURRENT,
    "iu_a": [12.5e-6] * UNITS,
    # dac_asymmetry at tt and 27 C without mismatch, taken about the mean edge, 0.521 T after the clock's rising edge
    "dac_rise_charge_c": [1.4e-17, 1.4e-17, 1.2e-17, 1.2e-17, 3.5e-17, 3.5e-17, 3.5e-17, 3.5e-17],
    "dac_fall_charge_c": [2.2e-17, 2.3e-17, 2.2e-17, 2.2e-17, 2.7e-17, 2.5e-17, 2.6e-17, 2.5e-17],
    "dac_delay": 0.52,
    "im2_a": 4.375e-6,
    "im0_a": 5e-6,
    "rz_start": 0.5,
    "rz_end": 1.0,
    "kv_current_a": _KV_CURRENT,
    "kv_frequency_hz": _KV_FREQUENCY,
    "tune_lag_s": 4e-9,
    # model/decks/vco_isf.sp at tt, 27 C and vco_kv's code 16 without mismatch: the tune part
    # of the ring's frequency scaled by 1 + a cos(pi (theta - phi)), theta its phase in steps
    "vco_isf": 0.494,
    "vco_isf_phase_steps": 1.058,
    "thresholds_rise_steps": [float(k) for k in range(UNITS)],
    "thresholds_fall_steps": [float(k + 8) for k in range(UNITS)],
    "input_noise_v2_per_hz": 3.3e-16,
    "vco_phase_noise_dbc": -120.0,
    "vco_phase_noise_offset_hz": 1e6,
    "substeps": 16,
}

# fields that may be infinite: an ideal ota
_MAY_BE_INFINITE = {"ota_gain_db", "ota_gbw_hz", "ota_swing_v", "summer_bound_a"}
_LISTS = {
    "iu_a": UNITS,
    "dac_rise_charge_c": UNITS,
    "dac_fall_charge_c": UNITS,
    "thresholds_rise_steps": UNITS,
    "thresholds_fall_steps": UNITS,
}
_POSITIVE = {
    "fs_hz", "rin_ohm", "cint_f", "ota_gain_db", "ota_gbw_hz", "ota_swing_v", "gsum_a_per_v",
    "summer_bound_a", "vco_phase_noise_offset_hz",
}
_NOT_NEGATIVE = {"cvg_f", "im2_a", "im0_a", "tune_lag_s", "input_noise_v2_per_hz"}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if math.isnan(value) or (math.isinf(value) and name not in _MAY_BE_INFINITE):
        raise ParameterError(f"{name} must be finite, not {value!r}")
    return value


def _numbers(name, value, length=None):
    if not isinstance(value, (list, tuple)):
        raise ParameterError(f"{name} must be a list of numbers, not {value!r}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{name} must hold {length} numbers, not {len(value)}")
    return [_number(f"{name}[{index}]", item) for index, item in enumerate(value)]


def validate(raw):
    """A checked copy of a parameter dict; every field of NOMINAL is required and no other."""
    if not isinstance(raw, dict):
        raise ParameterError(f"parameters must be a dict, not {type(raw).__name__}")
    missing = sorted(set(NOMINAL) - set(raw))
    unknown = sorted(set(raw) - set(NOMINAL))
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")

    checked = {}
    for name, value in raw.items():
        if name == "substeps":
            if isinstance(value, bool) or not isinstance(value, int) or not 4 <= value <= 256:
                raise ParameterError(f"substeps must be a whole number from 4 to 256, not {value!r}")
            checked[name] = value
        elif name in _LISTS:
            checked[name] = _numbers(name, value, _LISTS[name])
        elif name in ("kv_current_a", "kv_frequency_hz", "summer_input_v", "summer_current_a"):
            checked[name] = _numbers(name, value)
        else:
            checked[name] = _number(name, value)

    for name in _POSITIVE:
        if not checked[name] > 0:
            raise ParameterError(f"{name} must be above zero, not {checked[name]}")
    for name in _NOT_NEGATIVE:
        if checked[name] < 0:
            raise ParameterError(f"{name} must not be negative, not {checked[name]}")
    if not all(value > 0 for value in checked["iu_a"]):
        raise ParameterError("every main-DAC unit current must be above zero")

    current, frequency = checked["kv_current_a"], checked["kv_frequency_hz"]
    if len(current) < 2 or len(current) != len(frequency):
        raise ParameterError("kv_current_a and kv_frequency_hz must be of one length, two points or more")
    if not all(b > a for a, b in zip(current, current[1:])):
        raise ParameterError("kv_current_a must rise strictly")
    if not all(value > 0 for value in frequency):
        raise ParameterError("kv_frequency_hz must be above zero")
    if not current[0] <= 0 <= current[-1]:
        raise ParameterError("the Kv table must span zero tune current")

    inputs, currents = checked["summer_input_v"], checked["summer_current_a"]
    if len(inputs) < MINIMUM_SUMMER_POINTS or len(inputs) != len(currents):
        raise ParameterError(f"summer_input_v and summer_current_a must be of one length, {MINIMUM_SUMMER_POINTS} points or more")
    if not all(b > a for a, b in zip(inputs, inputs[1:])):
        raise ParameterError("summer_input_v must rise strictly")
    if not inputs[0] < 0 < inputs[-1]:
        raise ParameterError("the summer table must span zero input")

    if not 0 < checked["dac_delay"] < 1:
        raise ParameterError("dac_delay is a share of the clock period, between 0 and 1")
    if not 0 <= checked["rz_start"] < checked["rz_end"] <= 1:
        raise ParameterError("rz_start and rz_end must lie in order within one clock")
    if not 0 <= checked["vco_isf"] < 1:
        raise ParameterError(f"vco_isf scales the tune sensitivity by 1 plus or minus itself, so it lies from 0 to 1, not {checked['vco_isf']}")
    checked["vco_isf_phase_steps"] %= 2.0
    if checked["vco_phase_noise_dbc"] > -40:
        raise ParameterError("vco_phase_noise_dbc above -40 dBc/Hz is no ring oscillator in lock")
    return checked


def load(path):
    """Parameters from a JSON file; anything unreadable raises ParameterError."""
    try:
        with open(path) as handle:
            raw = json.load(handle)
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from error
    return validate(raw)


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(validate(parameters), handle, indent=1)
        handle.write("\n")


def nominal():
    return validate(json.loads(json.dumps(NOMINAL)))
