import math

import numpy as np

EXTRAPOLATION_SPANS = 3.0


def zero_fit(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y must be equal-length lists: {x.shape}, {y.shape}")
    if len(x) < 2:
        raise ValueError(f"a line needs 2 or more points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite point")

    span = np.ptp(x)
    if span == 0:
        raise ValueError("every point has the same x")
    dx = x - x.mean()
    slope = np.dot(dx, y - y.mean()) / np.dot(dx, dx)
    if slope == 0 or np.ptp(y) == 0:
        raise ValueError("zero slope")
    x0 = x.mean() - y.mean() / slope

    # refuse a zero far outside points that all lie on one side of it
    if y.min() > 0 or y.max() < 0:
        distance = max(x.min() - x0, x0 - x.max(), 0.0)
        if distance > EXTRAPOLATION_SPANS * span:
            raise ValueError(f"zero at {x0:.6g} lies {distance / span:.3g} spans outside the points")
    return float(x0), float(slope)


def gain_ps_per_mv(slope):
    if not math.isfinite(slope):
        raise ValueError(f"non-finite slope: {slope}")
    return slope / 1000.0
