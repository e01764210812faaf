"""Clock-by-clock model of the converter loop, time in seconds and phase in 22.5 degree steps."""
import math

import numpy as np
from numba import njit
from scipy.linalg import expm

STEPS = 16
LOCK_RATE = 4
# reference delay of each bit in clocks: bit 0 takes ra, bits 1 to 4 rb, bits 5 to 7 ran
REFERENCE_DELAY = np.array([0, 1, 1, 1, 1, 2, 2, 2], dtype=np.int64)
REFERENCE_PHASE = 2
# with these references the code is 4 where the phase leads 4 n by 4.5 steps
LOCK_PHASE = 4.5


def integrator_matrices(parameters, length):
    """State update of the integrator over `length` seconds with its input current held.

    The state is the half-circuit virtual ground g and OTA output y (the output
    differential is -2 y). The OTA has one pole: dy/dt = wp (-A0 g - y).
    """
    cint, cvg, rin = parameters["cint_f"], parameters["cvg_f"], parameters["rin_ohm"]
    gain = 10 ** (parameters["ota_gain_db"] / 20)
    gbw = 2 * math.pi * parameters["ota_gbw_hz"]
    if math.isinf(gain) or math.isinf(gbw):
        # ideal ota: g stays at zero and all of the current charges cint
        if not (math.isinf(gain) and math.isinf(gbw)):
            raise ValueError("an ideal OTA needs both ota_gain_db and ota_gbw_hz infinite")
        phi = np.array([[0.0, 0.0], [0.0, 1.0]])
        gamma = np.array([0.0, -length / cint])
        kick = np.array([0.0, -1.0 / cint])
        return phi, gamma, kick

    pole = gbw / gain
    total = cint + cvg
    system = np.array([
        [(-1.0 / rin - cint * pole * gain) / total, -cint * pole / total],
        [-pole * gain, -pole],
    ])
    drive = np.array([1.0 / total, 0.0])
    # exact hold-input discretisation through the augmented exponential
    augmented = np.zeros((3, 3))
    augmented[:2, :2] = system * length
    augmented[:2, 2] = drive * length
    exponential = expm(augmented)
    kick = np.array([1.0 / total, 0.0])
    return exponential[:2, :2].copy(), exponential[:2, 2].copy(), kick


def clock_segments(parameters):
    """Start, end and substep count of each piece of the clock between DAC events."""
    events = sorted({0.0, parameters["rz_start"], parameters["dac_delay"], parameters["rz_end"], 1.0})
    starts, ends, counts = [], [], []
    for start, end in zip(events, events[1:]):
        if end - start < 1e-9:
            continue
        starts.append(start)
        ends.append(end)
        counts.append(max(1, int(round(parameters["substeps"] * (end - start)))))
    return np.array(starts), np.array(ends), np.array(counts, dtype=np.int64)


@njit(cache=True)
def _sample(theta, rise, fall, q):
    for k in range(rise.shape[0]):
        width = (fall[k] - rise[k]) % STEPS
        q[k] = 1 if (theta - rise[k]) % STEPS < width else 0


@njit(cache=True)
def _reference(clock, k):
    return 1 if (LOCK_RATE * (clock - REFERENCE_DELAY[k]) + REFERENCE_PHASE) % STEPS < STEPS // 2 else 0


@njit(cache=True)
def _frequency(current, table_current, table_frequency):
    return np.interp(current, table_current, table_frequency)


@njit(cache=True)
def _modulated(rate, centre, isf, theta, isf_phase):
    """Frequency with the tune part of it scaled by the ring's phase-dependent sensitivity."""
    return centre + (rate - centre) * (1.0 + isf * math.cos(math.pi * (theta - isf_phase)))


@njit(cache=True)
def _lag(start, level, slope, lag, time):
    """Lagged tune current after `time` for an input level + slope t."""
    if lag <= 0.0:
        return level + slope * time
    settled = level + slope * (time - lag)
    return settled + (start - level + slope * lag) * math.exp(-time / lag)


@njit(cache=True)
def _run(vin, phase_noise, period, rin, iu, rise_charge, fall_charge, im2, im0,
         summer_input, summer_current, swing, lag, table_current, table_frequency, rise, fall,
         seg_start, seg_end, seg_count, seg_dac_new, seg_rz, dac_event_seg,
         phi, gamma, kick, start_error, isf, isf_phase):
    clocks = vin.shape[0]
    units = iu.shape[0]
    codes = np.empty(clocks, dtype=np.int64)
    counts = np.empty(clocks, dtype=np.int64)
    errors = np.empty(clocks)
    g = 0.0
    y = 0.0
    tune = 0.0
    theta = LOCK_PHASE + start_error
    q = np.zeros(units, dtype=np.int64)
    previous = np.zeros(units, dtype=np.int64)
    toggled = np.zeros(units, dtype=np.int64)
    old = np.zeros(units, dtype=np.int64)
    new = np.zeros(units, dtype=np.int64)
    for k in range(units // 2):
        old[k] = 1
    _sample(theta - LOCK_RATE, rise, fall, previous)
    lock = 0
    slips = 0
    peak = 0.0
    centre = _frequency(0.0, table_current, table_frequency)

    for clock in range(clocks):
        theta += phase_noise[clock]

        # sample, xor with the reference, count toggles
        _sample(theta, rise, fall, q)
        code = 0
        count = 0
        for k in range(units):
            new[k] = q[k] ^ _reference(clock, k)
            code += new[k]
            toggled[k] = q[k] ^ previous[k]
            count += toggled[k]
            previous[k] = q[k]
        codes[clock] = code
        counts[clock] = count

        # phase error against the nearest lock point
        error = theta - (LOCK_RATE * clock + LOCK_PHASE)
        errors[clock] = error
        if error - STEPS * lock > STEPS / 2 or error - STEPS * lock < -STEPS / 2:
            lock = int(math.floor(error / STEPS + 0.5))
            slips += 1
        if abs(error - STEPS * lock) > peak:
            peak = abs(error - STEPS * lock)

        rz_sum = 0.0
        for k in range(units):
            rz_sum += 2 * toggled[k] - 1

        for segment in range(seg_start.shape[0]):
            bits = new if seg_dac_new[segment] else old

            # charge errors of the units that switch at this edge
            if segment == dac_event_seg:
                for k in range(units):
                    if new[k] != old[k]:
                        charge = rise_charge[k] if new[k] else fall_charge[k]
                        g -= 0.5 * charge * kick[0]
                        y -= 0.5 * charge * kick[1]

            dac = 0.0
            nrz = 0.0
            for k in range(units):
                dac += (bits[k] - 0.5) * iu[k]
                nrz += 2 * bits[k] - 1
            minor = -im2 * nrz
            if seg_rz[segment]:
                minor -= im0 * rz_sum
            current = vin[clock] / (2.0 * rin) - dac

            h = (seg_end[segment] - seg_start[segment]) * period / seg_count[segment]
            summed_end = np.interp(-2.0 * y, summer_input, summer_current)
            for _ in range(seg_count[segment]):
                summed_start = summed_end
                g_next = phi[segment, 0, 0] * g + phi[segment, 0, 1] * y + gamma[segment, 0] * current
                y = phi[segment, 1, 0] * g + phi[segment, 1, 1] * y + gamma[segment, 1] * current
                g = g_next
                y = min(max(y, -0.5 * swing), 0.5 * swing)
                summed_end = np.interp(-2.0 * y, summer_input, summer_current)

                # lagged tune current and the phase it gives, simpson over the substep
                level = summed_start + minor
                slope = (summed_end - summed_start) / h
                if lag <= 0.0:
                    tune = level
                middle = _lag(tune, level, slope, lag, 0.5 * h)
                end = _lag(tune, level, slope, lag, h)
                start_rate = _frequency(tune, table_current, table_frequency)
                middle_rate = _frequency(middle, table_current, table_frequency)
                end_rate = _frequency(end, table_current, table_frequency)
                if isf != 0.0:
                    advance = STEPS * centre * h
                    start_rate = _modulated(start_rate, centre, isf, theta, isf_phase)
                    middle_rate = _modulated(middle_rate, centre, isf, theta + 0.5 * advance, isf_phase)
                    end_rate = _modulated(end_rate, centre, isf, theta + advance, isf_phase)
                rate = (start_rate + 4.0 * middle_rate + end_rate) / 6.0
                theta += STEPS * rate * h
                tune = end

        for k in range(units):
            old[k] = new[k]
    return codes, counts, errors, slips, peak


def simulate(parameters, vin, seed=None, start_error=0.0):
    """Codes for the differential input `vin` (volts, one value a clock, held over the clock).

    With a seed, input-referred thermal noise and VCO phase noise are drawn
    from it; without one the run is noiseless.
    """
    vin = np.asarray(vin, dtype=float)
    period = 1.0 / parameters["fs_hz"]
    clocks = vin.size
    if seed is None:
        noisy = vin
        phase_noise = np.zeros(clocks)
    else:
        generator = np.random.default_rng(seed)
        sigma = math.sqrt(parameters["input_noise_v2_per_hz"] * parameters["fs_hz"] / 2)
        noisy = vin + sigma * generator.standard_normal(clocks)
        # white FM: L(df) = S_f / (2 df^2), so each clock adds L df^2 T cycles squared of phase
        level = 10 ** (parameters["vco_phase_noise_dbc"] / 10)
        offset = parameters["vco_phase_noise_offset_hz"]
        phase_noise = STEPS * math.sqrt(level * offset ** 2 * period) * generator.standard_normal(clocks)

    starts, ends, counts = clock_segments(parameters)
    matrices = [integrator_matrices(parameters, (end - start) * period / count)
                for start, end, count in zip(starts, ends, counts)]
    phi = np.array([matrix[0] for matrix in matrices])
    gamma = np.array([matrix[1] for matrix in matrices])
    kick = matrices[0][2]
    delay = parameters["dac_delay"]
    dac_new = np.array([start >= delay - 1e-12 for start in starts])
    rz = np.array([parameters["rz_start"] - 1e-12 <= start < parameters["rz_end"] - 1e-12 for start in starts])
    event = int(np.argmin(np.abs(starts - delay)))

    codes, toggles, errors, slips, peak = _run(
        noisy, phase_noise, period, parameters["rin_ohm"], np.array(parameters["iu_a"]),
        np.array(parameters["dac_rise_charge_c"]), np.array(parameters["dac_fall_charge_c"]),
        parameters["im2_a"], parameters["im0_a"], np.array(parameters["summer_input_v"]),
        np.array(parameters["summer_current_a"]), parameters["ota_swing_v"], parameters["tune_lag_s"],
        np.array(parameters["kv_current_a"]), np.array(parameters["kv_frequency_hz"]),
        np.array(parameters["thresholds_rise_steps"]), np.array(parameters["thresholds_fall_steps"]),
        starts, ends, counts, dac_new, rz, event, phi, gamma, kick, start_error,
        parameters["vco_isf"], parameters["vco_isf_phase_steps"])
    return {"codes": codes, "toggles": toggles, "errors": errors, "slips": int(slips), "peak_error": float(peak)}


def kv_slope(current, frequency):
    """Slope of the Kv table at zero tune current, in Hz per A."""
    return float((np.interp(1e-6, current, frequency) - np.interp(-1e-6, current, frequency)) / 2e-6)


def coefficients(parameters):
    """k1, k2 and k0 of the loop design at the slope of the Kv table around zero current."""
    current = np.array(parameters["kv_current_a"])
    frequency = np.array(parameters["kv_frequency_hz"])
    centre = float(np.interp(0.0, current, frequency))
    kvi = kv_slope(current, frequency) / 12.5e6
    period = 1.0 / parameters["fs_hz"]
    iu = float(np.mean(parameters["iu_a"]))
    return {
        "k1": 8 * kvi * parameters["gsum_a_per_v"] * iu * period / parameters["cint_f"],
        "k2": 8 * kvi * parameters["im2_a"],
        "k0": 4 * kvi * parameters["im0_a"],
        "kvi_per_ua": kvi * 1e-6,
        "f_centre_hz": centre,
    }
