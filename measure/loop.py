"""Unity-gain frequency and phase margin of a loop broken for AC, from the injected and returned signals."""

import argparse
import sys

import numpy as np

from measure import runlog
from measure.record import RecordError, fail, read


NOT_REGULATING = -180.0


def crossings(freq, gain):
    """[(ugf in Hz, phase margin in degrees)] at every frequency where the loop gain's magnitude crosses 1, either way."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    above = magnitude > 1
    found = []
    for cross in np.nonzero(above[:-1] != above[1:])[0] + 1:
        # log-log interpolation of the crossing
        x0, x1 = np.log(freq[cross - 1]), np.log(freq[cross])
        y0, y1 = np.log(magnitude[cross - 1]), np.log(magnitude[cross])
        share = y0 / (y0 - y1)
        ugf = np.exp(x0 + share * (x1 - x0))
        phase_at = phase[cross - 1] + share * (phase[cross] - phase[cross - 1])
        found.append((float(ugf), float(180 + np.degrees(phase_at))))
    return found


def margin(freq, gain):
    """(ugf in Hz, phase margin in degrees) of the loop gain, positive real at DC for negative feedback.

    A loop gain that crosses 1 more than once is judged at its worst: the least phase margin over
    every crossing, with that crossing's frequency. A loop that does not regulate at its lowest
    frequency, where its gain is not above 1 with a positive real part (the wrong sign, or an
    amplifier at its rail), has no margin to read: its ugf is None and its margin NOT_REGULATING,
    the phase of a loop inverted at DC.
    """
    if len(freq) < 10:
        raise RecordError(f"only {len(freq)} frequencies")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or gain[0].real <= 0:
        return None, NOT_REGULATING
    if magnitude[-1] >= 1:
        raise RecordError(f"the loop gain is still {magnitude[-1]:.3g} at {freq[-1]:.3g} Hz")
    return min(crossings(freq, gain), key=lambda found: found[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata record with columns frequency, re and im of the loop gain (default: loop.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        record = runlog.record_path(args.record, "loop.txt")
        data = read(record, ["frequency", "loop_re", "loop_im"])
        gain = data[:, 1] + 1j * data[:, 2]
        ugf, pm = margin(data[:, 0], gain)
    except RecordError as error:
        fail(str(error))
    if ugf is not None and len(crossings(data[:, 0], gain)) > 1:
        listed = ", ".join(f"{f / 1e3:.4g} khz {m:.2f} deg" for f, m in crossings(data[:, 0], gain))
        print(f"note: the loop gain crosses 1 at {listed}; the least margin is judged", file=sys.stderr)
    if ugf is None:
        print(f"note: the loop does not regulate: its gain is {gain[0].real:.3g}{gain[0].imag:+.3g}j at {data[0, 0]:.3g} Hz", file=sys.stderr)
    else:
        print(f"ugf_khz = {ugf / 1e3:.4g}")
    print(f"pm_deg = {pm:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
