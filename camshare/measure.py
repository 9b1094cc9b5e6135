"""Figures of the camshare benches, from waveforms that ngspice wrote."""

import math

import numpy as np

FULL_SCALE = 1.6                  # V peak to peak, differential
BITS = 7
LSB = FULL_SCALE / 2**BITS        # 12.5 mV differential
MID_CODE = 2**(BITS - 1)
TOP_CODE = 2**BITS - 1
UNITS = 16                        # units summed a frame
FIR_WEIGHT = 1 / 24               # each unit's share of the held value
IIR_COEFF = 1 / 3                 # history's share


def _vector(values, name, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds a value that is not a finite number")
    if length is not None and array.size != length:
        raise ValueError(f"{name}: {array.size} values where {length} were expected")
    return array


def sine_fit(times, values, frequency):
    """Fit values = A cos(2 pi f t + phase) + offset at a known frequency.

    Returns (A, phase, offset). Three points that are not all on one phase
    modulo pi are the least that decide the fit.
    """
    times = _vector(times, "times")
    values = _vector(values, "values", times.size)
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    omega_t = 2 * math.pi * frequency * times
    basis = np.column_stack([np.cos(omega_t), np.sin(omega_t), np.ones_like(omega_t)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ValueError("the sample times do not decide a sine fit at this frequency")
    (a, b, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(a, b), math.atan2(-b, a), offset


def sndr_db(times, values, frequency):
    """Signal to noise and distortion of a tone at a known frequency, in dB.

    The sine and offset are fitted by least squares, and everything the fit
    leaves is counted as noise and distortion.
    """
    times = _vector(times, "times")
    values = _vector(values, "values", times.size)
    amplitude, phase, offset = sine_fit(times, values, frequency)
    fitted = amplitude * np.cos(2 * math.pi * frequency * times + phase) + offset
    noise = float(np.mean((values - fitted) ** 2))
    # Rounding leaves about 1e-16 of the largest value in a fit, so we judge both against that.
    if not amplitude > 1e-12 * np.max(np.abs(values)):
        raise ValueError("values: no tone at this frequency")
    if not noise > (1e-12 * amplitude) ** 2:
        raise ValueError("values: the fit leaves nothing, so the SNDR is unbounded")
    return 10 * math.log10(amplitude**2 / 2 / noise)


def ideal_filter(samples, history=0.0):
    """Held values of the ideal FIR-IIR, one a frame.

    samples[n] holds the 16 differential input samples that a bank took in
    sampling frame n; the result n is what that bank holds after sharing,
    y(n) = sum(samples[n]) / 24 + y(n - 1) / 3, starting from history.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != UNITS or samples.shape[0] == 0:
        raise ValueError(f"samples: expected frames of {UNITS} values")
    if not np.all(np.isfinite(samples)) or not math.isfinite(history):
        raise ValueError("samples: holds a value that is not a finite number")
    held = np.empty(samples.shape[0])
    for frame, row in enumerate(samples):
        history = FIR_WEIGHT * row.sum() + IIR_COEFF * history
        held[frame] = history
    return held


def ideal_codes(held, gain=1.0, offset=0.0):
    """Ideal quantizer, code = floor(gain * v / LSB + 64 + offset) clipped to 0..127."""
    held = _vector(held, "held")
    codes = np.floor(gain * held / LSB + MID_CODE + offset)
    return np.clip(codes, 0, TOP_CODE).astype(int)


def _codes(codes, length=None):
    array = _vector(codes, "codes", length)
    if np.any(array != np.round(array)) or np.any(array < 0) or np.any(array > TOP_CODE):
        raise ValueError(f"codes: every code must be a whole number from 0 to {TOP_CODE}")
    return array.astype(int)


def fit_gain_offset(codes, held):
    """The converter's own gain and offset (LSB) against the ideal held values.

    Least squares of code + 0.5 (the middle of its bin) on held / LSB + 64.
    Codes on either rail are left out, because clipping hides their input.
    """
    held = _vector(held, "held")
    codes = _codes(codes, held.size)
    inside = (codes > 0) & (codes < TOP_CODE)
    if np.count_nonzero(inside) < 2 or np.ptp(held[inside]) == 0:
        raise ValueError("codes: too few distinct unclipped codes to fit gain and offset")
    basis = np.column_stack([held[inside] / LSB, np.ones(np.count_nonzero(inside))])
    (gain, offset), *_ = np.linalg.lstsq(basis, codes[inside] + 0.5 - MID_CODE, rcond=None)
    return gain, offset


def code_error(codes, held, gain, offset):
    """Largest |code - ideal code| once the fitted gain and offset are applied."""
    held = _vector(held, "held")
    codes = _codes(codes, held.size)
    return int(np.max(np.abs(codes - ideal_codes(held, gain, offset))))


def rejection_db(passband_amplitude, alias_amplitude):
    """Rejection of the alias tone against the passband tone, in dB."""
    if not (passband_amplitude > 0 and alias_amplitude > 0):
        raise ValueError("both amplitudes must be positive")
    return 20 * math.log10(passband_amplitude / alias_amplitude)


def force_threshold(fcode):
    """Code threshold that the comparator sees with the DAC held at fcode.

    FCODE's bits b6 to b1 set the six groups, so the last strobe compares
    the input with the boundary above the even code, (fcode & ~1) + 1.
    """
    if int(fcode) != fcode or not 0 <= fcode <= TOP_CODE:
        raise ValueError(f"fcode must be a whole number from 0 to {TOP_CODE}")
    return (int(fcode) & ~1) + 1


def residue_lsb(node_mid, node_forced, threshold):
    """Residue at the comparator node in LSB, scaled by the node's own LSB step.

    node_mid is the differential node voltage with every group at vcm (the
    b6 comparison, threshold 64) and node_forced the one with the DAC at the
    forced code. Their difference spans threshold - 64 steps.
    Returns (residue, volts per LSB at the node).
    """
    if threshold == MID_CODE:
        raise ValueError("the forced threshold must differ from mid code")
    for name, value in (("node_mid", node_mid), ("node_forced", node_forced)):
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number")
    step = (node_mid - node_forced) / (threshold - MID_CODE)
    if not step > 0:
        raise ValueError("the forced DAC step has the wrong sign or is zero")
    return node_forced / step, step


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = _vector(values, "values")
    return float(values[np.argmax(np.abs(values))])


def average_power(times, volts, amps, start, stop):
    """Average power that a source delivers over [start, stop].

    ngspice gives a source's current flowing into its positive terminal,
    so the delivered power is -v * i. The window must lie inside the record.
    """
    times = _vector(times, "times")
    volts = _vector(volts, "volts", times.size)
    amps = _vector(amps, "amps", times.size)
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the record "
                         f"{times[0]:g} to {times[-1]:g} s")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    power = -np.interp(grid, times, volts) * np.interp(grid, times, amps)
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)) / (stop - start))
