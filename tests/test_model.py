import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import tica  # noqa: E402


def euler_pulse(gain_ohm, tau, peak_ua, step=1e-13):
    """the bench trapezoid through one pole, by plain time stepping"""
    t = np.arange(0, 12e-9, step)
    rise, top = 2e-9, 3.8e-9
    current = np.interp(t, [0, rise, top, top + rise, 1], [0, 1, 1, 0, 0]) * peak_ua * 1e-6
    out = np.zeros_like(t)
    for i in range(1, len(t)):
        out[i] = out[i - 1] + step / tau * (gain_ohm * current[i - 1] - out[i - 1])
    return t, out * 1e3


@pytest.fixture(scope="module")
def channels():
    return tica.load(CASES / "model_params.json")


@pytest.fixture(scope="module")
def reference():
    return euler_pulse(5000, 1e-9, 20)


def test_peak_of_one_pole(channels, reference):
    t, out = reference
    assert tica.pulse_peak(channels[1], 20) == pytest.approx(out.max(), rel=2e-3)
    assert tica.peak_time(channels[1]) == pytest.approx(t[np.argmax(out)], abs=5e-12)


def test_crossing_on_the_rising_edge(channels, reference):
    t, out = reference
    expected = t[np.argmax(out >= 15.0)]
    crossing = tica.crossing_time(channels[1], 20, 15.0)
    assert crossing == pytest.approx(expected, abs=2e-12)
    assert crossing < tica.peak_time(channels[1])


def test_larger_pulse_crosses_earlier(channels):
    assert tica.crossing_time(channels[1], 60) < tica.crossing_time(channels[1], 20)


def test_pulse_below_threshold_never_crosses(channels):
    assert tica.crossing_time(channels[1], 1, 15.0) is None


def test_output_resting_above_threshold_never_crosses(channels):
    assert tica.crossing_time(dict(channels[1], offset_mv=20.0), 20, 15.0) is None


def test_limit_clips_the_peak(channels):
    linear = tica.pulse_peak(channels[1], 200)
    assert tica.pulse_peak(channels[2], 200) == pytest.approx(linear / math.sqrt(1 + (linear / 100) ** 2), rel=1e-9)
    assert tica.pulse_peak(channels[2], 200) < 100


def test_offset_moves_the_crossing(channels):
    shifted = dict(channels[1], offset_mv=5.0)
    assert tica.crossing_time(shifted, 20, 15.0) < tica.crossing_time(channels[1], 20, 15.0)
    assert tica.pulse_peak(shifted, 20) == pytest.approx(tica.pulse_peak(channels[1], 20), rel=1e-9)


def test_command_line_prints_peak_and_crossing(reference):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "tica.py"), str(CASES / "model_params.json"),
                             "--input", "1", "--peak-ua", "20"], capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["peak_mv"]) == pytest.approx(reference[1].max(), rel=2e-3)
    assert float(lines["crossing_ps"]) > 0


def test_command_line_fails_below_threshold():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "tica.py"), str(CASES / "model_params.json"),
                             "--input", "1", "--peak-ua", "1"], capture_output=True, text=True)
    assert result.returncode != 0


def test_parameters_without_a_pole_fail():
    with pytest.raises(ValueError, match="pole_hz"):
        tica.load(CASES / "model_params_no_pole.json")


def test_gain_and_pole_of_one_pole():
    frequency = np.logspace(6, 10, 201)
    magnitude = 4800 / np.sqrt(1 + (frequency / 180e6) ** 2)
    gain, pole = fit.gain_and_pole(frequency, magnitude)
    assert gain == pytest.approx(4800 / math.sqrt(1 + (10 / 180) ** 2), rel=1e-4)
    assert pole == pytest.approx(180e6, rel=0.02)


def test_noise_density_of_white_noise():
    frequency = np.logspace(6, 9, 301)
    density = 20e-12
    onoise = np.full_like(frequency, density * 5000)
    rms = density * math.sqrt(1e9 - 1e6)
    assert fit.noise_density(frequency, onoise, 5000, 200e6) == pytest.approx(rms / math.sqrt(0.5 * math.pi * 200e6),
                                                                             rel=1e-3)


def test_limit_fit_recovers_a_soft_clip():
    current_ua = np.arange(0, 302, 2.0)
    linear = 4.5 * current_ua
    out_v = 0.01 + linear / (1 + (linear / 700) ** 3) ** (1 / 3) * 1e-3
    level, knee = fit.fit_limit(*fit.static_curve(current_ua, out_v))
    assert level == pytest.approx(700, rel=0.01)
    assert knee == pytest.approx(3, abs=0.1)


def test_static_output_that_falls_fails():
    current_ua = np.arange(0, 20, 2.0)
    with pytest.raises(fit.FitError):
        fit.static_curve(current_ua, -1e-3 * current_ua)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_gap_either_order(order):
    pairs = [((1, 10.0), 100.0, 100.0), ((2, 60.0), 120.0, 100.0), ((3, 250.0), 80.0, 100.0)][::order]
    gap, key, model_mv, transistor_mv = fit.worst_gap(pairs)
    assert key == (3, 250.0)
    assert gap == pytest.approx(20 * math.log10(100 / 80), rel=1e-9)


def test_worst_gap_refuses_a_dead_output():
    with pytest.raises(fit.FitError):
        fit.worst_gap([((1, 10.0), 48.0, 0.0)])


def test_missing_output_fails(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.read_columns(tmp_path / "zt_input1.txt")


def test_garbled_output_fails():
    with pytest.raises(fit.FitError, match="not numbers"):
        fit.read_columns(CASES / "model_zt_garbled.txt")


def test_missing_peaks_fail():
    with pytest.raises(fit.FitError, match="lacks"):
        fit.read_peaks(CASES / "model_peaks_short.txt")


def test_failed_simulation_fails(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken deck\nv1 a 0 1\nr1 a 0 nosuchmodel\n.control\nop\necho \"done = 1\"\n.endc\n.end\n")
    monkeypatch.setattr(fit, "DECKS", decks)
    with pytest.raises(fit.FitError, match="failed"):
        fit.simulate("broken", tmp_path, {})


def test_pulse_deck_has_one_idle_source_for_each_input_and_amplitude():
    values = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "ROOT": ROOT,
              "AMPLITUDES_UA": "250 10", "PULSE_SOURCES": fit.pulse_sources()}
    deck = fit.render((fit.DECKS / "pulse.sp").read_text(), values)
    sources = re.findall(r"^ipd(\d+)a(\d+) cat j(\d+) PULSE\(0 0 ", deck, re.MULTILINE)
    expected = [(str(n), str(a), str(n)) for n in fit.INPUTS for a in fit.AMPLITUDES_UA]
    assert sorted(sources) == sorted(expected)
    assert "alter @ipd{$input}a{$ua}[pulse]" in deck


def test_nodesets_carry_each_rest_level():
    small = {f"rest_{net}": 0.5 + index / 64 for index, net in enumerate(fit.REST_NETS)}
    lines = fit.nodesets(small).splitlines()
    assert len(lines) == len(fit.REST_NETS)
    assert lines[0] == ".nodeset v(nsink)=0.5"
    assert lines[-1] == f".nodeset v(outn)={0.5 + (len(fit.REST_NETS) - 1) / 64:.10g}"


def test_missing_rest_level_fails():
    small = {f"rest_{net}": 1.0 for net in fit.REST_NETS if net != "sum"}
    with pytest.raises(fit.FitError, match="sum"):
        fit.nodesets(small)


def test_deck_placeholder_without_value_fails():
    with pytest.raises(fit.FitError, match="SUM_V"):
        fit.render("vref ref 0 $SUM_V\n", {})


def test_fit_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert fit.main() != 0
