#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build/signoff/tica"
OUT = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
AMPLITUDES_UA = [10, 20, 30, 40, 50, 60]

# overload bench timing
REST_WINDOW = (18e-9, 20e-9)
FLAT_TOP = 22.9e-9
RECOVERY_DELAY = 30e-9
RECOVERY_BAND = 5e-3

# ambient step bench timing
STEP_REST_WINDOW = (0.5e-6, 1e-6)
STEP_CHECKS = (13e-6, 35e-6)
STEP_BAND = 5e-3
AMBIENT_ZT_MIN_DB = 70

SIZE = (6.4, 4.0)
DPI = 100


class DatasheetError(Exception):
    pass


def read_wrdata(path):
    """(x, y) of each vector in a file written by ngspice's wrdata, in the order of its columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: not numbers: {line.strip()!r}") from None
        if not all(map(math.isfinite, row)):
            raise DatasheetError(f"{path}, line {number}: not a finite number: {line.strip()!r}")
        if not row or len(row) % 2 or (rows and len(row) != len(rows[0])):
            raise DatasheetError(f"{path}, line {number}: {len(row)} columns, expected x y pairs like the lines before")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: empty")
    table = np.array(rows)
    return [(table[:, column], table[:, column + 1]) for column in range(0, table.shape[1], 2)]


def read_curve(path):
    """x and y of a wrdata file that holds one vector."""
    vectors = read_wrdata(path)
    if len(vectors) != 1:
        raise DatasheetError(f"{path}: {len(vectors)} vectors, expected one")
    return vectors[0]


def read_corners(run, bench, name, corners=CORNERS):
    """{corner: (x, y)} of one file of a bench, which every corner must have."""
    return {corner: read_curve(Path(run) / "spec" / bench / corner / name) for corner in corners}


def read_run(run):
    return {
        "zt": read_corners(run, "ac", "zt_input1.txt"),
        "noise": read_corners(run, "noise", "noise_density_input1.txt"),
        "pulse": {ua: read_curve(Path(run) / "spec/linearity/tt" / f"pulse_{ua}ua.txt") for ua in AMPLITUDES_UA},
        "overload": read_corners(run, "overload", "overload.txt"),
        "psrr": read_corners(run, "psrr", "psrr.txt"),
        "ambient_zt": read_ambient_zt(run),
        "ambient_step": read_corners(run, "ambient_step", "ambient_step.txt"),
    }


def read_ambient_zt(run, corners=CORNERS):
    """{corner: (ambient current in uA, zt in dBOhm)}, the currents rising from the first line."""
    curves = read_corners(run, "ac_ambient", "zt_ambient.txt", corners)
    for corner, (ambient_ua, _) in curves.items():
        if len(ambient_ua) < 2 or not np.all(np.diff(ambient_ua) > 0):
            raise DatasheetError(f"ac_ambient at {corner}: the ambient currents do not rise line by line: {ambient_ua.tolist()}")
    return curves


def rest_level(time, value, window=REST_WINDOW):
    """Time-weighted mean over the window before the pulse, as the bench's meas avg takes it."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 2:
        raise DatasheetError(f"fewer than two points between {window[0] * 1e9:g} and {window[1] * 1e9:g} ns")
    time, value = time[inside], value[inside]
    return float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def from_rest(curves, window=REST_WINDOW, bench="overload"):
    """{corner: (time, output less its level before the pulse)}."""
    shifted = {}
    for corner, (time, output) in curves.items():
        try:
            shifted[corner] = (time, output - rest_level(time, output, window))
        except DatasheetError as error:
            raise DatasheetError(f"{bench} at {corner}: {error}") from None
    return shifted


def plain_ticks(axis, ticks):
    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(FormatStrFormatter("%g"))
    axis.set_minor_formatter(NullFormatter())


def figure(title, run_name):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.grid(True, which="both", alpha=0.3)
    fig.text(0.5, 0.015, run_name, ha="center", va="bottom", fontsize=8, color="0.35")
    return fig, axes


def save(fig, axes, path):
    axes.legend(fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_zt(curves, run_name, path):
    fig, axes = figure("Transimpedance of input 1", run_name)
    for corner, (frequency, zt_db) in curves.items():
        axes.semilogx(frequency, zt_db, label=corner)
    axes.set_xlim(1e6, 1e10)
    axes.set_ylim(30, 80)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Zt (dBOhm)")
    save(fig, axes, path)


def plot_noise(curves, run_name, path):
    fig, axes = figure("Input-referred noise density of input 1", run_name)
    for corner, (frequency, density) in curves.items():
        axes.loglog(frequency, density * 1e12, label=corner)
    axes.set_xlim(1e6, 1e9)
    plain_ticks(axes.yaxis, [10, 20, 30, 50, 100, 200, 300, 500])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Noise current (pA/rtHz)")
    save(fig, axes, path)


def plot_psrr(curves, run_name, path):
    fig, axes = figure("Differential output over a ripple on vdd, inputs dark", run_name)
    for corner, (frequency, gain_db) in curves.items():
        axes.semilogx(frequency, gain_db, label=corner)
    axes.axhline(-20, color="0.3", linestyle="--", linewidth=1)
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(-50, 20)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output over ripple (dB)")
    save(fig, axes, path)


def plot_pulse(curves, run_name, path):
    fig, axes = figure("Pulse response at tt, input 1", run_name)
    for ua, (time, output) in curves.items():
        axes.plot(time * 1e9, output * 1e3, label=f"{ua} uA")
    axes.set_xlim(18, 35)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("outp - outn (mV)")
    save(fig, axes, path)


def plot_overload(curves, run_name, path):
    fig, axes = figure("Recovery from a 2 mA pulse on input 1", run_name)
    limit_mv = RECOVERY_BAND * 1e3
    axes.axhspan(-limit_mv, limit_mv, color="0.85", label=f"within {limit_mv:g} mV of rest")
    instant_ns = (FLAT_TOP + RECOVERY_DELAY) * 1e9
    axes.axvline(instant_ns, color="0.3", linestyle="--", linewidth=1, label=f"{RECOVERY_DELAY * 1e9:g} ns after the peak")
    for corner, (time, error) in curves.items():
        axes.plot(time * 1e9, error * 1e3, label=corner)

    # the peak is hundreds of millivolts against a band of a few, so only the band is drawn to scale
    axes.set_yscale("symlog", linthresh=2 * limit_mv, linscale=2)
    axes.set_ylim(-2 * limit_mv, None)
    plain_ticks(axes.yaxis, [-limit_mv, 0, limit_mv, 2 * limit_mv, 100, 1000])
    axes.set_xlim(15, 100)
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("outp - outn from rest (mV)")
    save(fig, axes, path)


def plot_ambient_zt(curves, run_name, path):
    fig, axes = figure("Transimpedance of input 1 at 10 MHz, ambient light on every input", run_name)
    for corner, (ambient_ua, zt_db) in curves.items():
        axes.plot(ambient_ua, zt_db, marker="o", markersize=3, label=corner)
    axes.axhline(AMBIENT_ZT_MIN_DB, color="0.3", linestyle="--", linewidth=1)
    axes.set_xlim(0, None)
    axes.set_xlabel("Ambient current on each input (uA)")
    axes.set_ylabel("Zt at 10 MHz (dBOhm)")
    save(fig, axes, path)


def plot_ambient_step(curves, run_name, path):
    fig, axes = figure("Output during a 50 uA ambient step on input 1", run_name)
    limit_mv = STEP_BAND * 1e3
    axes.axhspan(-limit_mv, limit_mv, color="0.85", label=f"within {limit_mv:g} mV of rest")
    for number, instant in enumerate(STEP_CHECKS):
        axes.axvline(instant * 1e6, color="0.3", linestyle="--", linewidth=1, label="10 us after each ramp" if number == 0 else None)
    for corner, (time, error) in curves.items():
        axes.plot(time * 1e6, error * 1e3, label=corner)

    # the ramps move the output by hundreds of millivolts against a band of a few, as in the overload plot
    axes.set_yscale("symlog", linthresh=2 * limit_mv, linscale=2)
    plain_ticks(axes.yaxis, [-1000, -100, -limit_mv, 0, limit_mv, 100, 1000])
    axes.set_xlim(0, None)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("outp - outn from rest (mV)")
    save(fig, axes, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Waveform plots of the datasheet from a signoff run folder.")
    parser.add_argument("--run", type=Path, default=RUN, help="signoff run folder (default: build/signoff/tica)")
    parser.add_argument("--run-name", required=True, help="line written under each plot to name the run")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the PNG files (default: doc)")
    args = parser.parse_args(argv)

    try:
        data = read_run(args.run)
        recovery = from_rest(data["overload"])
        step = from_rest(data["ambient_step"], STEP_REST_WINDOW, "ambient_step")
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    plot_zt(data["zt"], args.run_name, args.out / "zt.png")
    plot_noise(data["noise"], args.run_name, args.out / "noise_density.png")
    plot_pulse(data["pulse"], args.run_name, args.out / "pulse.png")
    plot_overload(recovery, args.run_name, args.out / "overload.png")
    plot_psrr(data["psrr"], args.run_name, args.out / "psrr.png")
    plot_ambient_zt(data["ambient_zt"], args.run_name, args.out / "ambient_zt.png")
    plot_ambient_step(step, args.run_name, args.out / "ambient_step.png")
    print(f"zt.png, noise_density.png, pulse.png, overload.png, psrr.png, ambient_zt.png and ambient_step.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
