"""Eye diagram of a bench record, folded on two UI, for the datasheet."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.eye import measure  # noqa: E402
from measure.record import read  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stimulus", type=Path)
    parser.add_argument("record", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    stimulus = json.loads(args.stimulus.read_text())
    data = read(args.record, ["time", "vdiff"])
    time, volts = data[:, 0], data[:, 1]
    figures = measure(time, volts, stimulus)
    ui = stimulus["ui"]
    first = stimulus["settle_bits"]
    count = stimulus["measured_bits"]

    # centre the plot half a UI from the mean zero crossing
    cross = np.nonzero(np.signbit(volts[:-1]) != np.signbit(volts[1:]))[0]
    cross = cross[time[cross] > stimulus["start"] + first * ui]
    instants = time[cross] - volts[cross] * (time[cross + 1] - time[cross]) / (volts[cross + 1] - volts[cross])
    angle = np.angle(np.mean(np.exp(2j * np.pi * (instants - stimulus["start"]) / ui)))
    centre = stimulus["start"] + (angle / (2 * np.pi) + 0.5) * ui

    grid = np.linspace(-ui, ui, 200)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for bit in range(first, first + count - 1):
        at = centre + bit * ui + grid
        axes.plot(grid / ui, np.interp(at, time, volts) * 1e3, color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.set_xlabel("time from the eye centre (UI)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(args.title or f"height {figures['eye_height_mv']:.0f} mV, width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
