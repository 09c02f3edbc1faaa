import math
import numbers

import numpy as np


def harmonic_bin(signal_bin, length, order):
    folded = (order * signal_bin) % length
    return min(folded, length - folded)


def check_bin(frequency_bin, length):
    if not isinstance(frequency_bin, numbers.Integral) or isinstance(frequency_bin, (bool, np.bool_)):
        raise ValueError(f"bin must be an integer: {frequency_bin!r}")
    if not 0 <= frequency_bin <= length // 2:
        raise ValueError(f"bin {frequency_bin} outside 0 to {length // 2}")
    return int(frequency_bin)


def powers(record, length):
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"a record must be a non-empty list: shape {values.shape}")
    if len(values) != length:
        raise ValueError(f"record of {len(values)} samples, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite sample in the record")

    # one-sided power of each bin, both halves of the spectrum but DC and Nyquist counted once
    two_sided = np.abs(np.fft.fft(values)) ** 2
    half = length // 2
    result = two_sided[:half + 1].copy()
    result[1:(length + 1) // 2] += two_sided[length - 1:half:-1]
    return result


def signal_powers(record, signal_bin, length):
    # a coherent record holds a whole number of periods that shares no factor with its length,
    # so that every sample falls on its own phase
    signal_bin = check_bin(signal_bin, length)
    if signal_bin == 0 or 2 * signal_bin == length or math.gcd(signal_bin, length) != 1:
        raise ValueError(f"bin {signal_bin} is not coherent in {length} samples")
    result = powers(record, length)
    if result[signal_bin] == 0:
        raise ValueError(f"no signal at bin {signal_bin}")
    return result, signal_bin


def amplitude(record, frequency_bin, length):
    frequency_bin = check_bin(frequency_bin, length)
    power = powers(record, length)[frequency_bin]
    if frequency_bin == 0 or 2 * frequency_bin == length:
        return math.sqrt(power) / length
    return math.sqrt(2 * power) / length


def sndr_db(record, signal_bin, length):
    power, signal_bin = signal_powers(record, signal_bin, length)
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * math.log10(power[signal_bin] / rest)


def sfdr_db(record, signal_bin, length):
    power, signal_bin = signal_powers(record, signal_bin, length)
    spurs = np.delete(power, [0, signal_bin])
    if spurs.max() <= 0:
        raise ValueError("no spur in the record")
    return 10 * math.log10(power[signal_bin] / spurs.max())


def harmonic_dbc(record, signal_bin, length, order=3):
    power, signal_bin = signal_powers(record, signal_bin, length)
    harmonic = power[harmonic_bin(signal_bin, length, order)]
    if harmonic <= 0:
        raise ValueError(f"nothing at harmonic {order}")
    return 10 * math.log10(harmonic / power[signal_bin])


def levels_db(record, length, reference):
    # amplitude of every bin from DC to Nyquist against a reference amplitude
    if not reference > 0:
        raise ValueError(f"reference must be positive: {reference}")
    amplitudes = np.sqrt(2 * powers(record, length)) / length
    amplitudes[0] /= math.sqrt(2)
    if length % 2 == 0:
        amplitudes[-1] /= math.sqrt(2)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitudes / reference)
