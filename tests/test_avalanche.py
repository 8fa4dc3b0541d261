import pytest

from model.avalanche import sar


def staircase(step=0.05, start=4.5):
    """M rising by step a code from start, as the trim's additive steps raise the bias."""
    return lambda code: start + step * code


def test_finds_the_nearest_code():
    code, seen = sar(staircase(), target=5.3)
    assert code == 16 and seen[code] == pytest.approx(5.3)


def test_takes_the_next_code_when_it_is_nearer():
    code, _ = sar(staircase(step=0.1, start=4.04), target=5.3)
    # 4.04 + 0.1 x 12 = 5.24 is under, 5.34 at 13 is nearer
    assert code == 13


def test_runs_at_most_six_points():
    _, seen = sar(staircase(), target=5.3)
    assert len(seen) <= 6


def test_ends_at_the_range_when_the_target_is_out_of_reach():
    assert sar(staircase(), target=100)[0] == 31
    assert sar(staircase(), target=1)[0] == 0
