"""Corner, attenuation and HD3 measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, count):
    """Numeric columns of an ngspice wrdata file; any unreadable line is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
        if len(values) < count:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, {count} wanted")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data


def _check_sweep(freq, gain):
    freq, gain = np.asarray(freq, float), np.asarray(gain, float)
    if freq.shape != gain.shape or freq.ndim != 1 or len(freq) < 8:
        raise MeasureError("a frequency sweep needs matching arrays of at least 8 points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)):
        raise MeasureError("the sweep holds nan or inf")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if np.any(gain <= 0):
        raise MeasureError("magnitudes must be positive")
    return freq, gain


def passband_db(freq, gain, upto=100e3):
    """Gain in dB at the lowest frequency of the sweep, which must lie in the passband."""
    freq, gain = _check_sweep(freq, gain)
    if freq[0] > upto:
        raise MeasureError(f"the sweep starts at {freq[0]:g} Hz, above the passband reference of {upto:g} Hz")
    return 20 * math.log10(gain[0])


def gain_db_at(freq, gain, at):
    freq, gain = _check_sweep(freq, gain)
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freq), 20 * np.log10(gain)))


def corner_3db(freq, gain):
    """First frequency, from the passband up, where the gain is 3.01 dB below the passband."""
    freq, gain = _check_sweep(freq, gain)
    reference = passband_db(freq, gain)
    level = 20 * np.log10(gain) - reference
    below = np.nonzero(level < -10 * math.log10(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its passband inside the sweep")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = level[k - 1], level[k]
    target = -10 * math.log10(2)
    return 10 ** (x0 + (x1 - x0) * (target - y0) / (y1 - y0))


def attenuation_db(freq, gain, at=10e6):
    """How far the gain at a frequency lies below the passband, in dB."""
    return passband_db(freq, gain) - gain_db_at(freq, gain, at)


def hd3_dbc(time, signal, tone, periods=None):
    """Third harmonic against the fundamental, from an FFT over whole periods at the end of the record."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 64:
        raise MeasureError("a waveform needs matching arrays of at least 64 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasureError("the waveform holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if tone <= 0:
        raise MeasureError("the tone frequency must be positive")
    whole = int(math.floor((time[-1] - time[0]) * tone * (1 + 1e-9)))
    periods = whole if periods is None else periods
    if periods < 2 or periods > whole:
        raise MeasureError(f"the record holds {whole} whole periods, {periods} wanted (at least 2)")

    # Resample the last whole periods uniformly
    points = 64 * periods
    start = time[-1] - periods / tone
    grid = start + np.arange(points) / (64 * tone)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental, third = spectrum[periods], spectrum[3 * periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(max(third, 1e-300) / fundamental)
