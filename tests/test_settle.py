import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import settle
from measure.record import RecordError
from measure.settle import settle_time

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "settle"
RAMP = 1e-6
# the operating point of tests/cases/settle/run.log, in A; the ctle's output is read as negative
OP = {"tia": 50e-6, "ctle": -40e-6, "ota": 20e-6, "la": 30e-6}


def rise(time, rise_end, final):
    """Current rising linearly from 0 to final between 0.2 us and rise_end, then flat."""
    return final * np.clip((time - 0.2e-6) / (rise_end - 0.2e-6), 0, 1)


def record(rise_end=None, final=None, stop=21e-6, step=10e-9):
    """time and every output, each rising by 0.6 us to its operating point unless rise_end or final say otherwise."""
    time = np.arange(0, stop, step)
    columns = [rise(time, (rise_end or {}).get(name, 0.6e-6), (final or {}).get(name, OP[name])) for name in settle.OUTPUTS]
    return np.column_stack([time] + columns)


def test_early_start_reads_zero():
    data = record()
    assert settle_time(data[:, 0], data[:, 1], RAMP, OP["tia"]) == (0.0, None)


def test_late_start_reads_its_delay():
    data = record(rise_end={"tia": 4.2e-6})
    seconds, reason = settle_time(data[:, 0], data[:, 1], RAMP, OP["tia"])
    # 98% of the rise from 0.2 us to 4.2 us is reached at 0.2 + 0.98 * 4 us
    assert reason is None
    assert seconds == pytest.approx(0.2e-6 + 0.98 * 4e-6 - RAMP, rel=1e-3)


def test_negative_current_reads_as_its_magnitude():
    data = record(rise_end={"ctle": 4.2e-6})
    seconds, reason = settle_time(data[:, 0], data[:, 2], RAMP, OP["ctle"])
    assert reason is None
    assert seconds == pytest.approx(0.2e-6 + 0.98 * 4e-6 - RAMP, rel=1e-3)


def test_judged_against_the_operating_point_not_a_design_value():
    # a corner whose bias settles at 29.6 uA, well under a 50 uA design
    time = np.arange(0, 21e-6, 10e-9)
    current = rise(time, 4.2e-6, 29.6e-6)
    seconds, reason = settle_time(time, current, RAMP, 29.6e-6)
    assert reason is None
    assert seconds == pytest.approx(0.2e-6 + 0.98 * 4e-6 - RAMP, rel=1e-3)


@pytest.mark.parametrize("end", [0.96, 1.04])
def test_end_off_the_operating_point_never_reached_it(end):
    time = np.arange(0, 21e-6, 10e-9)
    seconds, reason = settle_time(time, rise(time, 0.6e-6, 29.6e-6 * end), RAMP, 29.6e-6)
    assert seconds == pytest.approx(20e-6, rel=1e-3)
    assert "never reached its operating point" in reason


def test_end_just_inside_the_band_is_settled():
    time = np.arange(0, 21e-6, 10e-9)
    seconds, reason = settle_time(time, rise(time, 0.6e-6, 29.6e-6 * 1.019), RAMP, 29.6e-6)
    assert (seconds, reason) == (0.0, None)


def test_never_started_fails_the_limit():
    time = np.arange(0, 21e-6, 10e-9)
    seconds, reason = settle_time(time, np.full(len(time), 1e-9), RAMP, 50e-6)
    assert seconds == pytest.approx(20e-6, rel=1e-3)
    assert "never reached" in reason


@pytest.mark.parametrize("rate", [0.1e6, 0.2e6])
def test_unsettled_record_gives_no_figure(rate):
    # an exponential with a 10 us time constant: over its last 2 us it moves by more than a quarter of the band
    time = np.arange(0, 21e-6, 10e-9)
    current = 50e-6 * (1 - np.exp(-time * rate))
    with pytest.raises(RecordError, match="not settled"):
        settle_time(time, current, RAMP, 50e-6)


def test_tail_moving_by_under_a_quarter_of_the_band_is_settled():
    time = np.arange(0, 21e-6, 10e-9)
    current = np.full(len(time), 50e-6)
    current[time > 20e-6] *= 1 + 0.2 * settle.BAND
    seconds, reason = settle_time(time, current, RAMP, 50e-6)
    assert (seconds, reason) == (0.0, None)
    current[time > 20e-6] = 50e-6 * (1 + 0.3 * settle.BAND)
    with pytest.raises(RecordError, match="not settled"):
        settle_time(time, current, RAMP, 50e-6)


@pytest.mark.parametrize("order", ["overshoot first", "undershoot first"])
def test_last_excursion_counts_in_either_order(order):
    data = record()
    time, current = data[:, 0], data[:, 1].copy()
    sign = 1 if order == "overshoot first" else -1
    current[(time > 2e-6) & (time < 2.5e-6)] *= 1 + sign * 0.05
    current[(time > 3e-6) & (time < 3.5e-6)] *= 1 - sign * 0.05
    seconds, _ = settle_time(time, current, RAMP, OP["tia"])
    assert seconds == pytest.approx(3.5e-6 - RAMP, abs=20e-9)


def test_late_jump_before_the_tail_reads_late():
    data = record()
    time, current = data[:, 0], data[:, 1].copy()
    current[(time > 15e-6) & (time < 15.5e-6)] *= 1.1
    seconds, reason = settle_time(time, current, RAMP, OP["tia"])
    assert seconds == pytest.approx(15.5e-6 - RAMP, abs=20e-9)
    assert reason is None


def test_record_ending_before_the_ramp_fails():
    data = record(stop=0.9e-6)
    with pytest.raises(RecordError):
        settle_time(data[:, 0], data[:, 1], RAMP, OP["tia"])


@pytest.mark.parametrize("late, early", [("tia", "la"), ("la", "tia"), ("ota", "ctle"), ("ctle", "ota")])
def test_worst_output_is_picked_in_either_order(late, early):
    results = settle.measure(record(rise_end={late: 4.2e-6, early: 2.2e-6}), RAMP, OP)
    assert results[late][0] == pytest.approx(0.2e-6 + 0.98 * 4e-6 - RAMP, rel=1e-3)
    assert results[early][0] == pytest.approx(0.2e-6 + 0.98 * 2e-6 - RAMP, rel=1e-3)
    assert max(seconds for seconds, _ in results.values()) == results[late][0]


def write(path, data):
    np.savetxt(path, data, header=" ".join(settle.COLUMNS), comments="", fmt="% .10e")
    return path


def run_cli(path, log=CASES / "run.log", *extra):
    return subprocess.run([sys.executable, "-m", "measure.settle", "--log", str(log), *extra, str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


@pytest.mark.parametrize("late, early", [("tia", "la"), ("la", "tia")])
def test_cli_prints_the_worst_and_each_output(tmp_path, late, early):
    done = run_cli(write(tmp_path / "startup.txt", record(rise_end={late: 4.2e-6, early: 2.2e-6})))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert list(found) == ["settle_us", "settle_us_tia", "settle_us_ctle", "settle_us_ota", "settle_us_la"]
    assert found["settle_us"] == pytest.approx(3.12, abs=0.005)
    assert found[f"settle_us_{late}"] == pytest.approx(3.12, abs=0.005)
    assert found[f"settle_us_{early}"] == pytest.approx(1.16, abs=0.005)
    assert found["settle_us_ctle"] == found["settle_us_ota"] == 0


def test_cli_ramp_end_given_overrides_the_log(tmp_path):
    path = write(tmp_path / "startup.txt", record(rise_end={"ota": 4.2e-6}))
    done = run_cli(path, CASES / "run_no_ramp_end.log", "--ramp-end", "2e-6")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["settle_us_ota"] == pytest.approx(2.12, abs=0.005)


def test_cli_prints_a_failing_figure_for_a_bias_that_never_reached_its_operating_point(tmp_path):
    done = run_cli(write(tmp_path / "startup.txt", record(final={"ctle": -30e-6})))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # the record ends at 20.99 us
    assert found["settle_us"] == found["settle_us_ctle"] == pytest.approx(19.99, abs=0.005)
    assert found["settle_us_tia"] == 0
    assert "ctle: the bias never reached its operating point" in done.stderr


def test_cli_unsettled_record_prints_no_figure(tmp_path):
    data = record()
    time = data[:, 0]
    data[:, 4] = 30e-6 * (1 - np.exp(-time / 10e-6))
    done = run_cli(write(tmp_path / "startup.txt", data))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not settled" in done.stderr


@pytest.mark.parametrize("log, message", [("run_no_op_la.log", "op_la_ua"), ("run_garbled_op.log", "op_ctle_ua"),
                                          ("run_no_ramp_end.log", "ramp_end_s"), ("run_two_op_ota.log", "op_ota_ua"),
                                          ("run_transient_op.log", "transient"), ("missing.log", "cannot read")])
def test_bad_log_fails_without_figures(tmp_path, log, message):
    done = run_cli(write(tmp_path / "startup.txt", record()), CASES / log)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("case", ["../empty.txt", "../garbled.txt", "startup_garbled.txt", "startup_short.txt",
                                  "startup_old_columns.txt", "missing.txt"])
def test_bad_record_fails_without_figures(case):
    done = run_cli(CASES / case)
    assert done.returncode != 0
    assert done.stdout == ""


def test_design_option_is_gone(tmp_path):
    done = run_cli(write(tmp_path / "startup.txt", record()), CASES / "run.log", "--design", "50e-6")
    assert done.returncode != 0
    assert done.stdout == ""
