import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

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
    shape = flat(2e3)
    base, _ = link.sensitivity(shape, ALTERNATING, 1e-3, 0.0, phases=PHASES)
    moved, _ = link.sensitivity(shape, ALTERNATING, 1e-3 * factor, 0.0, phases=PHASES)
    assert moved / base == pytest.approx(factor, rel=1e-6)


def synthetic_front(gain=1.0, noise=1.0):
    """A front end with a single-pole TIA and a flat CTLE, on the lines of the 2.5 Gb/s pattern."""
    f1, count = frontend.lines(2.5e9)
    f = f1 * np.arange(1, count + 1)
    ladder = np.ones(count, dtype=complex)
    tia = 1e3 / (1 + 1j * f / 2e9)
    return frontend.FrontEnd(rate=2.5e9, frequency=f, ladder=ladder, transimpedance=tia,
                             equalizer=np.full(count, 1.7 * gain, dtype=complex),
                             ctle_noise=1.3e-3 * noise, la_noise=0.17e-3 * noise)


def test_a_factor_of_two_in_the_gain_or_the_noise_shows_in_the_front_end():
    base = frontend.analyse(synthetic_front())["sens_a"]
    louder = frontend.analyse(synthetic_front(noise=2.0))["sens_a"]
    stronger = frontend.analyse(synthetic_front(gain=2.0))["sens_a"]
    # the offset term scales with the gain, so twice the gain halves only the noise part
    assert louder > 1.6 * base
    assert stronger < 0.8 * base
    assert frontend.analyse(synthetic_front(gain=2.0, noise=2.0))["sens_a"] == pytest.approx(base, rel=1e-6)


def test_closed_eye_gives_no_figure():
    with pytest.raises(link.ModelError):
        link.sensitivity(single_pole(20 * UI), PRBS, 1e-3, 0.0, phases=PHASES)


def noise_record(path, frequency, density=1e-8):
    rows = [" ".join(frontend.CTLE_NOISE_COLUMNS)] + [f"{f:.10e} {density:.10e}" for f in frequency]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_missing_response_record_fails(tmp_path):
    noise = noise_record(tmp_path / "noise.txt", np.linspace(10e6, 2.5e9, 101))
    with pytest.raises(RecordError):
        frontend.load(2.5e9, tmp_path / "response_lines.txt", noise, noise)


def test_garbled_response_record_fails(tmp_path):
    noise = noise_record(tmp_path / "noise.txt", np.linspace(10e6, 2.5e9, 101))
    with pytest.raises(RecordError, match="not all numbers"):
        frontend.load(2.5e9, CASES / "response_garbled.txt", noise, noise)


def test_flat_noise_integrates_over_the_band(tmp_path):
    noise = noise_record(tmp_path / "noise.txt", np.linspace(10e6, 2.5e9, 101))
    rms = frontend.band_rms(noise, frontend.CTLE_NOISE_COLUMNS, 2.5e9)
    assert rms == pytest.approx(1e-8 * np.sqrt(2.5e9 - 10e6), rel=1e-9)


def test_noise_record_short_of_the_bit_rate_fails(tmp_path):
    # a decade sweep of 50 points stops at 2.40 GHz
    noise = noise_record(tmp_path / "noise.txt", 10e6 * 10 ** (np.arange(120) / 50))
    with pytest.raises(RecordError, match="band"):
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
    f1, count = frontend.lines(2.5e9)
    rows = [" ".join(frontend.RESPONSE_COLUMNS)] + [f"{f1 * k * 1.01:.9e} 1 0 1 0 1 0" for k in range(1, count + 1)]
    (tmp_path / "response_lines.txt").write_text("\n".join(rows) + "\n")
    noise = noise_record(tmp_path / "noise.txt", np.linspace(10e6, 2.5e9, 101))
    with pytest.raises(RecordError, match="lines"):
        frontend.load(2.5e9, tmp_path / "response_lines.txt", noise, noise)


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(RecordError):
        spice.run(tmp_path, "broken", "broken deck\nr1 a 0 1k\n.control\nsetplot nosuchplot\n.endc\n.end\n")


@pytest.mark.parametrize("command", ["model.sensitivity", "model.check"])
def test_command_outside_signoff_prints_no_figure(command):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", command], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
