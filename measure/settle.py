"""Settling time of the bias current after the supply ramp."""

import argparse
import os
import sys

import numpy as np

from measure.record import RecordError, fail, read


def settle_time(time, current, ramp_end, design, band=0.02):
    """Seconds after ramp_end until the current stays within band of its final value.

    The final value is the last point of the record, which must end well after the ramp. 0 when
    the current is already inside at the end of the ramp. A bias that never started (final current
    under half the design value) returns the whole recorded time after the ramp, with a reason.
    """
    if time[-1] <= ramp_end:
        raise RecordError(f"the record ends at {time[-1]:.3e} s, before the ramp ends at {ramp_end:.3e} s")
    if len(time) < 10:
        raise RecordError(f"only {len(time)} points")
    after = time[-1] - ramp_end
    final = current[-1]
    if abs(final) < design / 2:
        return after, f"the bias never started: final current {final * 1e6:.3g} uA against {design * 1e6:.3g} uA designed"
    outside = np.nonzero(np.abs(current - final) > band * abs(final))[0]
    if len(outside) == 0:
        return 0.0, None
    last = outside[-1]
    # where the last excursion re-enters the band, interpolated
    limit = final + np.sign(current[last] - final) * band * abs(final)
    t0, t1, i0, i1 = time[last], time[last + 1], current[last], current[last + 1]
    entry = t0 + (limit - i0) * (t1 - t0) / (i1 - i0) if i1 != i0 else t1
    return max(0.0, entry - ramp_end), None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-end", type=float, help="end of the supply ramp in s (default: ramp_end_s from run.log)")
    parser.add_argument("--design", type=float, required=True, help="designed final current in A")
    parser.add_argument("record", nargs="?", help="wrdata record with columns time and iout (default: startup.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    record = args.record or os.path.join(folder, "startup.txt")
    ramp_end = args.ramp_end
    try:
        if ramp_end is None:
            ramp_end = ramp_end_from_log(os.path.join(folder, "run.log"))
        data = read(record, ["time", "iout"])
        seconds, reason = settle_time(data[:, 0], np.abs(data[:, 1]), ramp_end, args.design)
    except RecordError as error:
        fail(str(error))
    if reason:
        print(f"note: {reason}", file=sys.stderr)
    print(f"settle_us = {seconds * 1e6:.4g}")
    return 0


def ramp_end_from_log(path):
    try:
        with open(path) as handle:
            found = [line.split("=")[1] for line in handle if line.strip().startswith("ramp_end_s")]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if len(found) != 1:
        raise RecordError(f"{path} holds {len(found)} lines ramp_end_s, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise RecordError(f"{path}: ramp_end_s is not a number") from None


if __name__ == "__main__":
    sys.exit(main())
