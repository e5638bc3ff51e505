import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "walk"
sys.path.insert(0, str(ROOT / "tools"))

import walk  # noqa: E402

# a pole far above the edge rate, so the output follows the 2 ns input ramp
FAST = {"gain_ohm": 5000.0, "pole_hz": 1e12, "offset_mv": 0.0, "noise_pa_rthz": 20.0, "limit_mv": 1e9, "knee": 2.0}


def test_walk_of_a_ramp():
    # 15 mV is reached at 15/50 of the ramp for 10 uA and at 15/500 for 100 uA
    result = walk.walk(FAST, np.array([10.0, 100.0]), 15.0)
    assert result[0] == pytest.approx(2e-9 * (15 / 50 - 15 / 500), abs=2e-12)
    assert result[1] == 0


def test_walk_below_threshold_fails():
    with pytest.raises(walk.WalkError):
        walk.walk(FAST, np.array([1.0, 100.0]), 15.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_input_either_order(order):
    walks = dict([(1, np.array([500e-12, 0])), (2, np.array([620e-12, 0])), (3, np.array([480e-12, 0]))][::order])
    assert walk.worst_input(walks) == 2


def test_clamp_level_read():
    assert walk.clamp_level(CASES / "threshold_good.log") == pytest.approx(728.81236582)


def test_clamp_level_missing_fails(tmp_path):
    with pytest.raises(walk.WalkError, match="missing"):
        walk.clamp_level(tmp_path / "run.log")


def test_clamp_level_garbled_fails():
    with pytest.raises(walk.WalkError, match="not a number"):
        walk.clamp_level(CASES / "threshold_garbled.log")
