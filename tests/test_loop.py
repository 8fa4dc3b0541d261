import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.loop import crossings, margin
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


# a loop gain drawn as straight lines on log axes, so that the record's interpolation is exact between
# its points: the magnitude falls through 1 near 100 Hz, rises through it near 1 kHz and falls through
# it again near 10 kHz; its corners lie on the record's points, the crossings between them
X = np.log10(FREQ)
MAGNITUDE_KNOTS = ([0, 2.5, 3.5, 9], [2.01, -0.51, 0.49, -5.01])


def three_crossings(phases):
    """The loop gain with the phase in degrees, straight between the given knots at 0, 2, 3, 4 and 9 decades above 1 Hz."""
    phase = np.interp(X, [0, 2, 3, 4, 9], phases)
    return 10 ** np.interp(X, *MAGNITUDE_KNOTS) * np.exp(1j * np.radians(phase))


def crossing_decades():
    knots, values = MAGNITUDE_KNOTS
    found = []
    for k in range(len(knots) - 1):
        if (values[k] > 0) != (values[k + 1] > 0):
            found.append(knots[k] + values[k] / (values[k] - values[k + 1]) * (knots[k + 1] - knots[k]))
    return found


@pytest.mark.parametrize("phases, worst", [([-30, -90, -150, -120, -160], 1), ([-30, -90, -120, -170, -160], 2),
                                           ([-30, -175, -120, -150, -160], 0)])
def test_three_crossings_are_judged_at_the_worst(phases, worst):
    gain = three_crossings(phases)
    decades = crossing_decades()
    assert len(decades) == 3
    expected = [(10 ** x, 180 + np.interp(x, [0, 2, 3, 4, 9], phases)) for x in decades]
    found = crossings(FREQ, gain)
    assert len(found) == 3
    for (f, pm), (f_expected, pm_expected) in zip(found, expected):
        assert f == pytest.approx(f_expected, rel=1e-9)
        assert pm == pytest.approx(pm_expected, abs=1e-9)
    ugf, pm = margin(FREQ, gain)
    assert ugf == pytest.approx(expected[worst][0], rel=1e-9)
    assert pm == pytest.approx(expected[worst][1], abs=1e-9)


def test_gain_ending_above_one_fails():
    # the magnitude rises through 1 near 1 kHz and never falls again
    gain = 10 ** np.interp(X, [0, 2.5, 9], [2.01, -0.51, 6]) * np.exp(-1j * np.pi / 2)
    with pytest.raises(RecordError, match="still"):
        margin(FREQ, gain)


def write_loop(path, gain):
    np.savetxt(path, np.column_stack([FREQ, gain.real, gain.imag]), header="frequency loop_re loop_im", comments="")
    return path


# the rising crossing at 3.01 decades, 1.023 kHz, where the phase is -150 + 0.01 * 30 deg; the last at
# 3.99 decades, 9.772 kHz, where it is -120 - 0.99 * 50 deg
@pytest.mark.parametrize("phases, ugf, pm", [([-30, -90, -150, -120, -160], "ugf_khz = 1.023", "pm_deg = 30.30"),
                                             ([-30, -90, -120, -170, -160], "ugf_khz = 9.772", "pm_deg = 10.50")])
def test_cli_judges_the_worst_crossing(tmp_path, phases, ugf, pm):
    path = write_loop(tmp_path / "loop.txt", three_crossings(phases))
    done = subprocess.run([sys.executable, "-m", "measure.loop", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [ugf, pm]
    assert "crosses 1 at" in done.stderr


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
