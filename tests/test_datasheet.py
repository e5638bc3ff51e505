import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = Path(__file__).resolve().parent / "cases" / "datasheet"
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
