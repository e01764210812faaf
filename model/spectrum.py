"""In-band figures of a coherent tone, Hann window."""
import math

import numpy as np

# a coherent tone under the Hann window spreads over its bin and one on each side
SPREAD = 1


def coherent_bin(frequency, fs, points):
    """An odd bin near `frequency`, so the tone makes a whole number of cycles that shares no factor with the record."""
    bin_ = int(round(frequency / fs * points))
    return bin_ if bin_ % 2 else bin_ + 1


def _bins(centre, points):
    folded = centre % points
    if folded > points // 2:
        folded = points - folded
    return range(max(folded - SPREAD, 0), folded + SPREAD + 1)


def figures(samples, tone_bin, fs, band):
    """sndr_db, snr_db, hd2_db and hd3_db of a record holding a coherent tone at tone_bin."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    window = np.hanning(points)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    last = int(math.floor(band / fs * points))
    if not SPREAD < tone_bin < last - SPREAD:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {last} bins")

    inside = np.zeros(power.size, dtype=bool)
    inside[SPREAD + 1:last + 1] = True
    signal_bins = list(_bins(tone_bin, points))
    signal = power[signal_bins].sum()
    inside[signal_bins] = False

    harmonics = {}
    for order in (2, 3):
        chosen = [index for index in _bins(order * tone_bin, points) if inside[index]]
        harmonics[order] = power[chosen].sum() if chosen else 0.0
        inside[chosen] = False

    # the noise density of the counted bins fills the bins of DC, the tone and its harmonics
    noise = power[inside].mean() * band / fs * points
    noise_and_distortion = noise + harmonics[2] + harmonics[3]

    def ratio(part):
        return 10 * math.log10(part / signal) if part > 0 else -math.inf

    return {
        "sndr_db": -ratio(noise_and_distortion),
        "snr_db": -ratio(noise),
        "hd2_db": ratio(harmonics[2]),
        "hd3_db": ratio(harmonics[3]),
    }


def density(samples, fs):
    """Frequency in Hz and level in dBFS of each bin up to fs / 2, Hann window, full scale a sine of 4 codes."""
    samples = np.asarray(samples, dtype=float)
    points = samples.size
    window = np.hanning(points)
    magnitude = np.abs(np.fft.rfft((samples - samples.mean()) * window)) / window.sum()
    level = 20 * np.log10(np.maximum(2 * magnitude / 4.0, 1e-12))
    return np.arange(magnitude.size) * fs / points, level
