import math
import numbers

import numpy as np

CODE_BITS = 7
CODE_MAX = (1 << CODE_BITS) - 1
MIDDLE = 1 << (CODE_BITS - 1)


def check_code(code):
    if not isinstance(code, numbers.Integral) or isinstance(code, (bool, np.bool_)):
        raise ValueError(f"trim code must be an integer: {code!r}")
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"trim code out of range: {code}")
    return int(code)


def trim_bits(code):
    code = check_code(code)
    return [(code >> bit) & 1 for bit in range(CODE_BITS - 1, -1, -1)]


def decision(decide, code):
    answer = decide(code)
    if not isinstance(answer, (bool, np.bool_)):
        raise ValueError(f"decision at code {code} is not a boolean: {answer!r}")
    return bool(answer)


def search(decide):
    # keep a trial bit while the amplifier still reads above its transition, so the result
    # is the last under-corrected code
    code = 0
    for bit in range(CODE_BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if decision(decide, trial):
            code = trial
    return code


def code_from_line(dt, code, step):
    # dt in ps at `code`; each code above it slows side a by `step`
    if not all(math.isfinite(value) for value in (dt, step)):
        raise ValueError(f"non-finite input: dt = {dt}, step = {step}")
    if step <= 0:
        raise ValueError(f"step must be positive: {step}")
    code = check_code(code)
    return search(lambda trial: dt - (trial - code) * step > 0)


def residual_codes(dt, step):
    if not all(math.isfinite(value) for value in (dt, step)) or step <= 0:
        raise ValueError(f"bad residual input: dt = {dt}, step = {step}")
    return dt / step
