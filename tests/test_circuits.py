import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import netlist_check  # noqa: E402

BLOCKS = sorted((ROOT / "circuits").glob("*.sp"))


@pytest.mark.parametrize("path", BLOCKS, ids=lambda p: p.name)
def test_block_is_kit_transistors(path):
    assert netlist_check.problems(path.read_text(), path.name, {p.stem for p in BLOCKS}) == []


def test_bad_netlist_is_caught():
    found = netlist_check.problems((CASES / "netlist_bad.sp").read_text(), "netlist_bad.sp", set())
    text = "\n".join(found)
    assert "xm1 has no pd, ps" in text
    assert "xm2" not in text
    assert "vref is an ideal element" in text
    assert "eamp is an ideal element" in text
    assert "cload is an ideal capacitor" in text
    assert "r1 is an ideal resistor" in text
    assert len(found) == 5


def test_good_netlist_passes():
    assert netlist_check.problems((CASES / "netlist_good.sp").read_text(), "netlist_good.sp", set()) == []


def test_wrong_subcircuit_name_is_caught():
    text = (CASES / "netlist_good.sp").read_text()
    assert any("not exactly one named after the file" in line for line in netlist_check.problems(text, "other.sp", set()))


def test_no_files_fails():
    assert netlist_check.main([]) == 1


def test_top_ports():
    for line in (ROOT / "circuits" / "tica.sp").read_text().splitlines():
        if line.startswith(".subckt"):
            assert line.split()[1] == "tica"
            assert line.split()[2:] == ["in1", "in2", "in3", "in4", "outp", "outn", "vdd", "vss", "clampret"]


def test_corners_reach_both_ends():
    limits = tomllib.loads((ROOT / "signoff" / "tica.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert set(corners) == {"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"}
    temperatures = {corner["temp"] for corner in corners.values()}
    supplies = {corner["vdd"] for corner in corners.values()}
    assert min(temperatures) == -40 and max(temperatures) == 105
    assert min(supplies) == 1.62 and max(supplies) == 1.98


def test_configuration_lists_every_block():
    config = tomllib.loads((ROOT / "signoff" / "tica.toml").read_text())
    cells = set(config["library"]["cells"])
    assert cells == {"core", "restore", "clamp", "comb2", "lpf", "balun", "bias"}
    for cell in cells:
        assert (ROOT / "circuits" / f"{cell}.sp").is_file()


def test_block_may_include_a_project_block():
    text = (CASES / "netlist_include_block.sp").read_text()
    own = {"netlist_include_block", "netlist_good"}
    assert netlist_check.problems(text, "netlist_include_block.sp", own) == []


def test_foreign_include_is_caught():
    text = (CASES / "netlist_include_foreign.sp").read_text()
    own = {"netlist_include_foreign", "netlist_good"}
    found = netlist_check.problems(text, "netlist_include_foreign.sp", own)
    assert len(found) == 1
    assert "netlist_include_foreign.sp:2: .include opamp_model.sp includes no block of this project" in found[0]


def test_command_line_takes_included_blocks():
    good = str(CASES / "netlist_good.sp")
    assert netlist_check.main([str(CASES / "netlist_include_block.sp"), good]) == 0
    assert netlist_check.main([str(CASES / "netlist_include_foreign.sp"), good]) == 1


def device_size(text, name):
    """Model and size fields of the one instance called name."""
    lines = [line.split(";")[0].split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    fields = lines[0]
    return [fields[5]] + sorted(field for field in fields[6:] if "=" in field)


def test_levels_copies_match_the_replica():
    bias = (ROOT / "circuits" / "bias.sp").read_text()
    levels = (ROOT / "benches" / "levels.sp").read_text()
    assert device_size(levels, "xsinkcopy") == device_size(bias, "xmsr")
    assert device_size(levels, "xcascodecopy") == device_size(bias, "xmcr")


def test_a_resized_copy_is_told_apart():
    bias = (ROOT / "circuits" / "bias.sp").read_text()
    resized = bias.replace("xmsr rsink loopb rdeg vss sky130_fd_pr__nfet_01v8 w=20 ", "xmsr rsink loopb rdeg vss sky130_fd_pr__nfet_01v8 w=10 ")
    assert resized != bias
    assert device_size(resized, "xmsr") != device_size(bias, "xmsr")
    with pytest.raises(AssertionError):
        device_size(bias, "xnosuch")
