import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def figures():
    done = subprocess.run(["ngspice", "-b", "tests/cases/photodiode.spice"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    names = ["responsivity_a_per_w", "f3db_hz", "loss_1g25_db", "quiet_noise_v", "loud_noise_v"]
    assert set(names) <= set(found), done.stdout
    return {name: float(found[name]) for name in names}


def test_responsivity(figures):
    assert figures["responsivity_a_per_w"] == pytest.approx(0.051, rel=0.05)


def test_bandwidth(figures):
    assert figures["f3db_hz"] == pytest.approx(500e6, rel=0.05)


def test_slow_tail(figures):
    # 5 to 10 dB per decade above 500 MHz: 2 to 4 dB more loss over the 0.4 decade to 1.25 GHz
    assert -7.0 <= figures["loss_1g25_db"] <= -5.0


def test_ladder_adds_no_noise(figures):
    assert figures["quiet_noise_v"] == 0
    # the same run with an ordinary load resistor shows that the measurement sees noise
    assert figures["loud_noise_v"] > 1e-5
