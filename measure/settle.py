"""Settling time of the bias's outputs after the supply ramp, each against the corner's own operating point.

The record holds every output of the bias (columns time, i_tia, i_ctle, i_ota, i_la, in A, of either
sign); the run's log holds ramp_end_s and, from an op at the full supply, the settled currents
op_tia_ua, op_ctle_ua, op_ota_ua and op_la_ua. Currents are compared by magnitude.
"""

import argparse
import os
import sys

import numpy as np

from measure import runlog
from measure.band import time_to_stay
from measure.record import RecordError, fail, read

OUTPUTS = ["tia", "ctle", "ota", "la"]
COLUMNS = ["time"] + [f"i_{name}" for name in OUTPUTS]
BAND = 0.02
# the share of the time after the ramp, at the record's end, that must be still
TAIL = 0.1
# how far that tail may move, as a share of the band
STILL = 0.25


def settle_time(time, current, ramp_end, final, band=BAND):
    """(seconds, reason): the time after ramp_end until the current stays within band of final.

    final is the corner's settled current from its operating point. 0 when the current is already
    inside at the end of the ramp. A record whose last TAIL of the time after the ramp still moves by
    more than STILL of the band has not settled, and raises RecordError. A record that has settled
    further than the band from final never reached the operating point: it returns the whole
    recorded time after the ramp, with the reason.
    """
    time, current, final = np.asarray(time), np.abs(np.asarray(current)), abs(final)
    if len(time) < 10:
        raise RecordError(f"only {len(time)} points")
    if time[-1] <= ramp_end:
        raise RecordError(f"the record ends at {time[-1]:.3e} s, before the ramp ends at {ramp_end:.3e} s")
    if not final > 0:
        raise RecordError(f"the operating point's current is {final:.3g} A")
    after = time[-1] - ramp_end
    width = band * final
    tail = current[time >= time[-1] - TAIL * after]
    if len(tail) < 2:
        raise RecordError(f"fewer than 2 points in the last {TAIL:.0%} of the time after the ramp")
    moves = tail.max() - tail.min()
    if moves > STILL * width:
        raise RecordError(f"the record has not settled: its last {TAIL:.0%} after the ramp moves by {moves * 1e6:.3g} uA, "
                          f"more than {STILL:g} of the {band:.0%} band ({width * 1e6:.3g} uA)")
    if abs(current[-1] - final) > width:
        return after, (f"the bias never reached its operating point: it ends at {current[-1] * 1e6:.4g} uA, "
                       f"against {final * 1e6:.4g} uA from the op")
    return time_to_stay(time, current, final, width, ramp_end), None


def measure(data, ramp_end, operating):
    """{output: (seconds, reason)} for every output, against operating[output] in A."""
    return {name: settle_time(data[:, 0], data[:, 1 + index], ramp_end, operating[name])
            for index, name in enumerate(OUTPUTS)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-end", type=float, help="end of the supply ramp in s (default: ramp_end_s from the log)")
    parser.add_argument("--log", help="the run's log with ramp_end_s and op_*_ua (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("record", nargs="?", help="wrdata record with columns " + " ".join(COLUMNS)
                        + " (default: startup.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    record = args.record or os.path.join(folder, "startup.txt")
    log = args.log or os.path.join(folder, "run.log")
    try:
        names = [f"op_{name}_ua" for name in OUTPUTS] + ([] if args.ramp_end is not None else ["ramp_end_s"])
        figures = runlog.figures(log, names)
        ramp_end = args.ramp_end if args.ramp_end is not None else figures["ramp_end_s"]
        operating = {name: figures[f"op_{name}_ua"] * 1e-6 for name in OUTPUTS}
        results = measure(read(record, COLUMNS), ramp_end, operating)
    except RecordError as error:
        fail(str(error))
    for name, (_, reason) in results.items():
        if reason:
            print(f"note: {name}: {reason}", file=sys.stderr)
    worst = max(results, key=lambda name: results[name][0])
    print(f"settle_us = {results[worst][0] * 1e6:.4g}")
    for name, (seconds, _) in results.items():
        print(f"settle_us_{name} = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
