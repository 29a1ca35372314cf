# ------------------------------------------------------------------------------
# waves.py    reading ngspice records and fitting tones
# ------------------------------------------------------------------------------

import math

import numpy as np


class RecordError(Exception):
    pass


def read_table(path, scale="time", needed=()):
    """Columns of a file written by ngspice's wrdata with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise RecordError(f"{path} holds no data")
    names = lines[0]
    if len(set(names)) != len(names) or names[0] != scale:
        raise RecordError(f"{path} has no header of vector names starting with {scale}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise RecordError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RecordError(f"{path} has rows of another width than its header")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    if missing := [name for name in needed if name not in names]:
        raise RecordError(f"{path} lacks the columns {', '.join(missing)}")
    return {name: data[:, column] for column, name in enumerate(names)}


def uniform_step(time):
    steps = np.diff(time)
    if len(steps) < 8 or steps.min() <= 0 or steps.max() - steps.min() > 1e-6 * steps.mean():
        raise RecordError("the record is not sampled on a uniform time grid")
    return float(steps.mean())


# ---- tone fitting --------------------------------------------------------------

def _basis(time, frequency, harmonics):
    start = time - time[0]
    columns = [np.ones_like(time), start / max(start[-1], 1e-30)]
    for order in range(1, harmonics + 1):
        phase = 2 * math.pi * order * frequency * time
        columns += [np.cos(phase), np.sin(phase)]
    return np.column_stack(columns)


def fit(time, values, frequency, harmonics=1):
    """Least-squares amplitudes (peak) of the tone and its harmonics over an offset and a linear drift."""
    basis = _basis(time, frequency, harmonics)
    weights, residual, *_ = np.linalg.lstsq(basis, values, rcond=None)
    amplitudes = [math.hypot(weights[2 * order], weights[2 * order + 1]) for order in range(1, harmonics + 1)]
    error = values - basis @ weights
    return amplitudes, float(np.sqrt(np.mean(error ** 2)))


def spectrum(values, step):
    """Hann-windowed amplitude spectrum: (frequency, peak amplitude of each bin's tone, mean at DC)."""
    window = np.hanning(len(values))
    amplitude = 2 * np.abs(np.fft.rfft(values * window)) / np.sum(window)
    amplitude[0] /= 2
    return np.fft.rfftfreq(len(values), step), amplitude


def tone_frequency(time, values, harmonics=1):
    """The strongest tone's frequency: the FFT peak, refined on the residual of a fit with its harmonics."""
    step = float(np.mean(np.diff(time)))
    _, amplitude = spectrum(values - np.mean(values), step)
    amplitude[0] = 0
    peak = int(np.argmax(amplitude))
    if amplitude[peak] < 4e-7 * max(float(np.max(np.abs(values))), 1e-9):
        raise RecordError("the record holds no tone")
    resolution = 1.0 / (len(values) * step)
    low, high = (peak - 1) * resolution, (peak + 1) * resolution
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if fit(time, values, first, harmonics)[1] < fit(time, values, second, harmonics)[1]:
            high = second
        else:
            low = first
    return (low + high) / 2
