"""Settling time of the bias's outputs after the supply ramp, each against the corner's own operating point.

The record holds every output of the bias (columns time, i_tia, i_ctle, i_ota, i_la, in A, of either
sign); the run's log holds ramp_end_s and, from an op at the full supply, the settled currents
op_tia_ua, op_ctle_ua, op_ota_ua and op_la_ua. Currents are compared by magnitude.
"""

import argparse
import os
import re
import sys

import numpy as np

from measure.record import RecordError, fail, read

OUTPUTS = ["tia", "ctle", "ota", "la"]
COLUMNS = ["time"] + [f"i_{name}" for name in OUTPUTS]
BAND = 0.02
# the share of the time after the ramp, at the record's end, that must be still
TAIL = 0.1
# how far that tail may move, as a share of the band
STILL = 0.25
_FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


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
    outside = np.nonzero(np.abs(current - final) > width)[0]
    if len(outside) == 0:
        return 0.0, None
    last = outside[-1]
    # where the last excursion re-enters the band, interpolated
    limit = final + np.sign(current[last] - final) * width
    t0, t1, i0, i1 = time[last], time[last + 1], current[last], current[last + 1]
    entry = t0 + (limit - i0) * (t1 - t0) / (i1 - i0) if i1 != i0 else t1
    return max(0.0, entry - ramp_end), None


def log_figures(path, names):
    """The 'name = number' lines of a run's log, one of each name; refuses a transient operating point."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if "Transient op" in text:
        raise RecordError(f"{path}: the operating point failed and ngspice fell back to a transient one")
    found = {}
    for match in filter(None, map(_FIGURE.match, text.splitlines())):
        found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        lines = found.get(name, [])
        if len(lines) != 1:
            raise RecordError(f"{path} holds {len(lines)} lines '{name} = number', expected one")
        try:
            values[name] = float(lines[0])
        except ValueError:
            raise RecordError(f"{path}: {name} = {lines[0]} is not a number") from None
        if not np.isfinite(values[name]):
            raise RecordError(f"{path}: {name} = {lines[0]} is not finite")
    return values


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
        figures = log_figures(log, names)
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
