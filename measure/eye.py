"""Eye height, eye width and bit errors of a differential record against its PRBS pattern."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from measure import runlog
from measure.record import RecordError, fail, read

PHASES = 64


def aligned(time, volts, bits, ui, start, first, count, delay):
    """Samples of bits first .. first+count-1, each taken delay seconds after its bit starts."""
    at = start + (np.arange(first, first + count) * ui) + delay
    return np.interp(at, time, volts), np.asarray(bits[first:first + count])


def opening(samples, pattern):
    """Least one minus greatest zero, negative for a closed eye."""
    ones, zeros = samples[pattern == 1], samples[pattern == 0]
    return ones.min() - zeros.max()


def measure(time, volts, stimulus):
    ui, start = stimulus["ui"], stimulus["start"]
    bits, first, count = stimulus["bits"], stimulus["settle_bits"], stimulus["measured_bits"]
    if len(bits) < first + count:
        raise RecordError("the stimulus holds fewer bits than it claims to measure")
    pattern = np.asarray(bits[first:first + count])
    if pattern.min() == pattern.max():
        raise RecordError("the measured bits are all alike")

    # the bits after the measured ones bound the latency that can be searched
    tail = len(bits) - first - count
    if tail < 1:
        raise RecordError("the stimulus has no bits after the measured ones")
    last_needed = start + (first + count - 1 + tail) * ui
    if time[0] > start + first * ui or time[-1] < last_needed:
        raise RecordError(f"the record spans {time[0]:.3e} to {time[-1]:.3e} s and must reach {last_needed:.3e} s")
    if len(time) < 4 * (first + count):
        raise RecordError(f"only {len(time)} points for {first + count} bits")

    delays = np.arange(tail * PHASES) * ui / PHASES
    openings = np.array([opening(*aligned(time, volts, bits, ui, start, first, count, delay)) for delay in delays])
    best = int(np.argmax(openings))
    # middle of a flat top, so that ties do not pick the edge of the eye
    flat = openings >= openings[best] - 1e-6
    left, right = best, best
    while left > 0 and flat[left - 1]:
        left -= 1
    while right < len(flat) - 1 and flat[right + 1]:
        right += 1
    best = (left + right) // 2
    samples, _ = aligned(time, volts, bits, ui, start, first, count, delays[best])
    errors = int(np.count_nonzero((samples > 0).astype(int) != pattern))

    # zero crossings of the measured bits, folded onto one UI about the expected boundary
    window = (time >= start + first * ui + delays[best] - ui / 2) & (time <= start + (first + count) * ui + delays[best] - ui / 2)
    t, v = time[window], volts[window]
    cross = np.nonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[0]
    if len(cross) < 2:
        width = 0.0 if errors else 1.0
    else:
        instants = t[cross] - v[cross] * (t[cross + 1] - t[cross]) / (v[cross + 1] - v[cross])
        boundary = start + delays[best] - ui / 2
        phase = (instants - boundary) / ui
        phase = (phase + 0.5) % 1.0 - 0.5
        width = 1.0 - (phase.max() - phase.min())
    return {"eye_height_mv": openings[best] * 1e3, "eye_width_ui": width, "bit_errors": errors,
            "latency_ps": delays[best] * 1e12}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus", type=Path, help="the JSON file that measure/prbs.py wrote with the stimulus")
    parser.add_argument("record", nargs="?", help="wrdata record with columns time and vdiff (default: eye.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        record = runlog.record_path(args.record, "eye.txt")
        stimulus = json.loads(Path(args.stimulus).read_text())
        data = read(record, ["time", "vdiff"])
        figures = measure(data[:, 0], data[:, 1], stimulus)
    except (OSError, ValueError, KeyError) as error:
        fail(f"stimulus {args.stimulus}: {error}")
    except RecordError as error:
        fail(str(error))
    print(f"eye_height_mv = {figures['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {figures['eye_width_ui']:.4f}")
    print(f"bit_errors = {figures['bit_errors']}")
    print(f"latency_ps = {figures['latency_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
