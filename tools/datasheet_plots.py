#!/usr/bin/env python3
"""Plots of the datasheet: the model's DNL, INL and spectrum, the wake-up codes and power by block at tt."""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import figures  # noqa: E402
import wake_post  # noqa: E402

SIZE = (6.0, 3.2)
BLOCKS = ("boot_uw", "drivers_uw", "array_uw", "comp_uw", "bias_uw", "vref_drivers_uw", "vref_array_uw")
NAMES = ("bootstrap", "drivers", "array", "comparator", "bias", "drivers (vref)", "array (vref)")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def linearity_plot(data, path):
    dnl, inl = data["dnl"], data["inl"]
    codes = np.arange(1, 255)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    top.plot(codes, dnl, lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(codes, inl, lw=0.8, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Model at tt, sample {int(data['sample'])} of 200 (median SNDR)", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, path)


def spectrum_plot(data, path, rate_hz=2e6):
    codes = np.asarray(data["sine"], dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = int(data["signal_bin"])
    decibels = 10 * np.log10(np.maximum(power, 1e-20) / power[signal])
    frequency = np.arange(len(power)) * rate_hz / len(codes) / 1e6
    sndr = figures.sndr_db(codes, signal)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency[1:], decibels[1:], lw=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the signal")
    axis.set_ylim(-110, 5)
    axis.set_title(f"Model at tt, 4096 points, {frequency[signal] * 1e3:.1f} kHz at -1 dBFS: SNDR {sndr:.1f} dB\n"
                   "(comparator noise an estimate from .noise)", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, path)


def wake_plot(folder, path):
    deck = os.path.join(folder, "run.sp")
    supply = wake_post.read_supply(deck)
    expected = int(wake_post.read_param(deck, "vwake"))
    table = wake_post.read_table(os.path.join(folder, "wake.dat"))
    release = wake_post.release_time(table, supply)
    codes = [(instant, code) for instant, code in wake_post.read_codes(table, supply) if instant > release]
    if not codes:
        raise SystemExit("wake: no code after the release")
    time = (np.array(wake_post.column(table, "time")) - release) * 1e6
    bias = np.array(wake_post.column(table, "vbn"))
    shown = time > -0.1
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.2), sharex=True)
    upper.plot(time[shown], bias[shown], lw=0.8)
    upper.set_ylabel("vbn (V)")
    upper.set_title(f"Wake-up at tt, transistors with the extracted array, input at code {expected}", fontsize=9)
    lower.step([(instant - release) * 1e6 for instant, _ in codes], [code for _, code in codes], where="post",
               marker="o", ms=3)
    lower.axhline(expected, color="gray", lw=0.6, ls="--")
    lower.set_ylim(expected - 4, expected + 4)
    lower.set_ylabel("code at dvalid")
    lower.set_xlabel("time after pd falls (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    save(figure, path)


def power_plot(log, path):
    with open(log) as handle:
        text = handle.read()
    values = []
    for name in BLOCKS:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"power: {name} printed {len(found)} times in {log}")
        values.append(float(found[0]))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.barh(NAMES, values)
    axis.invert_yaxis()
    axis.set_xlabel("uW")
    axis.set_title(f"Power by block at tt, 2 MS/s, full-scale 0.45 MHz sine: {sum(values):.1f} uW\n"
                   "(transistors, extracted array)", fontsize=8)
    for index, value in enumerate(values):
        axis.text(value, index, f" {value:.1f}", va="center", fontsize=8)
    axis.grid(alpha=0.3, axis="x")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", required=True, help="typical.npz of the model bench at tt")
    parser.add_argument("--wake", required=True, help="run folder of the wake bench at tt")
    parser.add_argument("--power", required=True, help="run.log of the power bench at tt")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    data = np.load(args.model)
    linearity_plot(data, os.path.join(args.out, "dnl_inl_tt.png"))
    spectrum_plot(data, os.path.join(args.out, "spectrum_tt.png"))
    wake_plot(args.wake, os.path.join(args.out, "wake_tt.png"))
    power_plot(args.power, os.path.join(args.out, "power_tt.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
