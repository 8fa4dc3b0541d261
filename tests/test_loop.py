import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.loop import margin
from measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
FREQ = np.logspace(0, 9, 451)
S = 2j * np.pi * FREQ


def two_pole(dc=1e4, first=100.0, second=1e6):
    return dc / (1 + S / (2 * np.pi * first)) / (1 + S / (2 * np.pi * second))


def test_two_pole_known_answer():
    # crossing at x = f/1 MHz with x^2 (1 + x^2) = 1, so x^2 = 0.618
    ugf, pm = margin(FREQ, two_pole())
    assert ugf == pytest.approx(0.786e6, rel=0.01)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(0.786)), abs=0.3)


def test_factor_two_in_gain_moves_the_crossing():
    ugf1, _ = margin(FREQ, two_pole(dc=1e3, second=1e8))
    ugf2, _ = margin(FREQ, two_pole(dc=2e3, second=1e8))
    assert ugf2 / ugf1 == pytest.approx(2, rel=0.01)


def test_wrong_sign_gives_negative_margin():
    _, pm = margin(FREQ, -two_pole())
    assert pm < 0


def test_never_crossing_fails():
    with pytest.raises(RecordError):
        margin(FREQ, two_pole(dc=1e12, first=1e8, second=1e9))


def test_loop_below_one_does_not_regulate():
    assert margin(FREQ, two_pole(dc=0.5)) == (None, -180.0)


def test_railed_wrong_sign_does_not_regulate():
    # an amplifier at its rail leaves a tiny loop gain with a negative real part
    assert margin(FREQ, -1e-6 + 1e-5j / FREQ) == (None, -180.0)


def test_cli_prints_a_failing_margin_for_a_dead_loop(tmp_path):
    gain = -two_pole()
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([FREQ, gain.real, gain.imag]), header="frequency loop_re loop_im", comments="")
    done = subprocess.run([sys.executable, "-m", "measure.loop", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "pm_deg = -180.00" in done.stdout


def test_cli(tmp_path):
    gain = two_pole()
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([FREQ, gain.real, gain.imag]), header="frequency loop_re loop_im", comments="")
    done = subprocess.run([sys.executable, "-m", "measure.loop", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "ugf_khz = 78" in done.stdout
    assert "pm_deg = 51.8" in done.stdout


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "missing.txt"])
def test_bad_record_fails(case):
    done = subprocess.run([sys.executable, "-m", "measure.loop", str(ROOT / "tests" / "cases" / case)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
