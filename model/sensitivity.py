"""sensitivity: the front end's block runs at this corner, then the model's sensitivity at BER 1e-12 for both rates;
with the argument apd, at 2.5 Gb/s in the avalanche assembly at its trimmed code instead.

The AC and noise runs sit at the mean photocurrent of the input at the sensitivity: the first at the
binding input's mean, each next one at the mean of the figure before, until two agree within 2%. The
avalanche assembly's first run takes the light of the specification's sensitivity at 2.5 Gb/s.
"""

import sys

import numpy as np

from measure.record import RecordError, fail
from model import frontend, link, spice

RATES = {"2g5": (2.5e9, 1, 80e-6), "1g25": (1.25e9, 0, 40e-6)}
# the specification's assembly's sensitivity at 2.5 Gb/s at tt, about 15.4 uApp: where the avalanche runs start
SPEC_2G5 = 15.4e-6
TARGET_M = 5.3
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
    la_run(folder, rate, frontend.figure(log, "ctle_cm"))
    return frontend.load(rate, folder / "response_lines.txt", folder / "noise_density.txt", folder / "la_noise_density.txt",
                         folder / "noise_density_full.txt", folder / "la_noise_density_full.txt")


def la_run(folder, rate, cm):
    """The LA's noise run with its inputs at the CTLE's output common mode."""
    text = spice.deck(f"LA noise, inputs at {cm:.4f} V", "bench/la_noise.spice",
                      params=[("cm", cm)], csparams=[("fband", rate), ("ffull", frontend.FULL_BAND)])
    spice.run(folder, "la", text, expect=["la_noise_density.txt", "la_noise_density_full.txt"])


def trimmed_code(folder):
    """The code that the one-point trim at 27 C picks on this corner."""
    try:
        from model import avalanche  # the avalanche assembly's command benches, which hold the trim's search
    except ImportError as error:
        raise link.ModelError(f"no trim for the avalanche assembly: {error}") from None
    code, _ = avalanche.trim(folder)
    return code


def apd_block_runs(folder, code, primary):
    """The avalanche assembly's runs at 2.5 Gb/s and one primary photocurrent: the FrontEnd with its multiplied shot noise.

    S_shot = 2 q M^2 F(M) I_primary, in diode current, through the same response as the signal.
    """
    rate, setting = RATES["2g5"][:2]
    f1, count = frontend.lines(rate)
    text = spice.deck(f"front end, avalanche assembly at trim {code}, {primary * 1e6:.3f} uA primary mean",
                      "bench/apd_small_signal.spice",
                      params=[("imean", primary), ("rate", setting), ("trim", code), ("ripple", 0), ("vpd0", 12.9)],
                      csparams=[("imean", primary), ("f1", f1), ("lines", count), ("fstop", f1 * count),
                                ("fband", rate), ("ffull", frontend.FULL_BAND)])
    log = spice.run(folder, "frontend", text,
                    expect=["response_lines.txt", "response_sweep.txt", "noise_density.txt", "noise_density_full.txt"])
    m = frontend.figure(log, "apd_m")
    la_run(folder, rate, frontend.figure(log, "ctle_cm"))
    front = frontend.load(rate, folder / "response_lines.txt", folder / "noise_density.txt", folder / "la_noise_density.txt",
                          folder / "noise_density_full.txt", folder / "la_noise_density_full.txt", multiplication=m)
    shot = frontend.shot_density(primary, m)
    sweep = folder / "response_sweep.txt"
    front.shot_noise = frontend.shot_rms(sweep, folder / "noise_density.txt", rate, shot, m)
    front.shot_noise_full = frontend.shot_rms(sweep, folder / "noise_density_full.txt", frontend.FULL_BAND, shot, m)
    return front


def solve(folder, rate, setting, start, runs=None):
    """(front end, analysis) with the runs at the mean photocurrent of the sensitivity.

    runs(current) makes the FrontEnd at one mean; the specification's assembly's block runs by default.
    """
    runs = runs or (lambda current: block_runs(folder, rate, setting, current))
    current = frontend.mean_current(start)
    previous = None
    for _ in range(PASSES):
        front = runs(current)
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


def avalanche_figures(folder, sens_a):
    """The avalanche assembly at 2.5 Gb/s and its trimmed code, starting from the primary sensitivity sens_a.

    The model's sensitivity is in primary photocurrent; M times it is the diode's.
    """
    rate, setting = RATES["2g5"][:2]
    code = trimmed_code(folder)
    front, result = solve(folder, rate, setting, sens_a, runs=lambda current: apd_block_runs(folder, code, current))
    primary = result["sens_a"]
    return [f"apd_trim_code = {code}",
            f"apd_gain_m = {front.multiplication:.4f}",
            f"apd_excess_noise = {frontend.excess_noise(front.multiplication):.4f}",
            f"apd_sens_uapp = {front.multiplication * primary * 1e6:.3f}",
            f"apd_sens_primary_uapp = {primary * 1e6:.4f}",
            f"apd_oma_dbm = {frontend.oma_dbm(primary):.3f}",
            f"apd_shot_noise_mv = {front.shot_noise * 1e3:.4f}",
            f"apd_sigma_mv = {result['sigma_v'] * 1e3:.4f}",
            f"apd_sigma_full_mv = {front.sigma_full * 1e3:.4f}",
            f"apd_zt_kohm = {result['zt_ohm'] / 1e3:.4f}"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["apd"]):
        fail("usage: python3 -m model.sensitivity [apd]")
    try:
        _, _, folder = spice.environment()
        if argv == ["apd"]:
            print("\n".join(avalanche_figures(folder / "apd", SPEC_2G5 / TARGET_M)))
            return 0
        lines = []
        for tag, (rate, setting, start) in RATES.items():
            front, result = solve(folder / tag, rate, setting, start)
            write_ber(folder / tag / "ber.txt", front, result)
            suffix = "" if tag == "2g5" else f"_{tag}"
            _, ctle_density = frontend.density(folder / tag / "noise_density.txt", frontend.CTLE_NOISE_COLUMNS, rate)
            lines += [f"sens{suffix}_uapp = {result['sens_a'] * 1e6:.3f}",
                      f"oma{suffix}_dbm = {frontend.oma_dbm(result['sens_a']):.3f}",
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
