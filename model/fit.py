# ------------------------------------------------------------------------------
# fit.py    model parameters from block runs, and model gain
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from waves import RecordError, fit, read_table, uniform_step  # noqa: E402,F401

SENSOR = 100e-12
C1 = 124 * 0.2e-12
C2 = 0.2e-12
WEIGHTS = (1, 2, 4, 8)
NOISE_BAND = (20.0, 20e3)


def single_pole(frequency, corner):
    return 1.0 / math.sqrt(1.0 + (frequency / corner) ** 2)


def high_pass(frequency, corner):
    return (frequency / corner) / math.sqrt(1.0 + (frequency / corner) ** 2)


# ---- band edges ------------------------------------------------------------------

def crossing(frequency, gain, level, rising):
    """Frequency where gain crosses level, interpolated in log frequency and dB."""
    above = gain >= level
    if rising:
        found = np.flatnonzero(~above[:-1] & above[1:])
        if len(found) == 0:
            raise RecordError("the gain never rises through its -3 dB level")
        index = found[0]
    else:
        found = np.flatnonzero(above[:-1] & ~above[1:])
        if len(found) == 0:
            raise RecordError("the gain never falls through its -3 dB level")
        index = found[-1]
    low, high = 20 * np.log10(gain[index:index + 2])
    share = (20 * math.log10(level) - low) / (high - low)
    return float(10 ** (math.log10(frequency[index]) + share * math.log10(frequency[index + 1] / frequency[index])))


def band_edges(frequency, gain, at=1e3):
    """Mid-band gain at `at` and the low and high -3 dB corners of a band-pass magnitude."""
    if not frequency[0] < at < frequency[-1]:
        raise RecordError(f"the sweep does not span {at:g} Hz")
    middle = float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(gain))))
    level = middle / math.sqrt(2)
    centre = int(np.searchsorted(frequency, at))
    low = crossing(frequency[:centre + 1], gain[:centre + 1], level, rising=True)
    high = crossing(frequency[centre - 1:], gain[centre - 1:], level, rising=False)
    return middle, low, high


def upper_edge(frequency, gain, at=1e3):
    """Gain at `at` and the -3 dB corner above it, for a low-pass magnitude."""
    if not frequency[0] <= at < frequency[-1]:
        raise RecordError(f"the sweep does not span {at:g} Hz")
    middle = float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(gain))))
    centre = int(np.searchsorted(frequency, at))
    return middle, crossing(frequency[centre:], gain[centre:], middle / math.sqrt(2), rising=False)


# ---- preamplifier ---------------------------------------------------------------------

def pre_loop_error(gain_1k, f_low, f_high, sensor=SENSOR, c1=C1, c2=C2):
    """Fraction of Cser/C2 lost at 1 kHz once both band edges are taken out."""
    ideal = sensor * c1 / (sensor + c1) / c2
    return 1.0 - gain_1k / (ideal * high_pass(1e3, f_low) * single_pole(1e3, f_high))


# ---- noise -----------------------------------------------------------------------------

def noise_fit(frequency, density, band=NOISE_BAND):
    """White level (V/rtHz) and flicker corner (Hz) of density^2 = white^2 (1 + corner/f)."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise RecordError("the noise record holds fewer than four points in the band")
    if np.any(~np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise RecordError("the noise record holds a density that is not positive")
    f, power = frequency[inside], density[inside] ** 2
    # relative error of each point, so that the flicker end does not dominate
    rows = np.column_stack([1.0 / power, 1.0 / (f * power)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    if white <= 0 or flicker < 0:
        raise RecordError("the noise record does not follow a white floor and a 1/f rise")
    return math.sqrt(white), flicker / white


def band_noise(white, corner, band=NOISE_BAND):
    """Integrated noise over the band of a white floor with a flicker corner, V rms."""
    low, high = band
    return white * math.sqrt((high - low) + corner * math.log(high / low))


# ---- ladder and VGA ---------------------------------------------------------------------

def legs(code, gate_error):
    return sum(weight / (1.0 + weight * gate_error) for bit, weight in enumerate(WEIGHTS) if code >> bit & 1)


def vga_gain(code, scale, gate_error, loop_error):
    total = legs(code, gate_error)
    return scale * total / (1.0 + loop_error * (1.0 + scale * total))


def _linear(codes, gains, gate_error):
    # 1/g = (1 + e)/(s W) + e is linear in 1/W; rows are scaled by g to weigh relative error
    inverse = np.array([1.0 / legs(code, gate_error) for code in codes])
    rows = np.column_stack([inverse, np.ones_like(inverse)]) * gains[:, None]
    (slope, offset), *_ = np.linalg.lstsq(rows, np.ones_like(gains), rcond=None)
    loop_error = offset
    scale = (1.0 + loop_error) / slope
    model = np.array([vga_gain(code, scale, gate_error, loop_error) for code in codes])
    return scale, loop_error, float(np.sum((model / gains - 1.0) ** 2))


def vga_fit(codes, gains):
    """Scale, gate error and loop error of the VGA from its gain at codes that leave the MSB leg out."""
    codes = [int(code) for code in codes]
    gains = np.asarray(gains, dtype=float)
    if len(codes) != len(gains) or len(set(codes)) < 4:
        raise RecordError("the VGA fit needs the gain at four codes or more")
    if any(code < 1 or code > 7 for code in codes):
        raise RecordError("the VGA fit takes codes 1 to 7 only, which leave the MSB leg out")
    if np.any(~np.isfinite(gains)) or np.any(gains <= 0):
        raise RecordError("a VGA gain is not a positive number")
    low, high = -0.02, 0.05
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if _linear(codes, gains, first)[2] < _linear(codes, gains, second)[2]:
            high = second
        else:
            low = first
    gate_error = 0.5 * (low + high)
    scale, loop_error, residual = _linear(codes, gains, gate_error)
    worst = max(abs(vga_gain(code, scale, gate_error, loop_error) / gain - 1.0) for code, gain in zip(codes, gains))
    if worst > 2e-3:
        raise RecordError(f"the VGA fit misses a code by {100 * worst:.3f} %")
    return scale, gate_error, loop_error


# ---- model record ---------------------------------------------------------------------------

def record_gain(table, channel, code, frequency, skip):
    """Gain out/source at one tone, over the stretch of one channel and code, less skip seconds."""
    select = 1 if channel == "b" else 0
    held = (table["sel"] == select) & (table["code"] == code)
    if not held.any():
        raise RecordError(f"the record holds no stretch of channel {channel} at code {code}")
    first = np.flatnonzero(held)[0]
    last = first + np.argmin(held[first:]) if not held[first:].all() else len(held)
    time = table["time"][first:last]
    keep = time >= time[0] + skip
    time = time[keep]
    if len(time) < 64 or (time[-1] - time[0]) * frequency < 4:
        raise RecordError(f"channel {channel} at code {code} holds fewer than four periods after the skip")
    source = table[f"src_{channel}"][first:last][keep]
    output = table["out"][first:last][keep]
    source_amplitude = fit(time, source, frequency)[0][0]
    if source_amplitude <= 0:
        raise RecordError("the source holds no tone")
    return fit(time, output, frequency)[0][0] / source_amplitude


# ---- multi-tone records ---------------------------------------------------------------------

def tone_amplitudes(time, values, frequencies):
    """Peak amplitude of each tone, fitted together over an offset and a linear drift."""
    if len(time) < 4 * len(frequencies) + 2:
        raise RecordError("the record is too short for its tones")
    start = time - time[0]
    columns = [np.ones_like(time), start / max(start[-1], 1e-30)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    weights, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return np.hypot(weights[2::2], weights[3::2])


def tone_gains(time, source, output, frequencies):
    """out/source at each tone of a multi-tone record."""
    inward = tone_amplitudes(time, source, frequencies)
    if np.any(inward <= 1e-6 * np.max(inward)):
        raise RecordError("a tone is missing from the source")
    return tone_amplitudes(time, output, frequencies) / inward


def band_rms(values, rate, frequencies, band):
    """rms of a uniformly sampled record over a band, less its DC and its tones.

    The tones must fall on bins of the record (a whole number of periods each).
    A Hann window keeps the flicker below the band from leaking into it; each
    tone then fills its own bin and the two beside it, which are left out.
    """
    count = len(values)
    if count < 64:
        raise RecordError("the record is too short for a spectrum")
    resolution = rate / count
    bins = np.asarray(frequencies, dtype=float) / resolution
    if np.any(np.abs(bins - np.round(bins)) > 1e-6):
        raise RecordError("a tone does not fall on a bin of the record")
    window = np.hanning(count)
    spectrum = np.fft.rfft((values - np.mean(values)) * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (count ** 2 * np.mean(window ** 2))
    frequency = np.arange(len(power)) * resolution
    keep = (frequency >= band[0]) & (frequency <= band[1])
    for offset in (-1, 0, 1):
        keep[np.clip(np.round(bins).astype(int) + offset, 0, len(keep) - 1)] = False
    if band[1] > rate / 2 or not keep.any():
        raise RecordError("the band does not lie below half the sample rate")
    return float(math.sqrt(np.sum(power[keep])))
