import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stability  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_return_ratio_of_resistive_loop():
    # gain 10 behind 1 kohm into 3 kohm: the loop gain is 10 * 3 / 4
    assert stability.return_ratio(10.0 + 1.0 / 3.0, 33.0) == pytest.approx(7.5, rel=1e-3)


def test_one_pole_margin():
    freq = np.logspace(1, 9, 3000)
    t = 100.0 / (1 + 1j * freq / 1e4)
    margins, peak = stability.phase_margins(freq, t)
    assert len(margins) == 1
    expected = 180.0 - np.degrees(np.arctan(np.sqrt(100.0**2 - 1)))
    assert margins[0] == pytest.approx(expected, abs=0.1)
    assert peak == pytest.approx(40.0, abs=0.01)


def test_two_pole_margin():
    freq = np.logspace(3, 10, 4000)
    t = 1000.0 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 1e7))
    margins, _ = stability.phase_margins(freq, t)
    fine = np.logspace(6, 8, 200001)
    tf = 1000.0 / ((1 + 1j * fine / 1e4) * (1 + 1j * fine / 1e7))
    crossing = np.argmin(np.abs(np.abs(tf) - 1))
    expected = 180.0 + np.degrees(np.angle(tf[crossing]))
    assert margins[0] == pytest.approx(expected, abs=0.2)
    assert 45 < margins[0] < 60


@pytest.mark.parametrize("phases,worst", [([-100, -120, -150, -160], 25.0), ([-140, -160, -100, -120], 30.0)])
def test_worst_of_two_crossings_in_either_order(phases, worst):
    freq = [1.0, 2.0, 3.0, 4.0]
    t = np.array([2.0, 0.5, 2.0, 0.5]) * np.exp(1j * np.radians(phases))
    margins, _ = stability.phase_margins(freq, t)
    assert len(margins) == 2
    assert min(margins) == pytest.approx(worst, abs=1e-6)


def test_loop_below_unity_has_no_margin():
    freq = np.logspace(3, 9, 100)
    t = -0.5 / (1 + 1j * freq / 1e6)
    margins, peak = stability.phase_margins(freq, t)
    assert margins == []
    assert peak == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(OSError):
        stability.main(str(tmp_path))


def test_garbled_runs_fail():
    with pytest.raises(ValueError):
        stability.read_runs(os.path.join(CASES, "stability_garbled"), 1)


def test_probe_without_signal_fails(tmp_path):
    grid = np.array([1e3, 2e3, 3e3])
    np.savetxt(tmp_path / "tianv1", np.column_stack([grid, np.ones(3), np.zeros(3), np.zeros(3), np.zeros(3)]))
    np.savetxt(tmp_path / "tiani1", np.column_stack([grid, -0.1 * np.ones(3), np.zeros(3)]))
    with pytest.raises(ValueError):
        stability.read_runs(str(tmp_path), 1)


def write_loop(folder, index, t_values, grid):
    # a driver of -t into a load of 1 with an ideal probe gives tv = t and an infinite ti,
    # so the probe current is made tiny instead
    load = np.ones_like(t_values)
    driver = -t_values * load
    probe = -1e-9 * np.ones_like(t_values)
    np.savetxt(folder / f"tianv{index}", np.column_stack([grid, driver.real, driver.imag, load.real, load.imag]))
    np.savetxt(folder / f"tiani{index}", np.column_stack([grid, probe.real, probe.imag]))


def test_booster_loop_without_crossing_fails(tmp_path):
    grid = np.logspace(3, 9, 50)
    healthy = 10.0 / (1 + 1j * grid / 1e6)
    dead = 0.1 / (1 + 1j * grid / 1e6)
    for index in range(1, len(stability.LOOPS) + 1):
        write_loop(tmp_path, index, dead if index == 2 else healthy, grid)
    with pytest.raises(SystemExit):
        stability.main(str(tmp_path))


def test_reference_below_unity_passes(tmp_path, capsys):
    grid = np.logspace(3, 9, 50)
    healthy = 10.0 / (1 + 1j * grid / 1e6)
    below = -0.5 / (1 + 1j * grid / 1e6)
    for index in range(1, len(stability.LOOPS) + 1):
        write_loop(tmp_path, index, below if index == 6 else healthy, grid)
    stability.main(str(tmp_path))
    out = capsys.readouterr().out
    assert sum(line.startswith("pm_deg = ") for line in out.splitlines()) == len(stability.LOOPS) - 1
    assert "reference_no_crossing = 1" in out
