"""Eye diagrams of the eye runs, folded on two UI, typical and worst corner for each rate, for the datasheet."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.eye import measure  # noqa: E402
from measure.record import RecordError, fail, read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def fold(time, volts, stimulus):
    """(two UI of time in UI, one row of volts per measured bit but the last)."""
    ui = stimulus["ui"]
    first = stimulus["settle_bits"]
    count = stimulus["measured_bits"]

    # centre the plot half a UI from the mean zero crossing
    cross = np.nonzero(np.signbit(volts[:-1]) != np.signbit(volts[1:]))[0]
    cross = cross[time[cross] > stimulus["start"] + first * ui]
    if len(cross) == 0:
        raise RecordError("the record never crosses zero after the settling bits")
    instants = time[cross] - volts[cross] * (time[cross + 1] - time[cross]) / (volts[cross + 1] - volts[cross])
    angle = np.angle(np.mean(np.exp(2j * np.pi * (instants - stimulus["start"]) / ui)))
    centre = stimulus["start"] + (angle / (2 * np.pi) + 0.5) * ui

    grid = np.linspace(-ui, ui, 200)
    traces = [np.interp(centre + bit * ui + grid, time, volts) for bit in range(first, first + count - 1)]
    return grid / ui, np.array(traces)


def corner_eyes(stimulus_path, run, corners):
    """{corner: (time, volts, figures)} of one eye run."""
    try:
        stimulus = json.loads(stimulus_path.read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"stimulus {stimulus_path}: {error}") from None
    eyes = {}
    for corner in corners:
        record = run / corner / "eye.txt"
        data = read(record, ["time", "vdiff"])
        try:
            figures = measure(data[:, 0], data[:, 1], stimulus)
        except RecordError as error:
            raise RecordError(f"{record}: {error}") from None
        eyes[corner] = (data[:, 0], data[:, 1], figures)
    return stimulus, eyes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path)
    parser.add_argument("--rate", nargs=3, action="append", required=True, metavar=("LABEL", "STIMULUS", "RUN"),
                        help="a row: its label, the stimulus JSON and the eye run's folder with a folder per corner")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, the first one drawn in every row")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    figure, panels = plt.subplots(len(args.rate), 2, figsize=(6, 2.2 * len(args.rate)), dpi=100,
                                  sharex=True, sharey="row", squeeze=False)
    try:
        for row, (label, stimulus_path, run) in zip(panels, args.rate):
            stimulus, eyes = corner_eyes(Path(stimulus_path), Path(run), corners)
            for corner, (time, volts, figures) in eyes.items():
                print(f"{label} {corner}: height {figures['eye_height_mv']:.1f} mV, width {figures['eye_width_ui']:.3f} UI, "
                      f"{figures['bit_errors']} bit errors")
            worst = min(eyes, key=lambda corner: eyes[corner][2]["eye_height_mv"])
            print(f"{label}: worst corner {worst}")
            for axes, corner in zip(row, [corners[0], worst]):
                time, volts, figures = eyes[corner]
                grid, traces = fold(time, volts, stimulus)
                axes.plot(grid, traces.T * 1e3, color="tab:blue", linewidth=0.4)
                kind = "worst" if corner == worst else "typical"
                axes.set_title(f"{label}, {corner} ({kind}): {figures['eye_height_mv']:.0f} mV, "
                               f"{figures['eye_width_ui']:.2f} UI", fontsize=8)
                axes.grid(alpha=0.3)
            row[0].set_ylabel("outp - outn (mV)")
    except RecordError as error:
        fail(str(error))
    for axes in panels[-1]:
        axes.set_xlabel("time from the eye centre (UI)")
    figure.tight_layout()
    # a few hundred overlaid traces: a palette of 64 colours keeps the PNG small
    figure.canvas.draw()
    Image.fromarray(np.asarray(figure.canvas.buffer_rgba())[..., :3]).quantize(64).save(args.out, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
