#!/usr/bin/env python3
import os
import sys

import numpy as np

LOOPS = ["booster1", "booster2", "booster3", "booster4", "replica", "reference", "restorer_a", "restorer_b"]

# positive feedback held below unity gain, with no crossover
BELOW_UNITY = {"reference"}


def return_ratio(tv, ti):
    # tv = -v(driver)/v(load) under voltage injection, ti = -i(driver)/i(load) under current injection
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margins(freq, t):
    """Phase margin at every fall of |T| through 1, in degrees, and the peak of |T| in dB."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.size < 3 or freq.shape != t.shape:
        raise ValueError("too few points")
    if not np.all(np.isfinite(t)) or not np.all(np.diff(freq) > 0):
        raise ValueError("non-finite return ratio or unsorted frequency")
    magnitude = np.abs(t)
    phase = np.degrees(np.unwrap(np.angle(t)))

    # a negative-feedback loop starts near 0 degrees
    phase -= 360.0 * np.round(phase[0] / 360.0)
    margins = []
    for k in np.where((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]:
        x0, x1 = np.log(magnitude[k]), np.log(magnitude[k + 1])
        share = x0 / (x0 - x1)
        margins.append(180.0 + phase[k] + share * (phase[k + 1] - phase[k]))
    return margins, 20 * np.log10(magnitude.max())


def read_runs(folder, index):
    voltage = np.loadtxt(os.path.join(folder, f"tianv{index}"), ndmin=2)
    current = np.loadtxt(os.path.join(folder, f"tiani{index}"), ndmin=2)
    if voltage.shape[1] != 5 or current.shape[1] != 3 or voltage.shape[0] != current.shape[0]:
        raise ValueError(f"loop {index}: unexpected columns or lengths")
    if not np.allclose(voltage[:, 0], current[:, 0]):
        raise ValueError(f"loop {index}: frequency grids differ")
    driver = voltage[:, 1] + 1j * voltage[:, 2]
    load = voltage[:, 3] + 1j * voltage[:, 4]
    probe = current[:, 1] + 1j * current[:, 2]
    if np.any(load == 0) or np.any(probe == 0):
        raise ValueError(f"loop {index}: probe gave no signal")
    tv = -driver / load
    ti = -(1 + probe) / probe
    return voltage[:, 0], return_ratio(tv, ti)


def main(folder):
    for index, name in enumerate(LOOPS, 1):
        freq, t = read_runs(folder, index)
        margins, peak_db = phase_margins(freq, t)
        print(f"{name}_peak_db = {peak_db:.3f}")
        if margins:
            worst = min(margins)
            print(f"{name}_pm_deg = {worst:.2f}")
            print(f"pm_deg = {worst:.2f}")
        elif name in BELOW_UNITY and peak_db < 0:
            print(f"{name}_no_crossing = 1")
        else:
            raise SystemExit(f"{name}: |T| never falls through 1 in the sweep, so its margin is unknown")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
