import itertools
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

AC_LIMITS = [crossings.Limit("zt", "zt_db", 70, None), crossings.Limit("bw", "bw_mhz", 140, None)]


def ac_run():
    figures = crossings.read_figures((CASES / "crossings_ac.log").read_text())
    return crossings.Run("ss_hot_1v62_rc_high", "ac", 0, figures)


def test_figures_are_read_in_order():
    figures = ac_run().figures
    assert [name for name, _ in figures] == [
        "zt10", "bw", "zt_db", "bw_mhz", "zt10", "bw", "zt_db", "bw_mhz", "zt_spread_db",
    ]
    assert figures[1] == ("bw", pytest.approx(2.035401e8))
    assert figures[-1] == ("zt_spread_db", pytest.approx(3.1669))


def test_lines_that_are_not_figures_are_skipped():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 201\npeak_time = 2.44e-08 with= 0.27\n"
    assert crossings.read_figures(text) == [("peak_time", pytest.approx(2.44e-8))]


def test_known_run_gives_known_row():
    assert crossings.row(ac_run(), AC_LIMITS) == (
        "| ss_hot_1v62_rc_high | ac | missed | zt10=70.51..73.68, bw=1.312e+08..2.035e+08, zt_db=70.51..73.68, "
        "bw_mhz=131.2..203.5, zt_spread_db=3.167 | **bw_mhz 131.2** (at least 140) |"
    )


@pytest.mark.parametrize("values", [(150.0, 130.0), (130.0, 150.0)])
def test_miss_is_marked_whichever_value_comes_first(values):
    figures = [("bw_mhz", value) for value in values] + [("zt_db", 72.0)]
    run = crossings.Run("ff_cold_1v98_rc_low", "ac", 0, figures)
    assert crossings.status(run, AC_LIMITS) == "missed"
    assert "**bw_mhz 130** (at least 140)" in crossings.row(run, AC_LIMITS)


def test_worst_of_several_misses_is_marked():
    limit = crossings.Limit("function", "combine_pct", 95, 105)
    figures = [("combine_pct", 94.0), ("combine_pct", 108.0), ("combine_pct", 100.0)]
    assert crossings.misses(figures, [limit]) == [("combine_pct", 108.0, limit)]


def test_nan_and_missing_figures_are_misses():
    run = crossings.Run("tt", "ac", 0, [("zt_db", float("nan"))])
    marks = crossings.row(run, AC_LIMITS)
    assert "**zt_db nan** (at least 70)" in marks
    assert "**bw_mhz not printed** (at least 140)" in marks


def test_met_run_has_no_mark():
    run = crossings.Run("tt", "ac", 0, [("zt_db", 73.0), ("bw_mhz", 200.0)])
    assert crossings.status(run, AC_LIMITS) == "met"
    assert crossings.row(run, AC_LIMITS).endswith("|  |")


def test_crashed_run_fails():
    run = crossings.Run("tt", "ac", 1, [("zt_db", 73.0)], "ngspice: Error: no such vector")
    with pytest.raises(crossings.CrossingError, match="crashed: ngspice: Error"):
        crossings.check(run)
    assert crossings.status(run, AC_LIMITS) == "crashed"


def test_empty_run_fails():
    run = crossings.Run("tt", "ac", 0, [])
    with pytest.raises(crossings.CrossingError, match="printed no figure"):
        crossings.check(run)
    assert crossings.status(run, AC_LIMITS) == "nothing printed"


def test_failures_name_every_bad_run():
    runs = [ac_run(), crossings.Run("tt", "op", 0, []), crossings.Run("tt", "noise", 1, [], "post exited with 1")]
    found = crossings.failures(runs)
    assert len(found) == 2
    assert "op at tt printed no figure" in found[0]
    assert "noise at tt crashed" in found[1]


def test_table_has_a_row_for_each_run():
    runs = [ac_run(), crossings.Run("tt", "op", 0, [("in_v", 0.6)])]
    lines = crossings.table(runs, {"ac": AC_LIMITS}).splitlines()
    assert lines[4] == "| Corner | Bench | Status | Figures | Misses |"
    assert len(lines) == 8
    assert lines[-1] == "| tt | op | met | in_v=0.6 |  |"


def test_limits_bind_at_every_corner_only(tmp_path):
    (tmp_path / "rows.toml").write_text(
        '[[spec]]\nname = "bw"\nfigure = "ac.bw_mhz"\nmin = 140\n'
        '[[spec]]\nname = "noise_stretch"\nfigure = "noise.in_ua"\nmax = 0.25\nstretch = true\n'
        '[[spec]]\nname = "offset"\nfigure = "offset.vos_mv"\nmin = -15\nmax = 15\nsamples = 30\n'
        '[[spec]]\nname = "power"\nfigure = "power.p_mw"\nmax = 15\ncorners = ["tt"]\n'
    )
    (tmp_path / "top.toml").write_text(
        'include = "rows.toml"\n[[spec]]\nname = "reference_loop"\nfigure = "stability.reference_peak_db"\nmax = -3\n'
    )
    limits = crossings.load_limits(tmp_path / "top.toml", tmp_path)
    assert {bench: [limit.row for limit in rows] for bench, rows in limits.items()} == {
        "stability": ["reference_loop"],
        "ac": ["bw"],
    }


def test_crossings_configuration_covers_every_crossing():
    config = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    tica = tomllib.loads((ROOT / "signoff" / "tica.toml").read_text())
    assert "include" not in config
    # a layout key added to signoff/tica.toml must be added here too, or the crossings simulate the schematic
    assert config["library"] == tica["library"]
    assert config.get("cell", []) == tica.get("cell", [])

    found = [(c["process"], c["temp"], c["vdd"], c["res"]) for c in config["corner"]]
    assert all(c["res"] == c["cap"] for c in config["corner"])
    expected = list(itertools.product(["ss", "ff"], [-40, 105], [1.62, 1.98], ["low", "high"]))
    expected += list(itertools.product(["sf", "fs"], [-40, 105], [1.62], ["low", "high"]))
    assert sorted(found) == sorted(expected)
    assert len({c["name"] for c in config["corner"]}) == 24


def test_crossings_benches_are_those_of_the_rows():
    config = tomllib.loads((ROOT / crossings.CONFIG).read_text())
    tica = tomllib.loads((ROOT / "signoff" / "tica.toml").read_text())
    ours = {bench["name"]: bench for bench in config["bench"]}
    theirs = {bench["name"]: bench for bench in tica["bench"] if not bench["name"].endswith("_devices")}
    assert ours == theirs
    assert set(crossings.BENCHES) <= set(ours)
