import json

import pytest

from measure import prbs


def test_recurrence_and_period():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 254))
    assert sum(bits[:127]) == 64


def test_longest_runs():
    text = "".join(map(str, prbs.prbs7(127) * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_levels_for_10_db():
    low, high = prbs.levels(80e-6, 10)
    assert high - low == pytest.approx(80e-6)
    assert high / low == pytest.approx(10)
    assert (high + low) / 2 == pytest.approx(48.9e-6, rel=1e-3)


def test_stimulus_holds_mean_then_edges(tmp_path):
    assert prbs.main(["--name", "s", "--rate", "2.5e9", "--ipp", "80e-6", "--out", str(tmp_path)]) == 0
    record = json.loads((tmp_path / "s.json").read_text())
    points = [line.split()[1:] for line in (tmp_path / "s.spice").read_text().splitlines() if line.startswith("+ ") and len(line.split()) == 3]
    times = [float(t) for t, _ in points]
    volts = [float(v) for _, v in points]
    mean_volts = record["imean"] / prbs.RESPONSIVITY * 1e3
    assert volts[0] == pytest.approx(mean_volts, rel=1e-5) and volts[1] == pytest.approx(mean_volts, rel=1e-5)
    # every edge lasts 0.3 UI and is centred on a bit boundary
    edges = [(times[k], times[k + 1]) for k in range(1, len(times) - 1, 2)]
    for begin, end in edges:
        assert end - begin == pytest.approx(0.3 * record["ui"], rel=1e-4)
        assert ((begin + end) / 2 - record["start"]) / record["ui"] == pytest.approx(round(((begin + end) / 2 - record["start"]) / record["ui"]), abs=1e-4)
    assert len(record["bits"]) == prbs.SETTLE_BITS + prbs.MEASURED_BITS + prbs.TAIL_BITS


def test_bad_arguments_fail(tmp_path):
    assert prbs.main(["--name", "s", "--rate", "2.5e9", "--ipp", "-1", "--out", str(tmp_path)]) == 1
