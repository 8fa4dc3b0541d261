import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import prbs
from measure.eye import measure
from measure.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UI = 400e-12
START = 1e-9
STEP = 1e-12
AMPLITUDE = 0.25
LATENCY = 530e-12


def stimulus():
    bits = prbs.prbs7(prbs.SETTLE_BITS + prbs.MEASURED_BITS + prbs.TAIL_BITS)
    return {"ui": UI, "start": START, "bits": bits, "settle_bits": prbs.SETTLE_BITS,
            "measured_bits": prbs.MEASURED_BITS}


def synthetic(edge_shift=None, level=None, stop_bits=None):
    """A differential NRZ record of +-AMPLITUDE with 0.2 UI linear edges, delayed by LATENCY.

    edge_shift maps a bit boundary index to a time shift; level maps a bit index to its level.
    """
    bits = stimulus()["bits"]
    count = stop_bits or len(bits) + 10
    time = np.arange(0, START + count * UI, STEP)
    values = [(level or {}).get(index, AMPLITUDE if bit else -AMPLITUDE) for index, bit in enumerate(bits)]
    volts = np.zeros_like(time)
    previous = 0.0
    for index, value in enumerate(values):
        centre = START + LATENCY + index * UI + (edge_shift or {}).get(index, 0.0)
        ramp = np.clip((time - centre) / (0.2 * UI) + 0.5, 0.0, 1.0)
        volts += (value - previous) * ramp
        previous = value
    return time, volts


def test_open_eye_known_answer():
    figures = measure(*synthetic(), stimulus())
    assert figures["bit_errors"] == 0
    assert figures["eye_height_mv"] == pytest.approx(2 * AMPLITUDE * 1e3, abs=0.5)
    assert figures["eye_width_ui"] == pytest.approx(1.0, abs=0.002)
    # best phase lies in the flat part of the bit, half a UI after the edge
    assert (figures["latency_ps"] * 1e-12 - LATENCY) % UI == pytest.approx(UI / 2, abs=0.11 * UI)


def test_half_amplitude_is_half_height():
    time, volts = synthetic()
    full = measure(time, volts, stimulus())
    half = measure(time, volts / 2, stimulus())
    assert half["eye_height_mv"] == pytest.approx(full["eye_height_mv"] / 2, rel=0.01)


def test_swapped_sign_is_all_errors():
    time, volts = synthetic()
    figures = measure(time, -volts, stimulus())
    assert figures["bit_errors"] >= 40
    assert figures["eye_height_mv"] < 0


def test_edge_moved_by_one_sample():
    bits = stimulus()["bits"]
    # the first transition inside the measured bits
    boundary = next(k for k in range(prbs.SETTLE_BITS + 1, len(bits)) if bits[k] != bits[k - 1])
    base = measure(*synthetic(), stimulus())
    late = measure(*synthetic(edge_shift={boundary: STEP}), stimulus())
    assert base["eye_width_ui"] - late["eye_width_ui"] == pytest.approx(STEP / UI, rel=0.05)


def test_edge_moved_either_way():
    bits = stimulus()["bits"]
    boundaries = [k for k in range(prbs.SETTLE_BITS + 1, prbs.SETTLE_BITS + prbs.MEASURED_BITS) if bits[k] != bits[k - 1]]
    shift = 40e-12
    early = measure(*synthetic(edge_shift={boundaries[0]: -shift}), stimulus())
    late = measure(*synthetic(edge_shift={boundaries[-1]: shift}), stimulus())
    assert early["eye_width_ui"] == pytest.approx(1 - shift / UI, abs=0.003)
    assert late["eye_width_ui"] == pytest.approx(1 - shift / UI, abs=0.003)


@pytest.mark.parametrize("where", ["first", "last"])
def test_weak_one_in_either_order(where):
    bits = stimulus()["bits"]
    measured = range(prbs.SETTLE_BITS, prbs.SETTLE_BITS + prbs.MEASURED_BITS)
    ones = [k for k in measured if bits[k]]
    index = ones[0] if where == "first" else ones[-1]
    weak = 0.1
    figures = measure(*synthetic(level={index: weak}), stimulus())
    assert figures["eye_height_mv"] == pytest.approx((weak + AMPLITUDE) * 1e3, abs=0.5)
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("where", ["first", "last"])
def test_weak_zero_in_either_order(where):
    bits = stimulus()["bits"]
    measured = range(prbs.SETTLE_BITS, prbs.SETTLE_BITS + prbs.MEASURED_BITS)
    zeros = [k for k in measured if not bits[k]]
    index = zeros[0] if where == "first" else zeros[-1]
    figures = measure(*synthetic(level={index: 0.05}), stimulus())
    assert figures["bit_errors"] == 1
    assert figures["eye_height_mv"] == pytest.approx((AMPLITUDE - 0.05) * 1e3, abs=0.5)


def test_too_short_record_fails():
    time, volts = synthetic(stop_bits=100)
    with pytest.raises(RecordError):
        measure(time, volts, stimulus())


def run_cli(tmp_path, record):
    path = tmp_path / "stimulus.json"
    path.write_text(json.dumps(stimulus()))
    return subprocess.run([sys.executable, "-m", "measure.eye", str(path), str(record)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    time, volts = synthetic()
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts]), header="time vdiff", comments="")
    done = run_cli(tmp_path, record)
    assert done.returncode == 0, done.stderr
    assert "bit_errors = 0" in done.stdout
    assert "eye_height_mv = 500.00" in done.stdout


@pytest.mark.parametrize("case", ["empty.txt", "header_only.txt", "garbled.txt", "wrong_header.txt", "missing.txt"])
def test_bad_record_fails_without_figures(tmp_path, case):
    done = run_cli(tmp_path, CASES / case)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_short_record_cli_fails(tmp_path):
    time, volts = synthetic(stop_bits=60)
    record = tmp_path / "eye.txt"
    np.savetxt(record, np.column_stack([time, volts]), header="time vdiff", comments="")
    done = run_cli(tmp_path, record)
    assert done.returncode != 0
    assert done.stdout == ""
