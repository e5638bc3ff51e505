import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
RUN = CASES / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402


def test_known_curve():
    frequency, zt_db = datasheet.read_curve(RUN / "spec/ac/tt/zt_input1.txt")
    assert np.array_equal(frequency, [1e6, 1.0471285481e6, 1.0964781961e6, 1.1481536215e6])
    assert np.array_equal(zt_db, [73.901234567, 73.9011, 73.90095, 73.90078])


def test_pairs_of_columns(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0  1  0  3 \n 1  2  1  4 \n")
    (x1, y1), (x2, y2) = datasheet.read_wrdata(path)
    assert np.array_equal(y1, [1, 2]) and np.array_equal(y2, [3, 4])
    with pytest.raises(datasheet.DatasheetError, match="expected one"):
        datasheet.read_curve(path)


def test_missing_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="ss_hot.*missing"):
        datasheet.read_corners(RUN, "ac", "zt_input1.txt")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(datasheet.DatasheetError, match="empty"):
        datasheet.read_wrdata(tmp_path / "empty.txt")


def test_garbled_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="line 3"):
        datasheet.read_curve(RUN / "spec/noise/tt/noise_density_input1.txt")


def test_incomplete_run_draws_nothing(tmp_path, capsys):
    assert datasheet.main(["--run", str(RUN), "--run-name", "case", "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_rest_level_of_a_step():
    # 2 mV before the pulse and 50 mV after 20.5 ns, so only the window from 18 to 20 ns counts
    time = np.linspace(0, 40e-9, 4001)
    value = np.where(time < 20.5e-9, 2e-3, 50e-3)
    assert datasheet.rest_level(time, value) == pytest.approx(2e-3, rel=1e-9)


def test_rest_level_without_points_fails():
    with pytest.raises(datasheet.DatasheetError, match="fewer than two points"):
        datasheet.rest_level(np.array([0.0, 30e-9]), np.array([1.0, 1.0]))


def test_known_ambient_curve():
    curves = datasheet.read_ambient_zt(RUN, ["tt"])
    ambient_ua, zt_db = curves["tt"]
    assert np.array_equal(ambient_ua, [0, 20, 50, 100])
    assert np.array_equal(zt_db, [75.4737, 75.1878, 67.8598, 52.0546])


def test_ambient_missing_corner_fails():
    with pytest.raises(datasheet.DatasheetError, match="ss_hot.*missing"):
        datasheet.read_ambient_zt(RUN)


def test_ambient_currents_out_of_order_fail():
    with pytest.raises(datasheet.DatasheetError, match="do not rise"):
        datasheet.read_ambient_zt(CASES / "ambient_zt_unordered", ["tt"])


def test_ambient_step_from_its_own_rest():
    # 2 mV from 0.5 to 1 us, 9 mV at the first check and -1 mV at the second
    curves = datasheet.read_corners(RUN, "ambient_step", "ambient_step.txt", ["tt"])
    time, error = datasheet.from_rest(curves, datasheet.STEP_REST_WINDOW, "ambient_step")["tt"]
    first, second = (np.flatnonzero(np.isclose(time, instant, rtol=1e-9, atol=0))[0] for instant in datasheet.STEP_CHECKS)
    assert error[first] == pytest.approx(7e-3, rel=1e-9)
    assert error[second] == pytest.approx(-3e-3, rel=1e-9)


def test_ambient_step_without_rest_window_fails():
    time = np.array([0.0, 2e-6, 13e-6])
    with pytest.raises(datasheet.DatasheetError, match="ambient_step at tt: fewer than two points"):
        datasheet.from_rest({"tt": (time, np.zeros(3))}, datasheet.STEP_REST_WINDOW, "ambient_step")


def test_ambient_step_garbled_line_fails():
    with pytest.raises(datasheet.DatasheetError, match="line 2"):
        datasheet.read_curve(CASES / "ambient_step_garbled.txt")


def test_ambient_plots_are_drawn(tmp_path):
    zt = {"tt": (np.array([0.0, 50, 100]), np.array([75.5, 67.9, 52.1]))}
    time = np.linspace(0, 35e-6, 50)
    step = {"tt": (time, 0.1 * np.sin(time / 5e-6))}
    datasheet.plot_ambient_zt(zt, "case", tmp_path / "ambient_zt.png")
    datasheet.plot_ambient_step(step, "case", tmp_path / "ambient_step.png")
    assert (tmp_path / "ambient_zt.png").stat().st_size > 1000
    assert (tmp_path / "ambient_step.png").stat().st_size > 1000
