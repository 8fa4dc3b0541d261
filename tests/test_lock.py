import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.lock import lock_time
from measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
RF = 1.2e3
BAND = RF * 2e-6
STEP = 1e-6


def record(tau=20e-6, jump=-0.06, final=0.0, stop=401e-6, step=0.2e-6):
    """The difference jumps at the step and then decays to final with one time constant."""
    time = np.arange(0, stop, step)
    diff = final + np.where(time < STEP, 0.0 - final, jump * np.exp(-(time - STEP) / tau))
    return time, diff


def test_exponential_known_answer():
    # |jump| exp(-t / tau) = band at t = tau ln(|jump| / band)
    time, diff = record()
    seconds, reason = lock_time(time, diff, 0.0, RF, STEP)
    assert reason is None
    assert seconds == pytest.approx(20e-6 * np.log(0.06 / BAND), rel=2e-3)


def test_twice_the_transimpedance_locks_sooner():
    time, diff = record()
    narrow, _ = lock_time(time, diff, 0.0, RF, STEP)
    wide, _ = lock_time(time, diff, 0.0, 2 * RF, STEP)
    assert narrow - wide == pytest.approx(20e-6 * np.log(2), rel=2e-3)


def test_final_value_is_the_given_one():
    time, diff = record(final=1e-3)
    assert lock_time(time, diff, 1e-3, RF, STEP)[0] == pytest.approx(20e-6 * np.log(0.06 / BAND), rel=2e-3)
    # judged against a final value 3 bands away, the record never enters
    seconds, reason = lock_time(time, diff, 1e-3 + 3 * BAND, RF, STEP)
    assert seconds == pytest.approx(400e-6, rel=1e-3)
    assert "no lock" in reason


@pytest.mark.parametrize("sign", [1, -1])
def test_last_excursion_counts_in_either_order(sign):
    time, diff = record()
    diff = diff.copy()
    diff[(time > 150e-6) & (time < 160e-6)] += sign * 2 * BAND
    diff[(time > 170e-6) & (time < 180e-6)] -= sign * 2 * BAND
    seconds, _ = lock_time(time, diff, 0.0, RF, STEP)
    assert seconds == pytest.approx(180e-6 - STEP, abs=0.3e-6)


def test_slow_loop_that_never_locks_fails():
    time, diff = record(tau=400e-6)
    seconds, reason = lock_time(time, diff, 0.0, RF, STEP)
    assert seconds == pytest.approx(400e-6, rel=1e-3)
    assert "no lock" in reason


def test_lock_in_the_last_tenth_is_not_shown_held():
    # 115 us ln(25) = 370 us, inside the band only for the record's last 30 us
    time, diff = record(tau=115e-6)
    seconds, reason = lock_time(time, diff, 0.0, RF, STEP)
    assert seconds == pytest.approx(400e-6, rel=1e-3)
    assert reason


def test_already_inside_reads_zero():
    time, diff = record(jump=BAND / 2)
    assert lock_time(time, diff, 0.0, RF, STEP) == (0.0, None)


def test_record_ending_before_the_step_fails():
    time, diff = record(stop=0.8e-6)
    with pytest.raises(RecordError):
        lock_time(time, diff, 0.0, RF, STEP)


def run_cli(record_path, log_path):
    return subprocess.run([sys.executable, "-m", "measure.lock", str(record_path), "--log", str(log_path)],
                          cwd=ROOT, capture_output=True, text=True)


def write_log(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cli(tmp_path):
    time, diff = record()
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, diff]), header="time tia_diff", comments="")
    log = write_log(tmp_path / "run.log", ["final_v = 0.0", f"rf_ohm = {RF}", f"step_s = {STEP}"])
    done = run_cli(path, log)
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.split("=")
    assert name.strip() == "lock_us"
    assert float(value) == pytest.approx(20 * np.log(0.06 / BAND), rel=2e-3)


@pytest.mark.parametrize("lines", [["final_v = 0.0", "step_s = 1e-6"],
                                   ["final_v = 0.0", "rf_ohm = ", "step_s = 1e-6"],
                                   ["final_v = 0.0", "rf_ohm = 1200", "rf_ohm = 1200", "step_s = 1e-6"]])
def test_log_without_its_figures_fails(tmp_path, lines):
    time, diff = record()
    path = tmp_path / "lock.txt"
    np.savetxt(path, np.column_stack([time, diff]), header="time tia_diff", comments="")
    done = run_cli(path, write_log(tmp_path / "run.log", lines))
    assert done.returncode != 0
    assert "=" not in done.stdout


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "missing.txt"])
def test_bad_record_fails(tmp_path, case):
    log = write_log(tmp_path / "run.log", ["final_v = 0.0", f"rf_ohm = {RF}", f"step_s = {STEP}"])
    done = run_cli(ROOT / "tests" / "cases" / case, log)
    assert done.returncode != 0
    assert "=" not in done.stdout
