#!/usr/bin/env python3
import argparse
import json
import math
import sys

import numpy as np

# bench pulse: 2 ns edges and 3.8 ns at half height, so the flat top is 1.8 ns
RISE_S = 2e-9
FLAT_S = 1.8e-9

# comparator threshold on the differential output
THRESHOLD_MV = 15.0

CHANNEL_KEYS = ("gain_ohm", "pole_hz", "offset_mv", "noise_pa_rthz", "limit_mv", "knee")


def ramp_response(t, tau):
    """one-pole response to a unit ramp starting at t = 0"""
    t = np.maximum(t, 0.0)
    return t - tau * (1.0 - np.exp(-t / tau))


def linear_mv(t, channel, peak_ua):
    """channel output before the limit: the trapezoid pulse through gain and one pole"""
    tau = 1.0 / (2 * math.pi * channel["pole_hz"])
    scale = channel["gain_ohm"] * peak_ua * 1e-3 / RISE_S
    top = RISE_S + FLAT_S
    return scale * (ramp_response(t, tau) - ramp_response(t - RISE_S, tau)
                    - ramp_response(t - top, tau) + ramp_response(t - top - RISE_S, tau))


def limit(x_mv, channel):
    """output limit of the balun, a soft clip of level limit_mv and sharpness knee"""
    level = channel["limit_mv"]
    knee = channel["knee"]
    return x_mv / (1.0 + np.abs(x_mv / level) ** knee) ** (1.0 / knee)


def unlimit(y_mv, channel):
    level = channel["limit_mv"]
    knee = channel["knee"]
    if abs(y_mv) >= level:
        return math.copysign(math.inf, y_mv)
    return y_mv / (1.0 - abs(y_mv / level) ** knee) ** (1.0 / knee)


def pulse_response(t, channel, peak_ua):
    """differential output in mV, offset included, for a pulse that starts at t = 0"""
    return limit(channel["offset_mv"] + linear_mv(np.asarray(t, float), channel, peak_ua), channel)


def peak_time(channel):
    """the one-pole output stops rising on the falling edge, where input and output meet"""
    tau = 1.0 / (2 * math.pi * channel["pole_hz"])
    top = RISE_S + FLAT_S
    # tau ln(exp(rise/tau) + exp(top/tau) - 1), written so that a short tau does not overflow
    return top + tau * math.log1p(math.exp((RISE_S - top) / tau) - math.exp(-top / tau))


def pulse_peak(channel, peak_ua):
    """rise of the output above its rest level, in mV"""
    rest = limit(channel["offset_mv"], channel)
    return float(pulse_response(peak_time(channel), channel, peak_ua)) - rest


def crossing_time(channel, peak_ua, threshold_mv=THRESHOLD_MV):
    """first time the output reaches threshold_mv, in s from the pulse start, or None if it never crosses"""
    target = unlimit(threshold_mv, channel) - channel["offset_mv"]
    early, late = 0.0, peak_time(channel)

    # an output that rests above the threshold has no crossing either
    if target <= 0 or float(linear_mv(late, channel, peak_ua)) < target:
        return None

    # the linear part rises monotonically up to its peak
    for _ in range(100):
        middle = 0.5 * (early + late)
        if float(linear_mv(middle, channel, peak_ua)) < target:
            early = middle
        else:
            late = middle
    return 0.5 * (early + late)


def output_noise_mv(channel):
    """rms output noise of a white input density through one pole"""
    bandwidth = 0.5 * math.pi * channel["pole_hz"]
    return channel["gain_ohm"] * channel["noise_pa_rthz"] * 1e-12 * math.sqrt(bandwidth) * 1e3


def jitter_s(channel, peak_ua, threshold_mv=THRESHOLD_MV, step=1e-13):
    """rms crossing jitter: output noise over the slope at the crossing"""
    t = crossing_time(channel, peak_ua, threshold_mv)
    if t is None:
        return None
    slope = (pulse_response(t + step, channel, peak_ua) - pulse_response(t - step, channel, peak_ua)) / (2 * step)
    return output_noise_mv(channel) / float(slope)


def load(path):
    """parameters of each channel, keyed by input number"""
    with open(path) as handle:
        data = json.load(handle)
    channels = {}
    for name, channel in data["channels"].items():
        missing = [key for key in CHANNEL_KEYS if key not in channel]
        if missing:
            raise ValueError(f"{path}: input {name} lacks {', '.join(missing)}")
        values = {key: float(channel[key]) for key in CHANNEL_KEYS}
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError(f"{path}: input {name} has a parameter that is not a number")
        if values["gain_ohm"] <= 0 or values["pole_hz"] <= 0 or values["limit_mv"] <= 0 or values["knee"] <= 0:
            raise ValueError(f"{path}: input {name} has a gain, pole, limit or knee that is not positive")
        channels[int(name)] = values
    if not channels:
        raise ValueError(f"{path}: no channels")
    return channels


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulse peak and threshold crossing of one channel")
    parser.add_argument("params")
    parser.add_argument("--input", type=int, required=True)
    parser.add_argument("--peak-ua", type=float, required=True)
    parser.add_argument("--threshold-mv", type=float, default=THRESHOLD_MV)
    args = parser.parse_args(argv)

    channels = load(args.params)
    if args.input not in channels:
        parser.error(f"no input {args.input} in {args.params}")
    channel = channels[args.input]

    print(f"peak_mv = {pulse_peak(channel, args.peak_ua):.4g}")
    crossing = crossing_time(channel, args.peak_ua, args.threshold_mv)
    if crossing is None:
        print(f"error: the output does not cross {args.threshold_mv} mV on this pulse", file=sys.stderr)
        return 1
    print(f"crossing_ps = {crossing * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
