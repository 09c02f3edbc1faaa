import math
import numbers

import numpy as np

MAGNITUDE_BITS = 6
MAGNITUDE_MAX = (1 << MAGNITUDE_BITS) - 1


def check_code(s, m):
    for value in (s, m):
        if not isinstance(value, numbers.Integral) or isinstance(value, (bool, np.bool_)):
            raise ValueError(f"trim code entries must be integers: {s!r}, {m!r}")
    if s not in (0, 1) or not 0 <= m <= MAGNITUDE_MAX:
        raise ValueError(f"trim code out of range: s = {s}, m = {m}")


def signed(s, m):
    check_code(s, m)
    return m if s == 1 else -m


def trim_bits(s, m):
    check_code(s, m)
    return [s] + [(m >> b) & 1 for b in range(MAGNITUDE_BITS - 1, -1, -1)]


def decision(decide, code):
    answer = decide(code)
    if not isinstance(answer, (bool, np.bool_)):
        raise ValueError(f"decision at code {code} is not a boolean: {answer!r}")
    return bool(answer)


def search(decide):
    first = decision(decide, 0)
    s = 1 if first else 0

    # keep a bit while the sign stays on the side of code 0, so the result is truncated
    m = 0
    for b in range(MAGNITUDE_BITS - 1, -1, -1):
        trial = m | (1 << b)
        if decision(decide, signed(s, trial)) == first:
            m = trial
    return s, m


def code_from_linear(dt0, step):
    if not (math.isfinite(dt0) and math.isfinite(step)):
        raise ValueError(f"non-finite input: dt0 = {dt0}, step = {step}")
    if step <= 0:
        raise ValueError(f"step must be positive: {step}")
    return search(lambda code: dt0 - code * step > 0)
