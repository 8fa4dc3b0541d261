"""Lock time of the offset loop: the TIA's output difference inside the residual current's band about its final value."""

import argparse
import os
import sys

from measure import runlog
from measure.band import time_to_stay
from measure.record import RecordError, fail, read

RESIDUAL_A = 2e-6
# the record must show the loop staying locked for this share of its length after the step
HELD = 0.1


def lock_time(time, diff, final, rf, step):
    """(seconds, reason): time after step until diff stays within rf x 2 uA of final.

    A record that ends outside the band, or inside it for less than a tenth of its length after the step,
    has not shown a lock: the figure is then the whole record after the step, with a reason.
    """
    if rf <= 0:
        raise RecordError(f"the transimpedance {rf:g} ohm is not positive")
    if time[-1] <= step:
        raise RecordError(f"the record ends at {time[-1]:.3e} s, before the step at {step:.3e} s")
    if len(time) < 20:
        raise RecordError(f"only {len(time)} points")
    band = rf * RESIDUAL_A
    after = time[-1] - step
    seconds = time_to_stay(time, diff, final, band, step)
    if seconds is None or seconds > (1 - HELD) * after:
        return after, f"no lock: the difference ends {(diff[-1] - final) * 1e3:+.3g} mV from its final value, band {band * 1e3:.3g} mV"
    return seconds, None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata record with columns time and tia_diff (default: lock.txt in $SIGNOFF_DIR)")
    parser.add_argument("--log", help="run log with final_v, rf_ohm and step_s (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        record = runlog.record_path(args.record, "lock.txt")
        found = runlog.figures(args.log or os.path.join(folder, "run.log"), ["final_v", "rf_ohm", "step_s"])
        data = read(record, ["time", "tia_diff"])
        seconds, reason = lock_time(data[:, 0], data[:, 1], found["final_v"], found["rf_ohm"], found["step_s"])
    except RecordError as error:
        fail(str(error))
    if reason:
        print(f"note: {reason}", file=sys.stderr)
    print(f"lock_us = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
