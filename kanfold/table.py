import numbers

import numpy as np

FINE_BITS = 16
STATES = 32
CODES = 64
COARSE_TRANSITIONS = (15, 31, 47)
COARSE_WORDS = ((0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1))


def fine_word(p):
    if p <= FINE_BITS:
        return tuple(int(i < p) for i in range(FINE_BITS))
    return tuple(int(i >= p - FINE_BITS) for i in range(FINE_BITS))


IDEAL = tuple(fine_word(p) for p in range(STATES))


def bits(word, length, label):
    if isinstance(word, (str, bytes)) or len(word) != length:
        raise ValueError(f"{label} word must hold {length} bits: {word!r}")
    values = []
    for bit in word:
        if not isinstance(bit, (numbers.Integral, np.bool_)) or bit not in (0, 1):
            raise ValueError(f"{label} bit is not 0 or 1: {bit!r}")
        values.append(int(bit))
    return tuple(values)


def fine_state(fine):
    word = bits(fine, FINE_BITS, "fine")
    distance = [sum(a != b for a, b in zip(word, ideal)) for ideal in IDEAL]
    least = min(distance)
    nearest = [p for p in range(STATES) if distance[p] == least]

    if least == 0 or (least == 1 and len(nearest) == 1):
        return nearest[0]
    if least == 1 and len(nearest) == 2:
        low, high = nearest
        if (high - low) % STATES == 2:
            return (low + 1) % STATES
        if (low - high) % STATES == 2:
            return (high + 1) % STATES
    raise ValueError(f"garbled fine word: {''.join(map(str, word))}")


def decode(fine, coarse):
    p = fine_state(fine)
    coarse = bits(coarse, 3, "coarse")
    if coarse not in COARSE_WORDS:
        raise ValueError(f"coarse word is not a thermometer: {coarse}")

    # the fine word wraps beyond either end of the range
    if coarse == (0, 0, 0) and p >= 24:
        return 0
    if coarse == (1, 1, 1) and p < 8:
        return CODES - 1

    if p < 8:
        half = coarse[0]
    elif p < 24:
        half = coarse[1]
    else:
        half = coarse[2]
    return STATES * half + p


def encode(code):
    if not isinstance(code, numbers.Integral) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ValueError(f"code out of range: {code!r}")
    coarse = tuple(int(code >= transition) for transition in COARSE_TRANSITIONS)
    return IDEAL[code % STATES], coarse
