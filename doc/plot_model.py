"""Response, input noise and BER plots of the sensitivity run's records, for the datasheet."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.record import RecordError, fail, read  # noqa: E402
from model.frontend import RESPONSE_COLUMNS, RESPONSIVITY, figure as log_figure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
# tag, label, the figure's name in command.log, the frequency that the chain's response is relative to
RATES = [("2g5", "2.5 Gb/s", "sens_uapp", 158e6), ("1g25", "1.25 Gb/s", "sens_1g25_uapp", 112e6)]
DC_CURRENT = RESPONSIVITY * 1e-3
Q = 7.03
LOG_BER = math.log10(0.5 * math.erfc(Q / math.sqrt(2)))


def db(x):
    return 20 * np.log10(np.abs(x))


def response(folder):
    """frequency, photocurrent, TIA output and last CTLE stage, per volt of light."""
    data = read(folder / "response_sweep.txt", RESPONSE_COLUMNS)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def at(frequency, values, f):
    return np.interp(np.log10(f), np.log10(frequency), values)


def plot_response(run, corners):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100, sharey=True)
    for axes, (tag, label, _, reference) in zip(panels, RATES):
        frequency, ipd, tia, ctle = response(run / corners[0] / tag)
        gain = db(ctle / tia)
        chain = db(ctle / ipd)
        axes.semilogx(frequency, db(ipd / DC_CURRENT), color="tab:gray", label="photodiode ladder")
        axes.semilogx(frequency, gain, color="tab:orange", label="ctle gain")
        axes.semilogx(frequency, chain - at(frequency, chain, reference), color="tab:blue", label="chain from the photocurrent")
        light = db(ctle / DC_CURRENT)
        axes.semilogx(frequency, light - at(frequency, light, reference), color="black", label="ladder and chain")
        # guides 3 dB under the ctle gain, over the decade from where it has risen 1 dB
        if not np.any(gain > gain[0] + 1):
            raise RecordError(f"{run / corners[0] / tag}: the ctle gain never rises 1 dB above its value at {frequency[0]:.3g} Hz")
        start = frequency[np.argmax(gain > gain[0] + 1)]
        span = np.array([start, 10 * start])
        for slope, style in [(5, ":"), (10, "--")]:
            axes.semilogx(span, gain[0] - 2 + slope * np.log10(span / start), color="black", linestyle=style,
                          linewidth=0.8, label=f"+{slope} dB/decade")
        axes.set_title(f"{label} setting, {corners[0]}, chain re {reference / 1e6:.0f} MHz", fontsize=8)
        axes.set_xlim(1e6, 1e10)
        axes.set_ylim(-25, 15)
        axes.set_xlabel("frequency (Hz)")
        axes.grid(alpha=0.3, which="both", linewidth=0.4)
    panels[0].set_ylabel("gain (dB)")
    panels[0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    return figure


def plot_noise(run, corners):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    curves = [(corner, "2g5", "-", corner) for corner in corners] + [(corners[0], "1g25", "--", f"{corners[0]}, 1.25 Gb/s setting")]
    for corner, tag, style, label in curves:
        folder = run / corner / tag
        frequency, ipd, _, ctle = response(folder)
        noise = read(folder / "noise_density.txt", ["frequency", "onoise_spectrum"])
        if noise[0, 0] < frequency[0] or noise[-1, 0] > frequency[-1]:
            raise RecordError(f"{folder}: the noise sweep reaches beyond the response sweep")
        chain = 10 ** (at(frequency, db(ctle / ipd), noise[:, 0]) / 20)
        axes.semilogx(noise[:, 0], noise[:, 1] / chain * 1e12, color=COLOURS.get(corner), linestyle=style, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.set_title("input-referred noise current density", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3, which="both", linewidth=0.4)
    axes.legend(fontsize=7, title="2.5 Gb/s setting", title_fontsize=7)
    figure.tight_layout()
    return figure


def plot_ber(run, corners):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    bottom, top = -16, -4
    span, dots = [], {tag: [] for tag, *_ in RATES}
    for corner in corners:
        for (tag, label, name, _), style in zip(RATES, ["-", "--"]):
            data = read(run / corner / tag / "ber.txt", ["ipp_ua", "log10_ber"])
            sens = log_figure(run / corner / "command.log", name)
            colour = COLOURS.get(corner)
            axes.plot(data[:, 0], data[:, 1], color=colour, linestyle=style, linewidth=1,
                      label=corner if tag == "2g5" else None)
            axes.plot(sens, LOG_BER, "o", color=colour, markersize=4)
            dots[tag].append(sens)
            span += list(data[(data[:, 1] <= top) & (data[:, 1] >= bottom), 0])
    if not span:
        raise RecordError(f"{run}: no BER curve between 1e{bottom} and 1e{top}")
    axes.set_xlim(0.9 * min(span), 1.05 * max(span))
    axes.set_ylim(bottom, top)
    axes.axhline(LOG_BER, color="black", linewidth=0.8)
    axes.text((max(dots["1g25"]) + min(dots["2g5"])) / 2, LOG_BER + 0.2, f"BER 1e-12 (Q = {Q})", fontsize=7, ha="center", va="bottom")
    axes.plot([], [], color="black", linestyle="-", label="2.5 Gb/s")
    axes.plot([], [], color="black", linestyle="--", label="1.25 Gb/s")
    axes.set_xlabel("input current (uApp)")
    axes.set_ylabel("log10 BER")
    axes.set_title("model BER, dots at the sensitivity", fontsize=9)
    axes.grid(alpha=0.3, linewidth=0.4)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    return figure


PLOTS = {"response": plot_response, "noise": plot_noise, "ber": plot_ber}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=PLOTS)
    parser.add_argument("run", type=Path, help="the sensitivity run's folder, with a folder per corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, the first one for the response")
    args = parser.parse_args(argv)
    try:
        figure = PLOTS[args.plot](args.run, args.corners.split(","))
    except RecordError as error:
        fail(str(error))
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
