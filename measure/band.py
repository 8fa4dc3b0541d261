"""Time for a record to enter a band about its final value and stay there."""

import numpy as np


def time_to_stay(time, value, final, band, start):
    """Seconds after start until value stays within band of final, 0 if it already does.

    Returns None if the record leaves the band at or after its last point, so that no entry is seen.
    The entry is interpolated where the last excursion crosses the band's edge.
    """
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return None
    edge = final + np.sign(value[last] - final) * band
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return max(0.0, entry - start)
