"""sensitivity: the front end's block runs at this corner, then the model's sensitivity at BER 1e-12 for both rates.

The AC and noise runs sit at the mean photocurrent of the input at the sensitivity: the first at the
binding input's mean, each next one at the mean of the figure before, until two agree within 2%.
"""

import sys

import numpy as np

from measure.record import RecordError, fail
from model import frontend, link, spice

RATES = {"2g5": (2.5e9, 1, 80e-6), "1g25": (1.25e9, 0, 40e-6)}
PASSES = 4
AGREE = 0.02


def block_runs(folder, rate, setting, current):
    """The front end's AC and noise runs and the LA's noise run, at one photocurrent; the FrontEnd they make."""
    f1, count = frontend.lines(rate)
    text = spice.deck(f"front end, {rate / 1e9:g} Gb/s setting, {current * 1e6:.3f} uA mean",
                      "bench/frontend_small_signal.spice",
                      params=[("imean", current), ("rate", setting)],
                      csparams=[("f1", f1), ("lines", count), ("fstop", f1 * count), ("fband", rate),
                                ("ffull", frontend.FULL_BAND)])
    log = spice.run(folder, "frontend", text,
                    expect=["response_lines.txt", "response_sweep.txt", "noise_density.txt", "noise_density_full.txt"])
    cm = frontend.figure(log, "ctle_cm")
    text = spice.deck(f"LA noise, inputs at {cm:.4f} V", "bench/la_noise.spice",
                      params=[("cm", cm)], csparams=[("fband", rate), ("ffull", frontend.FULL_BAND)])
    spice.run(folder, "la", text, expect=["la_noise_density.txt", "la_noise_density_full.txt"])
    return frontend.load(rate, folder / "response_lines.txt", folder / "noise_density.txt", folder / "la_noise_density.txt",
                         folder / "noise_density_full.txt", folder / "la_noise_density_full.txt")


def solve(folder, rate, setting, start):
    """(front end, analysis) with the runs at the mean photocurrent of the sensitivity."""
    current = frontend.mean_current(start)
    previous = None
    for _ in range(PASSES):
        front = block_runs(folder, rate, setting, current)
        result = frontend.analyse(front)
        print(f"{rate / 1e9:g} Gb/s at {current * 1e6:.2f} uA mean: {result['sens_a'] * 1e6:.3f} uApp", file=sys.stderr)
        if previous is not None and abs(result["sens_a"] - previous) <= AGREE * previous:
            return front, result
        previous = result["sens_a"]
        current = frontend.mean_current(previous)
    raise link.ModelError(f"the sensitivity moved by more than {AGREE:.0%} after {PASSES} operating points")


def write_ber(path, front, result):
    """log10 BER against the peak-to-peak photocurrent at the sensitivity's sampling delay, for the datasheet."""
    amplitudes = np.linspace(0.5, 2.0, 61) * result["sens_a"]
    curve = link.ber_curve(result["pulse"], frontend.pattern(), front.sigma, front.offset, amplitudes, result["delay"])
    rows = ["ipp_ua log10_ber"] + [f"{a * 1e6:.4f} {b:.4f}" for a, b in zip(amplitudes, curve)]
    path.write_text("\n".join(rows) + "\n")


def main():
    try:
        _, _, folder = spice.environment()
        lines = []
        for tag, (rate, setting, start) in RATES.items():
            front, result = solve(folder / tag, rate, setting, start)
            write_ber(folder / tag / "ber.txt", front, result)
            suffix = "" if tag == "2g5" else f"_{tag}"
            _, ctle_density = frontend.density(folder / tag / "noise_density.txt", frontend.CTLE_NOISE_COLUMNS, rate)
            lines += [f"sens{suffix}_uapp = {result['sens_a'] * 1e6:.3f}",
                      f"sens_window{suffix}_uapp = {result['sens_window_a'] * 1e6:.3f}",
                      f"window_worst_ui_{tag} = {result['window_ui']:.4f}",
                      f"sens_no_offset{suffix}_uapp = {result['sens_no_offset_a'] * 1e6:.3f}",
                      f"offset_share_pct_{tag} = {(1 - result['sens_no_offset_a'] / result['sens_a']) * 100:.2f}",
                      f"zt_kohm_{tag} = {result['zt_ohm'] / 1e3:.4f}",
                      f"sigma_mv_{tag} = {result['sigma_v'] * 1e3:.4f}",
                      f"sigma_full_mv_{tag} = {front.sigma_full * 1e3:.4f}",
                      f"ctle_noise_mv_{tag} = {front.ctle_noise * 1e3:.4f}",
                      f"ctle_noise_full_mv_{tag} = {front.ctle_noise_full * 1e3:.4f}",
                      f"ctle_density_nv_{tag} = {ctle_density[-1] * 1e9:.3f}",
                      f"la_noise_mv_{tag} = {front.la_noise * 1e3:.4f}",
                      f"la_noise_full_mv_{tag} = {front.la_noise_full * 1e3:.4f}",
                      f"offset_mv_{tag} = {result['offset_v'] * 1e3:.4f}",
                      f"main_cursor_kohm_{tag} = {result['main_v_per_a'] / 1e3:.4f}",
                      f"isi_kohm_{tag} = {result['isi_v_per_a'] / 1e3:.4f}",
                      f"eye_kohm_{tag} = {result['eye_v_per_a'] / 1e3:.4f}"]
    except (RecordError, link.ModelError) as error:
        fail(str(error))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
