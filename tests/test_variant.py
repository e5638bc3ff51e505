import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import variant  # noqa: E402


def test_values_keep_the_print_order_and_count_repeats():
    figures = [("in_ua", 0.31), ("zt10", 4000.0), ("in_ua", 0.29), ("pm_deg", 86.5)]
    assert variant.values(figures, ["in_ua", "pm_deg"]) == [("in_ua", 0, 0.31), ("in_ua", 1, 0.29), ("pm_deg", 0, 86.5)]


def test_missing_figure_gives_nothing():
    assert variant.values([("zt10", 4000.0)], ["in_ua"]) == []


def test_patch_that_does_not_apply_fails(capsys):
    patch = str((CASES / "variant_not_applying.patch").relative_to(ROOT))
    assert variant.main([patch, "noise", "in_ua"]) == 1
    assert "does not apply" in capsys.readouterr().err
