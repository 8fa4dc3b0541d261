import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scipy.optimize import brentq
from scipy.special import log_ndtr

from measure.record import RecordError
from model import frontend, link, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
UI = 400e-12
PRBS = frontend.pattern()
ALTERNATING = np.array([1, 0] * 64)
# the series is cut at 120 lines a bit rate, which leaves 0.2% near a kink of the response
PHASES = 256
PER_RATE = 120


def lines(bits):
    return np.arange(1, bits * PER_RATE + 1) / (bits * UI)


def single_pole(tau, bits=len(PRBS)):
    f = lines(bits)
    return link.pulse_response(1 / (1 + 2j * np.pi * f * tau), UI, bits, edge_ui=0.0, dc=1.0, phases=PHASES)


def flat(gain, bits=len(ALTERNATING)):
    f = lines(bits)
    return link.pulse_response(np.full(len(f), gain, dtype=complex), UI, bits, edge_ui=0.3, dc=0.0, phases=PHASES)


def test_single_pole_eye_and_isi_in_closed_form():
    # step response 1 - exp(-t/tau): at the end of the bit the main cursor is 1 - exp(-T/tau), the
    # later cursors add up to exp(-T/tau), and the eye is an isolated one over an isolated zero
    tau = UI / 2
    delay, eye, cursor = link.best_phase_eye(single_pole(tau), PRBS, PHASES)
    assert delay == PHASES
    assert eye == pytest.approx(1 - 2 * np.exp(-UI / tau), abs=2.5e-3)
    assert cursor[0] == pytest.approx(1 - np.exp(-UI / tau), abs=2.5e-3)
    assert link.isi(cursor) == pytest.approx(np.exp(-UI / tau), abs=2.5e-3)


def test_single_pole_eye_closes_as_the_pole_falls():
    eyes = [link.best_phase_eye(single_pole(tau), PRBS, PHASES)[1] for tau in (UI / 4, UI / 2, UI)]
    assert eyes[0] > eyes[1] > eyes[2]
    assert eyes[2] == pytest.approx(1 - 2 * np.exp(-1), abs=2.5e-3)


def test_noise_only_sensitivity_is_two_q_sigma_over_the_transimpedance():
    zt, sigma = 2e3, 1e-3
    amplitude, _ = link.sensitivity(flat(zt), ALTERNATING, sigma, offset=0.0, phases=PHASES)
    assert amplitude == pytest.approx(2 * link.Q_TARGET * sigma / zt, rel=2e-3)


def test_offset_adds_twice_itself_over_the_transimpedance():
    zt, sigma, offset = 2e3, 1e-3, 4e-3
    amplitude, _ = link.sensitivity(flat(zt), ALTERNATING, sigma, offset, phases=PHASES)
    assert amplitude == pytest.approx((2 * link.Q_TARGET * sigma + 2 * offset) / zt, rel=2e-3)


def test_target_is_q_of_7_03():
    assert np.exp(link.LOG_BER_TARGET) == pytest.approx(1.03e-12, rel=1e-2)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_in_the_noise_shows_in_the_sensitivity(factor):
    # with an offset the sensitivity is not proportional to the noise: only its noise part moves
    zt, sigma, offset = 2e3, 1e-3, 4e-3
    moved, _ = link.sensitivity(flat(zt), ALTERNATING, sigma * factor, offset, phases=PHASES)
    assert moved == pytest.approx((2 * link.Q_TARGET * sigma * factor + 2 * offset) / zt, rel=2e-3)


def window_pulse(early, late, phases=80, bits=len(ALTERNATING)):
    """A pulse whose alternating levels are +-w(d) at d UI into the bit: w rises early per UI to 0.5 at 0.5 UI, then falls late per UI.

    p is w over the first bit and -w over the second, so a one reads w(d) and a zero -w(d).
    """
    d = np.arange(phases) / phases
    w = np.where(d < 0.5, 0.5 - early * (0.5 - d), 0.5 - late * (d - 0.5))
    shape = np.zeros(bits * phases)
    shape[:phases], shape[phases:2 * phases] = w, -w
    return shape


@pytest.mark.parametrize("early, late, worst", [(1.0, 2.0, 0.3), (2.0, 1.0, 0.3), (1.0, 1.5, 0.35), (1.5, 1.0, 0.35)])
def test_window_takes_the_worst_phase_within_a_tenth_of_a_ui(early, late, worst):
    # levels +-A w: the least amplitude is (Q sigma + v_os) / w, at w = 0.5 for the best phase, and at
    # 0.1 UI on the steeper side for the window
    sigma, offset, phases = 1e-3, 2e-3, 80
    shape = window_pulse(early, late, phases)
    best, delay = link.sensitivity(shape, ALTERNATING, sigma, offset, phases=phases)
    assert delay == phases // 2
    assert best == pytest.approx((link.Q_TARGET * sigma + offset) / 0.5, rel=1e-6)
    window, at = link.window_sensitivity(shape, ALTERNATING, sigma, offset, delay, phases=phases)
    assert window == pytest.approx((link.Q_TARGET * sigma + offset) / worst, rel=1e-6)
    assert at == delay + (8 if late > early else -8)


def test_window_that_is_no_whole_number_of_phases_fails():
    with pytest.raises(link.ModelError, match="whole number"):
        link.window_sensitivity(window_pulse(1.0, 1.0, 64), ALTERNATING, 1e-3, 0.0, 32, phases=64)


# a synthetic front end on the lines of the 2.5 Gb/s pattern: its ladder falls as the transimpedance
# rises, Z_tia = Z0 (1 + j f / F0) and H_pd = 1 / (1 + j f / F0), so the chain from the light is
# flat at Z0 A, with no isi, while the transimpedance at the midband depends on where the midband is
RATE = 2.5e9
Z0, F0, GAIN = 1e3, 500e6, 1.5
CTLE_MV, LA_MV = 1.0, 0.6
MIDBAND = np.sqrt(10e6 * RATE)


def zero(f):
    return 1 + 1j * np.asarray(f) / F0


def synthetic_front(gain=GAIN, noise=1.0):
    f1, count = frontend.lines(RATE)
    f = f1 * np.arange(1, count + 1)
    return frontend.FrontEnd(rate=RATE, frequency=f, ladder=1 / zero(f), transimpedance=Z0 * zero(f),
                             equalizer=np.full(count, gain, dtype=complex), ctle_noise=CTLE_MV * 1e-3 * noise,
                             la_noise=LA_MV * 1e-3 * noise, ctle_noise_full=2e-3, la_noise_full=1e-3)


def prbs_sensitivity(zt, sigma, offset):
    """The least A with the mean BER of PRBS7 at Q(7.03), with the pattern's mean removed.

    A flat chain puts the 64 ones at +63/127 A Zt and the 63 zeros at -64/127 A Zt; without the offset and
    with equal levels this is (2 Q sigma + 2 v_os) / Zt.
    """
    def excess(amplitude):
        ones = log_ndtr(-(63 / 127 * amplitude * zt - offset) / sigma)
        zeros = log_ndtr(-(64 / 127 * amplitude * zt - offset) / sigma)
        return np.logaddexp(ones + np.log(64), zeros + np.log(63)) - np.log(127) - link.LOG_BER_TARGET
    return brentq(excess, 1e-9, 1e-2, xtol=1e-18, rtol=1e-12)


def closed_form(gain=GAIN, noise=1.0):
    zt = Z0 * gain
    sigma = np.hypot(CTLE_MV, LA_MV) * 1e-3 * noise
    offset = frontend.OFFSET_A * zt * abs(zero(MIDBAND))
    return zt, sigma, offset


# the series, cut at eight lines a bit rate, overshoots the flat top by under 1%
SERIES = 0.01


def test_prbs_levels_are_close_to_the_equal_level_formula():
    zt, sigma, offset = closed_form()
    assert prbs_sensitivity(zt, sigma, offset) == pytest.approx((2 * link.Q_TARGET * sigma + 2 * offset) / zt, rel=3e-3)


def test_synthetic_front_end_in_closed_form():
    front = synthetic_front()
    zt, sigma, offset = closed_form()
    assert front.midband == pytest.approx(158.11e6, rel=1e-4)
    assert front.sigma == pytest.approx(np.hypot(1.0e-3, 0.6e-3), rel=1e-12)
    assert front.zt_mid == pytest.approx(zt * abs(zero(MIDBAND)), rel=1e-3)
    assert front.offset == pytest.approx(offset, rel=1e-3)
    result = frontend.analyse(front)
    assert result["sens_a"] == pytest.approx(prbs_sensitivity(zt, sigma, offset), rel=SERIES)
    assert result["sens_no_offset_a"] == pytest.approx(prbs_sensitivity(zt, sigma, 0.0), rel=SERIES)
    assert result["sens_a"] == pytest.approx(15.16e-6, rel=SERIES)


@pytest.mark.parametrize("gain, noise", [(2 * GAIN, 1.0), (GAIN, 2.0), (GAIN / 2, 1.0)])
def test_a_factor_of_two_in_the_gain_or_the_noise_shows_in_the_front_end(gain, noise):
    # the offset scales with the gain, so only the noise part of the sensitivity follows the gain
    result = frontend.analyse(synthetic_front(gain, noise))
    assert result["sens_a"] == pytest.approx(prbs_sensitivity(*closed_form(gain, noise)), rel=SERIES)


def test_front_end_window_is_the_link_window_at_its_noise_and_offset():
    front = synthetic_front()
    result = frontend.analyse(front)
    shape = frontend.pulse(front)
    expected, at = link.window_sensitivity(shape, frontend.pattern(), front.sigma, front.offset, result["delay"])
    assert result["sens_window_a"] == pytest.approx(expected, rel=1e-9)
    assert result["window_ui"] == pytest.approx((at - result["delay"]) / link.PHASES)
    assert abs(result["window_ui"]) <= link.WINDOW_UI + 1e-12
    assert result["sens_window_a"] >= result["sens_a"]


def test_inverted_chain_gives_no_figure():
    front = synthetic_front()
    front.equalizer = -front.equalizer
    with pytest.raises(link.ModelError, match="closed"):
        frontend.analyse(front)


def test_closed_eye_gives_no_figure():
    with pytest.raises(link.ModelError):
        link.sensitivity(single_pole(20 * UI), PRBS, 1e-3, 0.0, phases=PHASES)


def wrdata(path, columns, rows):
    """A record as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<17s}" for name in columns)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in np.atleast_2d(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_record(path, frequency, density=1e-8, columns=frontend.CTLE_NOISE_COLUMNS):
    density = np.broadcast_to(density, np.shape(frequency))
    return wrdata(path, columns, np.column_stack([frequency, density]))


def band(top, count):
    return np.linspace(frontend.BAND_LOW, top, count)


# records of the synthetic front end as the benches write them: per volt of light, 51 uA of
# photocurrent through the ladder, the tia's output Z0 times that, the last ctle stage GAIN times it;
# the ctle's power density rises linearly to the bit rate and the la's is flat, so that the trapezoid
# rule is exact; over the full band both are flat
DC_CURRENT = 51e-6
CTLE_SLOPE = 2 * (CTLE_MV * 1e-3) ** 2 / (RATE ** 2 - frontend.BAND_LOW ** 2)
LA_FLAT = (LA_MV * 1e-3) / np.sqrt(RATE - frontend.BAND_LOW)
CTLE_FULL, LA_FULL = 15e-9, 9e-9
FULL_SPAN = frontend.FULL_BAND - frontend.BAND_LOW
NAMES = ["response_lines.txt", "noise_density.txt", "la_noise_density.txt", "noise_density_full.txt",
         "la_noise_density_full.txt"]


def write_records(folder, rate=RATE):
    f1, count = frontend.lines(rate)
    f = f1 * np.arange(1, count + 1)
    ipd = DC_CURRENT / zero(f)
    tia = ipd * Z0 * zero(f)
    ctle = tia * GAIN
    wrdata(folder / NAMES[0], frontend.RESPONSE_COLUMNS,
           np.column_stack([f, ipd.real, ipd.imag, tia.real, tia.imag, ctle.real, ctle.imag]))
    low = band(rate, 1000)
    noise_record(folder / NAMES[1], low, np.sqrt(CTLE_SLOPE * low))
    noise_record(folder / NAMES[2], low, LA_FLAT, frontend.LA_NOISE_COLUMNS)
    full = band(frontend.FULL_BAND, 2000)
    noise_record(folder / NAMES[3], full, CTLE_FULL)
    noise_record(folder / NAMES[4], full, LA_FULL, frontend.LA_NOISE_COLUMNS)
    return [folder / name for name in NAMES]


@pytest.mark.parametrize("name, columns", [("response_lines_head.txt", frontend.RESPONSE_COLUMNS),
                                           ("noise_density_head.txt", frontend.CTLE_NOISE_COLUMNS)])
def test_wrdata_writes_as_the_benches(tmp_path, name, columns):
    # the first lines of the sensitivity bench's records at tt, written again from their numbers
    bench = (CASES / name).read_text()
    rows = np.loadtxt(CASES / name, skiprows=1)
    assert wrdata(tmp_path / name, columns, rows).read_text() == bench


def test_round_trip_through_the_records(tmp_path):
    front = frontend.load(RATE, *write_records(tmp_path))
    f = front.frequency
    assert f[0] == pytest.approx(RATE / 127, rel=1e-9) and len(f) == 127 * 8
    assert np.allclose(front.ladder, 1 / zero(f), rtol=1e-8)
    assert np.allclose(front.transimpedance, Z0 * zero(f), rtol=1e-8)
    assert np.allclose(front.equalizer, GAIN, rtol=1e-8)
    assert np.allclose(front.response, Z0 * GAIN, rtol=1e-8)
    assert front.ctle_noise == pytest.approx(CTLE_MV * 1e-3, rel=1e-8)
    assert front.la_noise == pytest.approx(LA_MV * 1e-3, rel=1e-8)
    assert front.sigma == pytest.approx(np.hypot(CTLE_MV, LA_MV) * 1e-3, rel=1e-8)
    assert front.ctle_noise_full == pytest.approx(CTLE_FULL * np.sqrt(FULL_SPAN), rel=1e-8)
    assert front.la_noise_full == pytest.approx(LA_FULL * np.sqrt(FULL_SPAN), rel=1e-8)
    assert front.sigma_full == pytest.approx(np.hypot(CTLE_FULL, LA_FULL) * np.sqrt(FULL_SPAN), rel=1e-8)
    zt, sigma, offset = closed_form()
    assert front.zt_mid == pytest.approx(zt * abs(zero(MIDBAND)), rel=1e-3)
    # the midband at the bit rate would read 4.9 times this
    assert front.zt_mid == pytest.approx(1.574e3, rel=1e-3)
    result = frontend.analyse(front)
    assert result["sens_a"] == pytest.approx(prbs_sensitivity(zt, sigma, offset), rel=SERIES)
    assert result["sens_a"] == pytest.approx(frontend.analyse(synthetic_front())["sens_a"], rel=1e-6)


def test_ctle_and_la_noise_add_in_quadrature(tmp_path):
    front = frontend.load(RATE, *write_records(tmp_path))
    # 1.0 and 0.6 mV: 1.166 mV, where a linear sum would be 1.6 mV
    assert front.sigma * 1e3 == pytest.approx(1.1662, abs=1e-4)


def test_midband_is_the_noise_band_middle_on_a_log_scale():
    assert synthetic_front().midband == pytest.approx(np.sqrt(10e6 * 2.5e9), rel=1e-12)
    assert synthetic_front().zt_mid == pytest.approx(Z0 * GAIN * abs(zero(158.11e6)), rel=1e-3)


@pytest.mark.parametrize("k", [0.0, 0.2, 1.0])
def test_excess_noise_is_one_without_multiplication(k):
    assert frontend.excess_noise(1.0, k) == pytest.approx(1.0, rel=1e-12)


def test_excess_noise_in_closed_form():
    # k = 0.2 at M = 5.3: 1.06 + 0.8 (2 - 1/5.3); k = 1 gives M, k = 0 tends to 2
    assert frontend.excess_noise(5.3) == pytest.approx(1.06 + 0.8 * (2 - 1 / 5.3), rel=1e-12)
    assert frontend.excess_noise(5.3, 1.0) == pytest.approx(5.3, rel=1e-12)
    assert frontend.excess_noise(1e6, 0.0) == pytest.approx(2.0, rel=1e-5)


def test_shot_density_without_multiplication_is_two_q_i():
    # 1 mA: 3.204e-22 A^2/Hz, 17.9 pA/rtHz
    assert frontend.shot_density(1e-3) == pytest.approx(2 * 1.602176634e-19 * 1e-3, rel=1e-12)
    assert np.sqrt(frontend.shot_density(1e-3)) == pytest.approx(17.90e-12, rel=1e-3)


def test_shot_density_grows_with_m_squared_f():
    m = 5.3
    assert frontend.shot_density(10e-6, m) == pytest.approx(frontend.shot_density(10e-6) * m ** 2 * frontend.excess_noise(m),
                                                            rel=1e-12)


@pytest.mark.parametrize("ipp, expected", [(51e-6, 0.0), (5.1e-6, -10.0), (510e-6, 10.0), (15.415e-6, -5.196)])
def test_oma_in_dbm_at_51_ma_per_w(ipp, expected):
    assert frontend.oma_dbm(ipp) == pytest.approx(expected, abs=1e-3)


def test_dbm_of_a_milliwatt_is_zero():
    assert frontend.dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert frontend.dbm(2e-3) == pytest.approx(3.0103, abs=1e-4)


def test_multiplied_records_give_the_same_ladder(tmp_path):
    # M times the photocurrent for the same light: the ladder and the transimpedance stay, the response is M times
    m = 5.3
    paths = write_records(tmp_path)
    data = np.loadtxt(paths[0], skiprows=1)
    data[:, 1:] *= m
    wrdata(paths[0], frontend.RESPONSE_COLUMNS, data)
    front = frontend.load(RATE, *paths, multiplication=m)
    assert front.multiplication == m
    assert np.allclose(front.ladder, 1 / zero(front.frequency), rtol=1e-8)
    assert np.allclose(front.transimpedance, Z0 * zero(front.frequency), rtol=1e-8)
    assert np.allclose(front.response, m * Z0 * GAIN, rtol=1e-8)


def test_multiplication_divides_the_sensitivity_in_primary_current():
    # the offset is 2 uA of diode current, so only the primary's response grows M times
    m = 4.0
    front = synthetic_front()
    front.multiplication = m
    zt, sigma, offset = closed_form()
    assert frontend.analyse(front)["sens_a"] == pytest.approx(prbs_sensitivity(m * zt, sigma, offset), rel=SERIES)


def test_shot_noise_adds_in_quadrature():
    front = synthetic_front()
    front.shot_noise, front.shot_noise_full = 0.8e-3, 3e-3
    assert front.sigma == pytest.approx(np.sqrt(CTLE_MV ** 2 + LA_MV ** 2 + 0.8 ** 2) * 1e-3, rel=1e-12)
    assert front.sigma_full == pytest.approx(np.sqrt(2 ** 2 + 1 ** 2 + 3 ** 2) * 1e-3, rel=1e-12)


def sweep_record(path, m=1.0, top=frontend.FULL_BAND):
    """The logarithmic sweep of the synthetic front end, 40 points a decade from 1 MHz, per volt of light."""
    f = 1e6 * 10 ** (np.arange(int(round(40 * np.log10(top / 1e6))) + 1) / 40)
    ipd = m * DC_CURRENT / zero(f)
    tia = ipd * Z0 * zero(f)
    ctle = tia * GAIN
    return wrdata(path, frontend.RESPONSE_COLUMNS, np.column_stack([f, ipd.real, ipd.imag, tia.real, tia.imag, ctle.real,
                                                                      ctle.imag]))


@pytest.mark.parametrize("m", [1.0, 5.3])
def test_shot_noise_through_a_flat_chain(tmp_path, m):
    # a flat Z0 A from the diode's current: sqrt(S (R - 10 MHz)) Z0 A, whatever M
    sweep = sweep_record(tmp_path / "sweep.txt", m)
    grid = noise_record(tmp_path / "noise.txt", band(RATE, 1000))
    density = frontend.shot_density(10e-6, m)
    rms = frontend.shot_rms(sweep, grid, RATE, density, m)
    assert rms == pytest.approx(np.sqrt(density * (RATE - frontend.BAND_LOW)) * Z0 * GAIN, rel=1e-6)


def test_shot_noise_follows_the_response(tmp_path):
    # a single pole at F0 after the diode: S (Z0 A)^2 F0 [atan(f / F0)] over the band
    f = 1e6 * 10 ** (np.arange(175) / 40)
    ctle = DC_CURRENT * Z0 * GAIN / zero(f)
    sweep = wrdata(tmp_path / "sweep.txt", frontend.RESPONSE_COLUMNS,
                   np.column_stack([f, np.ones_like(f), 0 * f, np.ones_like(f), 0 * f, ctle.real, ctle.imag]))
    grid = noise_record(tmp_path / "noise.txt", band(RATE, 1000))
    density = frontend.shot_density(10e-6)
    expected = density * (Z0 * GAIN) ** 2 * F0 * (np.arctan(RATE / F0) - np.arctan(frontend.BAND_LOW / F0))
    assert frontend.shot_rms(sweep, grid, RATE, density) == pytest.approx(np.sqrt(expected), rel=2e-3)


def test_sweep_short_of_the_band_fails(tmp_path):
    sweep = sweep_record(tmp_path / "sweep.txt", top=2e9)
    grid = noise_record(tmp_path / "noise.txt", band(RATE, 1000))
    with pytest.raises(RecordError, match="span"):
        frontend.shot_rms(sweep, grid, RATE, 1e-24)


@pytest.mark.parametrize("index", range(len(NAMES)))
def test_missing_record_fails(tmp_path, index):
    paths = write_records(tmp_path)
    paths[index].unlink()
    with pytest.raises(RecordError, match="cannot read"):
        frontend.load(RATE, *paths)


@pytest.mark.parametrize("index", range(len(NAMES)))
def test_garbled_record_fails(tmp_path, index):
    paths = write_records(tmp_path)
    lines = paths[index].read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    paths[index].write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not all numbers"):
        frontend.load(RATE, *paths)


@pytest.mark.parametrize("index", range(len(NAMES)))
def test_record_with_a_wrong_header_fails(tmp_path, index):
    paths = write_records(tmp_path)
    text = paths[index].read_text()
    paths[index].write_text(text.replace(" frequency", " time", 1))
    with pytest.raises(RecordError, match="header"):
        frontend.load(RATE, *paths)


@pytest.mark.parametrize("index", range(len(NAMES)))
def test_record_cut_short_fails(tmp_path, index):
    paths = write_records(tmp_path)
    lines = paths[index].read_text().splitlines()
    paths[index].write_text("\n".join(lines[:-20]) + "\n")
    with pytest.raises(RecordError, match="lines|band"):
        frontend.load(RATE, *paths)


def test_records_of_the_other_rate_fail(tmp_path):
    paths = write_records(tmp_path, rate=1.25e9)
    with pytest.raises(RecordError, match="lines"):
        frontend.load(RATE, *paths)


def test_noise_records_swapped_with_the_full_band_fail(tmp_path):
    paths = write_records(tmp_path)
    with pytest.raises(RecordError, match="band"):
        frontend.load(RATE, paths[0], paths[3], paths[4], paths[1], paths[2])


def test_response_columns_in_the_wrong_order_fail(tmp_path):
    paths = write_records(tmp_path)
    text = paths[0].read_text().splitlines()
    text[0] = text[0].replace("tia_re", "ctle_xx").replace("ctle_re", "tia_re").replace("ctle_xx", "ctle_re")
    paths[0].write_text("\n".join(text) + "\n")
    with pytest.raises(RecordError, match="header"):
        frontend.load(RATE, *paths)


def test_garbled_response_record_fails(tmp_path):
    paths = write_records(tmp_path)
    with pytest.raises(RecordError, match="not all numbers"):
        frontend.load(RATE, CASES / "response_garbled.txt", *paths[1:])


def test_flat_noise_integrates_over_the_band(tmp_path):
    noise = noise_record(tmp_path / "noise.txt", band(2.5e9, 101))
    rms = frontend.band_rms(noise, frontend.CTLE_NOISE_COLUMNS, 2.5e9)
    assert rms == pytest.approx(1e-8 * np.sqrt(2.5e9 - 10e6), rel=1e-9)


def test_rising_noise_integrates_over_the_band(tmp_path):
    # a power density c f integrates to c (R^2 - f0^2) / 2, which the trapezoid rule gives exactly
    f = band(2.5e9, 1000)
    noise = noise_record(tmp_path / "noise.txt", f, np.sqrt(1e-26 * f))
    rms = frontend.band_rms(noise, frontend.CTLE_NOISE_COLUMNS, 2.5e9)
    assert rms == pytest.approx(np.sqrt(1e-26 * (2.5e9 ** 2 - 1e7 ** 2) / 2), rel=1e-9)


def test_noise_record_short_of_the_bit_rate_fails(tmp_path):
    # a decade sweep of 50 points stops at 2.40 GHz
    noise = noise_record(tmp_path / "noise.txt", 10e6 * 10 ** (np.arange(120) / 50))
    with pytest.raises(RecordError, match="band"):
        frontend.band_rms(noise, frontend.CTLE_NOISE_COLUMNS, 2.5e9)


def test_noise_record_from_above_the_band_fails(tmp_path):
    noise = noise_record(tmp_path / "noise.txt", np.linspace(20e6, 2.5e9, 1000))
    with pytest.raises(RecordError, match="band"):
        frontend.band_rms(noise, frontend.CTLE_NOISE_COLUMNS, 2.5e9)


def test_noise_record_swept_downwards_fails(tmp_path):
    noise = noise_record(tmp_path / "noise.txt", band(2.5e9, 1000)[::-1])
    with pytest.raises(RecordError):
        frontend.band_rms(noise, frontend.CTLE_NOISE_COLUMNS, 2.5e9)


def test_noise_record_with_a_zero_density_fails(tmp_path):
    density = np.full(1000, 1e-8)
    density[500] = 0
    noise = noise_record(tmp_path / "noise.txt", band(2.5e9, 1000), density)
    with pytest.raises(RecordError, match="not positive"):
        frontend.band_rms(noise, frontend.CTLE_NOISE_COLUMNS, 2.5e9)


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises(RecordError):
        frontend.band_rms(tmp_path / "noise.txt", frontend.CTLE_NOISE_COLUMNS, 2.5e9)


def test_log_without_its_figure_fails():
    with pytest.raises(RecordError, match="ctle_cm"):
        frontend.figure(CASES / "frontend_no_cm.log", "ctle_cm")


def test_log_figure_is_read():
    assert frontend.figure(CASES / "frontend.log", "ctle_cm") == pytest.approx(0.981754)


def test_record_on_other_frequencies_fails(tmp_path):
    paths = write_records(tmp_path)
    f1, count = frontend.lines(RATE)
    rows = [[f1 * k * 1.01, 1, 0, 1, 0, 1, 0] for k in range(1, count + 1)]
    wrdata(paths[0], frontend.RESPONSE_COLUMNS, rows)
    with pytest.raises(RecordError, match="lines"):
        frontend.load(RATE, *paths)


def test_response_that_passes_nothing_fails(tmp_path):
    paths = write_records(tmp_path)
    f1, count = frontend.lines(RATE)
    rows = [[f1 * k, 1e-5, 0, 0, 0, 1, 0] for k in range(1, count + 1)]
    wrdata(paths[0], frontend.RESPONSE_COLUMNS, rows)
    with pytest.raises(RecordError, match="passes nothing"):
        frontend.load(RATE, *paths)


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(RecordError):
        spice.run(tmp_path, "broken", "broken deck\nr1 a 0 1k\n.control\nsetplot nosuchplot\n.endc\n.end\n")


@pytest.mark.parametrize("command", ["model.sensitivity", "model.check"])
def test_command_outside_signoff_prints_no_figure(command):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", command], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_deck_inlines_nested_includes(signoff_env):
    tmp_path = signoff_env
    text = spice.deck("title", "bench/frontend_small_signal.spice", params=[("imean", 1e-5)])
    assert ".include bench/" not in text and ".include design/" not in text
    assert ".subckt viello_chain" in text and ".subckt photodiode" in text
    assert text.splitlines()[:4] == ["title", f".include {tmp_path / 'signoff_header'}",
                                     f".include {tmp_path / 'signoff_netlist'}", ".param imean=1e-05"]


def test_deck_with_a_missing_include_fails(signoff_env):
    body = signoff_env / "body.spice"
    body.write_text(".include tests/cases/no_such_file.spice\n")
    with pytest.raises(RecordError, match="cannot read"):
        spice.deck("title", body)
