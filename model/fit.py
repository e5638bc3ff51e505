#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tica  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
INPUTS = (1, 2, 3, 4)

# three amplitudes in the linear range, two between it and the clamp level
# the clamp_threshold row keeps the clamp level above the largest
AMPLITUDES_UA = (10, 30, 60, 120, 250)

# dc input currents of the static sweep, fine near rest for the slope and on past the largest amplitude
CHAIN_UA = (0, 2, 5, 10, 20, 40, 60, 80, 100, 120, 140, 160, 180, 200, 225, 250, 275, 300)

REFERENCE_HZ = 10e6

# nets of the static sweep whose rest levels the small run prints
REST_NETS = ("nsink", "ncas", "pboost", "pcas", "ntail", "vkeep", "vclamp", "lpfb", "loop", "cgm", "boost1", "boost2", "boost3",
             "boost4", "ia", "ib", "sum", "in1", "in2", "in3", "in4", "outp", "outn")


class FitError(Exception):
    pass


def render(template, values):
    def lookup(match):
        name = match.group(1)
        if name not in values:
            raise FitError(f"deck asks for ${name}, which the fit does not set")
        return str(values[name])
    return re.sub(r"\$([A-Z][A-Z_]*)\b", lookup, template)


def simulate(name, folder, values):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(render((DECKS / f"{name}.sp").read_text(), values))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or "done = 1" not in result.stdout:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise FitError(f"{name} simulation failed ({detail}), see {log}")
    return printed(result.stdout)


def printed(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def read_columns(path, columns=2):
    """numeric columns of a wrdata or peaks file, after its header line"""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.lstrip().startswith("#"):
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise FitError(f"{path}:{number}: not numbers: {line.strip()}")
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}:{number}: expected {columns} numbers: {line.strip()}")
        rows.append(row)
    if not rows:
        raise FitError(f"{path} holds no data")
    return np.array(rows)


def gain_and_pole(frequency, magnitude):
    """one-pole fit: gain at 10 MHz, pole where the magnitude is 3 dB under it"""
    if frequency[0] > REFERENCE_HZ or frequency[-1] < REFERENCE_HZ:
        raise FitError("the transimpedance curve does not span 10 MHz")
    log_f = np.log10(frequency)
    gain = float(np.interp(math.log10(REFERENCE_HZ), log_f, magnitude))
    if gain <= 0:
        raise FitError("no transimpedance at 10 MHz")
    relative_db = 20 * np.log10(np.maximum(magnitude, 1e-30) / gain)
    above = np.nonzero((frequency > REFERENCE_HZ) & (relative_db <= -3.0))[0]
    if len(above) == 0:
        raise FitError("the transimpedance never falls 3 dB")
    i = above[0]
    fraction = (-3.0 - relative_db[i - 1]) / (relative_db[i] - relative_db[i - 1])
    pole = 10 ** (log_f[i - 1] + fraction * (log_f[i] - log_f[i - 1]))
    return gain, float(pole)


def noise_density(frequency, onoise, gain, pole):
    """white input density that gives the integrated input noise through the one pole"""
    band = (frequency >= 1e6) & (frequency <= 1e9)
    if band.sum() < 2:
        raise FitError("the noise curve does not span 1 MHz to 1 GHz")
    power = onoise[band] ** 2
    output_rms = math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency[band]))))
    input_rms = output_rms / gain
    return input_rms / math.sqrt(0.5 * math.pi * pole)


def static_curve(current_ua, out_v):
    """output rise in mV, and the linear output that the slope at rest gives, for each dc input"""
    rest = current_ua <= 10
    if current_ua[0] != 0 or rest.sum() < 3:
        raise FitError("the static sweep does not start at zero input with three points up to 10 uA")
    rise_mv = (out_v - out_v[0]) * 1e3
    slope = np.polyfit(current_ua[rest], rise_mv[rest], 1)[0]
    if slope <= 0:
        raise FitError("the static output does not rise with the input")
    return slope * current_ua, rise_mv


def fit_limit(linear_mv, output_mv):
    """level and knee of the soft clip that maps the linear output onto the static one"""
    top = float(output_mv.max())
    if top <= 0:
        raise FitError("the static output does not rise")
    knees = np.arange(1.0, 12.0, 0.05)[:, None, None]
    levels = np.linspace(0.9 * top, 1.5 * top, 241)[None, :, None]
    clipped = linear_mv / (1 + (linear_mv / levels) ** knees) ** (1 / knees)
    error = np.sum((clipped - output_mv) ** 2, axis=2)
    k, l = np.unravel_index(np.argmin(error), error.shape)
    return float(levels[0, l, 0]), float(knees[k, 0, 0])


def worst_gap(pairs):
    """largest gap in dB between model and transistor peaks, with where it is"""
    worst = None
    for key, model_mv, transistor_mv in pairs:
        if transistor_mv <= 0 or model_mv <= 0:
            raise FitError(f"peak at {key} is not positive (model {model_mv}, transistors {transistor_mv})")
        gap = abs(20 * math.log10(model_mv / transistor_mv))
        if worst is None or gap > worst[0]:
            worst = (gap, key, model_mv, transistor_mv)
    if worst is None:
        raise FitError("no pulse peaks to compare")
    return worst


def pulse_sources():
    """an idle photocurrent source for each input and amplitude, named as the pulse deck alters them"""
    return "\n".join(f"ipd{n}a{a} cat j{n} PULSE(0 0 1n 2n 2n 1.8n 1u)" for n in INPUTS for a in AMPLITUDES_UA)


def nodesets(small):
    """.nodeset lines of the static sweep from the rest levels that the small run printed"""
    missing = [net for net in REST_NETS if f"rest_{net}" not in small]
    if missing:
        raise FitError(f"small simulation printed no rest level of {', '.join(missing)}")
    return "\n".join(f".nodeset v({net})={small['rest_' + net]:.10g}" for net in REST_NETS)


def read_peaks(path):
    """transistor pulse peaks keyed by (input, amplitude)"""
    peaks = {}
    for input_number, peak_ua, base, top in read_columns(path, 4):
        peaks[(int(input_number), float(peak_ua))] = (top - base) * 1e3
    expected = {(n, float(a)) for n in INPUTS for a in AMPLITUDES_UA}
    if set(peaks) != expected:
        raise FitError(f"{path} lacks peaks for {sorted(expected - set(peaks))}")
    return peaks


def fit(folder, header, netlist):
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT}

    # small signal
    small = simulate("small", folder, values)
    for name in ("offset_mv", "sum_v"):
        if name not in small:
            raise FitError(f"small simulation printed no {name}")
    onoise = read_columns(folder / "onoise.txt")

    # output limit
    values.update(SUM_V=small["sum_v"], CHAIN_UA=" ".join(str(current) for current in CHAIN_UA),
                  NODESETS=nodesets(small))
    simulate("chain", folder, values)

    channels = {}
    for n in INPUTS:
        zt = read_columns(folder / f"zt_input{n}.txt")
        gain, pole = gain_and_pole(zt[:, 0], zt[:, 1])
        density = noise_density(onoise[:, 0], onoise[:, 1], gain, pole)
        chain = read_columns(folder / f"chain_input{n}.txt")
        level, knee = fit_limit(*static_curve(chain[:, 0], chain[:, 1]))
        channels[str(n)] = {"gain_ohm": gain, "pole_hz": pole, "offset_mv": small["offset_mv"],
                            "noise_pa_rthz": density * 1e12, "limit_mv": level, "knee": knee}
    params = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "channels": channels}
    (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")

    # transistor pulse peaks, largest first
    values["AMPLITUDES_UA"] = " ".join(str(a) for a in sorted(AMPLITUDES_UA, reverse=True))
    values["PULSE_SOURCES"] = pulse_sources()
    simulate("pulse", folder, values)
    peaks = read_peaks(folder / "pulse_peaks.txt")
    model = tica.load(folder / "params.json")
    pairs = [((n, a), tica.pulse_peak(model[n], a), peaks[(n, a)]) for (n, a) in sorted(peaks)]
    return params, pairs


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; run through signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        params, pairs = fit(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        err, (input_number, peak_ua), model_mv, transistor_mv = worst_gap(pairs)
    except (FitError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, channel in params["channels"].items():
        print(f"input {name}: {channel['gain_ohm']:.0f} ohm, pole {channel['pole_hz'] / 1e6:.1f} MHz, "
              f"offset {channel['offset_mv']:.3f} mV, noise {channel['noise_pa_rthz']:.2f} pA/rtHz, "
              f"limit {channel['limit_mv']:.0f} mV, knee {channel['knee']:.2f}")
    for (n, a), model_mv_, transistor_mv_ in pairs:
        print(f"input {n} at {a:g} uA: model {model_mv_:.1f} mV, transistors {transistor_mv_:.1f} mV")
    print(f"worst gap at input {input_number}, {peak_ua:g} uA: model {model_mv:.1f} mV, "
          f"transistors {transistor_mv:.1f} mV")
    print(f"err_db = {err:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
