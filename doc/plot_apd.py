"""The avalanche gain against temperature before and after the one-point trim, from an apd_trim run, for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import runlog  # noqa: E402
from measure.record import RecordError, fail  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
TEMPS = [(-40, "m40c"), (27, "27c"), (85, "85c")]
WINDOW = (4.2, 6.4)


def gains(log, label):
    """M at -40, 27 and 85 C from one corner's command.log; label '' after the trim, '_untrimmed' at code 16."""
    found = runlog.figures(log, [f"m{label}_{tag}" for _, tag in TEMPS] + ["trim_code"])
    return [found[f"m{label}_{tag}"] for _, tag in TEMPS], int(found["trim_code"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the apd_trim run's folder, holding a folder for each corner")
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    temps = [t for t, _ in TEMPS]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    try:
        for corner in CORNERS:
            log = args.run / corner / "command.log"
            before, _ = gains(log, "_untrimmed")
            after, code = gains(log, "")
            axes[0].plot(temps, before, "o-", color=COLOURS[corner], label=corner)
            axes[1].plot(temps, after, "o-", color=COLOURS[corner], label=f"{corner}, code {code}")
    except RecordError as error:
        fail(str(error))
    for axis, title in zip(axes, ["code 16, untrimmed", "after the trim at 27 C"]):
        axis.axhspan(*WINDOW, color="0.9", zorder=0)
        axis.set_yscale("log")
        axis.set_xlabel("temperature (C)")
        axis.set_title(title, fontsize=10)
        axis.set_xticks(temps)
        axis.legend(fontsize=7)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("multiplication M")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
