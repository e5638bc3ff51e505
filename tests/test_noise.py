import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_raw_is_read_without_wrappers():
    vectors = noise.read_raw((CASES / "noise_plot.txt").read_text())
    assert vectors["onoise_total"] == pytest.approx(5e-6)
    assert vectors["inoise_total"] == pytest.approx(1e-9)
    assert len(vectors) == 8


def test_terms_of_an_element_are_not_counted_again():
    vectors = noise.read_raw((CASES / "noise_plot.txt").read_text())
    assert noise.element_totals(vectors) == {
        "xdut.xcore.xrgc1.xm1.msky130_fd_pr__nfet_01v8_lvt": pytest.approx(3e-6),
        "xpd1.rs": pytest.approx(4e-6),
    }


def test_blocks():
    vectors = noise.read_raw((CASES / "noise_plot.txt").read_text())
    found = figures(noise.contributions(vectors))
    assert found["contrib_core_uv"] == pytest.approx(3.0)
    assert found["contrib_photodiode_uv"] == pytest.approx(4.0)
    assert found["contrib_bias_uv"] == 0
    assert found["contrib_total_uv"] == pytest.approx(5.0)
    assert "contrib_m1_uv" not in found


def test_core_devices():
    vectors = noise.read_raw((CASES / "noise_plot.txt").read_text())
    found = figures(noise.contributions(vectors, devices=True))
    assert found["contrib_m1_uv"] == pytest.approx(3.0)
    assert found["contrib_core_other_uv"] == 0
    assert "contrib_core_uv" not in found


def test_shortfall_fails():
    vectors = noise.read_raw((CASES / "noise_plot.txt").read_text())
    vectors["onoise_total"] = 6e-6
    with pytest.raises(noise.NoiseError, match="add up to"):
        noise.contributions(vectors)


def test_missing_raw_fails(tmp_path):
    assert noise.main(["noise.py", str(tmp_path / "noise_input1.raw")]) == 1


def test_truncated_raw_fails():
    text = (CASES / "noise_plot.txt").read_text()
    with pytest.raises(noise.NoiseError):
        noise.read_raw(text.rsplit("\n", 3)[0])
