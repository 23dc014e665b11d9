# ==========================================================================
# measure.py   rejection, noise figure and supply gain
# ==========================================================================
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasureError(ValueError):
    pass


def _finite(name, value):
    if value is None or not np.all(np.isfinite(value)):
        raise MeasureError(f"{name}: not a finite number ({value!r})")
    return value


def db20(value):
    magnitude = abs(_finite("gain", value))
    if magnitude == 0:
        raise MeasureError("gain: zero magnitude")
    return 20 * math.log10(magnitude)


def rejection_db(gain_f1, gain_3f1):
    """Gain at f1 over gain at 3f1, in dB (positive when 3f1 is rejected)."""
    return db20(gain_f1) - db20(gain_3f1)


def at_frequency(freqs, values, frequency, tolerance=1e-3):
    """Value of a sweep at one frequency, which must be a sweep point."""
    freqs = np.asarray(_finite("frequency", np.asarray(freqs, dtype=float)))
    index = int(np.argmin(np.abs(freqs - frequency)))
    if abs(freqs[index] - frequency) > tolerance * frequency:
        raise MeasureError(f"{frequency:.4g} Hz is not in the sweep")
    return np.asarray(values)[index]


def rejection_from_sweep(freqs, gains, f1):
    """Rejection of a gain sweep that holds both f1 and 3f1."""
    return rejection_db(at_frequency(freqs, gains, f1), at_frequency(freqs, gains, 3 * f1))


def noise_figure_db(out_noise_v2_hz, gain_from_emf, rs=50.0):
    """Spot noise figure from .noise with a noiseless source resistor.

    out_noise_v2_hz is the output noise density (V^2/Hz) of everything but
    the source, and gain_from_emf the gain from the source EMF to the same
    output.  The source adds 4 k T0 Rs |gain|^2 at the standard temperature.
    """
    noise = _finite("output noise", out_noise_v2_hz)
    if noise < 0:
        raise MeasureError(f"output noise: negative density {noise!r}")
    source = 4 * BOLTZMANN * T0 * rs * abs(_finite("gain", gain_from_emf)) ** 2
    if source == 0:
        raise MeasureError("gain: zero, noise figure undefined")
    return 10 * math.log10(1 + noise / source)


def supply_gain_db(freqs, gains, fmin=1e6, fmax=200e6):
    """Highest gain in dB from the supply to the output over fmin to fmax."""
    freqs = np.asarray(_finite("frequency", np.asarray(freqs, dtype=float)))
    gains = np.asarray(gains)
    band = (freqs >= fmin * (1 - 1e-9)) & (freqs <= fmax * (1 + 1e-9))
    if band.sum() < 2 or freqs[band].min() > fmin * 1.01 or freqs[band].max() < fmax * 0.99:
        raise MeasureError(f"sweep does not cover {fmin:.3g} to {fmax:.3g} Hz")
    return max(db20(g) for g in gains[band])


def worst(labelled, kind):
    """The worst of {label: value}: the lowest for 'min' rows, the highest for 'max'."""
    if not labelled:
        raise MeasureError("no values to pick from")
    for label, value in labelled.items():
        _finite(str(label), value)
    if kind == "min":
        label = min(labelled, key=labelled.get)
    elif kind == "max":
        label = max(labelled, key=labelled.get)
    else:
        raise MeasureError(f"unknown pick {kind!r}")
    return label, labelled[label]


def tone_amplitude(time, signal, frequency, start=None):
    """Amplitude of one tone in a transient, by a DFT over whole cycles.

    The record is resampled onto a uniform grid, from `start` (default the
    first sample) over the largest whole number of cycles that fits.
    """
    time = np.asarray(_finite("time", np.asarray(time, dtype=float)))
    signal = np.asarray(_finite("signal", np.asarray(signal, dtype=float)))
    if time.size != signal.size or time.size < 16:
        raise MeasureError("transient record too short or ragged")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("transient time is not increasing")
    begin = time[0] if start is None else start
    cycles = math.floor((time[-1] - begin) * frequency)
    if cycles < 4:
        raise MeasureError(f"fewer than 4 cycles of {frequency:.4g} Hz in the record")
    samples = max(64, 32 * cycles)
    grid = begin + np.arange(samples) * (cycles / frequency) / samples
    uniform = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * abs(np.mean((uniform - uniform.mean()) * phasor))
