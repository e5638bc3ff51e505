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


def test_a_stopped_corner_is_void_and_the_others_stand():
    lines = [
        "overload_ambient tt: op_sum=1.16, err_mv=8.45",
        "overload_ambient ss_hot: ngspice: error: no dc operating point, ref is off sum by more than 1 mV",
    ]
    assert variant.stopped(lines, "overload_ambient", "ss_hot")
    assert not variant.stopped(lines, "overload_ambient", "tt")
    assert not variant.stopped(list(reversed(lines)), "overload_ambient", "tt")


def test_a_corner_of_another_bench_or_no_output_is_not_stopped():
    lines = ["ambient_step tt: ngspice: error: the transient stopped"]
    assert not variant.stopped(lines, "overload_ambient", "tt")
    assert not variant.stopped([], "overload_ambient", "tt")


def test_a_log_with_an_ngspice_error_counts_as_a_crash():
    assert variant.CRASH.search("Error: no such vector w3\n")
    assert variant.CRASH.search("doAnalyses: TRAN:  Timestep too small; time = 2e-08\n")
    assert not variant.CRASH.search("err_mv = 3.37\n")
