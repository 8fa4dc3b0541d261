import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.record import RecordError
from measure.settle import settle_time

ROOT = Path(__file__).resolve().parents[1]
DESIGN = 50e-6
RAMP = 1e-6


def record(rise_end, final=DESIGN, stop=21e-6, step=10e-9):
    """Current rising linearly from 0 to final between 0.2 us and rise_end, then flat."""
    time = np.arange(0, stop, step)
    current = final * np.clip((time - 0.2e-6) / (rise_end - 0.2e-6), 0, 1)
    return time, current


def test_early_start_reads_zero():
    time, current = record(rise_end=0.6e-6)
    assert settle_time(time, current, RAMP, DESIGN) == (0.0, None)


def test_late_start_reads_its_delay():
    time, current = record(rise_end=4.2e-6)
    seconds, reason = settle_time(time, current, RAMP, DESIGN)
    # 98% of the rise from 0.2 us to 4.2 us is reached at 0.2 + 0.98 * 4 us
    assert reason is None
    assert seconds == pytest.approx(0.2e-6 + 0.98 * 4e-6 - RAMP, rel=1e-3)


def test_never_started_fails_the_limit():
    time, current = record(rise_end=0.6e-6, final=1e-9)
    seconds, reason = settle_time(time, current, RAMP, DESIGN)
    assert seconds == pytest.approx(20e-6, rel=0.01)
    assert "never started" in reason


@pytest.mark.parametrize("order", ["overshoot first", "undershoot first"])
def test_last_excursion_counts_in_either_order(order):
    time, current = record(rise_end=0.6e-6)
    sign = 1 if order == "overshoot first" else -1
    current = current.copy()
    current[(time > 2e-6) & (time < 2.5e-6)] *= 1 + sign * 0.05
    current[(time > 3e-6) & (time < 3.5e-6)] *= 1 - sign * 0.05
    seconds, _ = settle_time(time, current, RAMP, DESIGN)
    assert seconds == pytest.approx(3.5e-6 - RAMP, abs=20e-9)


def test_jump_near_the_end_reads_late():
    time, current = record(rise_end=0.6e-6)
    current = current * (1 + 0.1 * (time > 20e-6))
    seconds, reason = settle_time(time, current, RAMP, DESIGN)
    assert seconds == pytest.approx(20e-6 - RAMP, abs=20e-9)
    assert reason is None


def test_record_ending_before_the_ramp_fails():
    time, current = record(rise_end=0.6e-6, stop=0.9e-6)
    with pytest.raises(RecordError):
        settle_time(time, current, RAMP, DESIGN)


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "measure.settle", "--ramp-end", str(RAMP), "--design", str(DESIGN), str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli(tmp_path):
    time, current = record(rise_end=4.2e-6)
    path = tmp_path / "startup.txt"
    np.savetxt(path, np.column_stack([time, -current]), header="time iout", comments="")
    done = run_cli(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("settle_us = 3.12")


@pytest.mark.parametrize("case", ["empty.txt", "garbled.txt", "short_startup.txt", "missing.txt"])
def test_bad_record_fails(case):
    done = run_cli(ROOT / "tests" / "cases" / case)
    assert done.returncode != 0
    assert "=" not in done.stdout
