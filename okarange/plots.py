# Datasheet plots from a sign-off run

import argparse
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from okarange.prbs import Stimulus
from okarange.rawfile import read_raw
from okarange.supply import RIPPLE_V, input_referred_a

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_cold")
RANGES = (("ac_h", "range H", 46, 2.0), ("ac_l", "range L", 40, 3.5))
SUPPLY_RANGES = (("1", "ac_h", "range H"), ("0", "ac_l", "range L"))
COLOURS = dict(zip(CORNER_ORDER, ("tab:blue", "tab:orange", "tab:green", "tab:red")))
EYES = (("prbs_h", "range H, 2.5 Gb/s", 2.5e9), ("prbs_l", "range L, 5 Gb/s", 5e9))
AMPLITUDES = (("prbs_10u.raw", "10 uA pp"), ("prbs_100u.raw", "100 uA pp"),
              ("prbs_500u.raw", "500 uA pp"))


def progress(message):
    print(f"okarange.plots: {message}", file=sys.stderr, flush=True)


def corners(spec_dir, bench):
    # nominal corner folders only, mismatch samples left out
    folder = os.path.join(spec_dir, bench)
    if not os.path.isdir(folder):
        raise FileNotFoundError(f"{folder} not found, run the whole sign-off first")
    found = [name for name in os.listdir(folder)
             if os.path.isdir(os.path.join(folder, name)) and "_sample_" not in name]
    return sorted(found, key=lambda name: (CORNER_ORDER + (name,)).index(name))


def plot_zt(spec_dir, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (bench, label, zt_limit, bw_limit) in zip(axes, RANGES):
        for corner in corners(spec_dir, bench):
            path = os.path.join(spec_dir, bench, corner, "ac.raw")
            data = read_raw(path)
            frequency = np.real(data["frequency"])
            zt = np.abs(data["v(outp)"] - data["v(outn)"])
            keep = frequency >= 1e4
            axis.semilogx(frequency[keep], 20 * np.log10(zt[keep]), label=corner, linewidth=1)
            progress(f"{path}: {len(frequency)} points")

        # the specification's limits
        axis.axhline(zt_limit, color="grey", linestyle="--", linewidth=1)
        axis.axhline(zt_limit - 3, color="grey", linestyle=":", linewidth=1)
        axis.axvline(bw_limit * 1e9, color="grey", linestyle="--", linewidth=1)
        axis.set_title(f"{label}: limits {zt_limit} dBohm, {bw_limit} GHz", fontsize=9)
        axis.set_ylim(15, 60)
    save_ranges(figure, axes, "outp - outn over photocurrent, dBohm", out)


def save_ranges(figure, axes, ylabel, out):
    # finish a figure of one frequency plot a range
    for axis in axes:
        axis.set_xlabel("frequency, Hz")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel(ylabel)
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    progress(f"wrote {out}")


def supply_gain(folder, corner, level, stem):
    path = os.path.join(folder, corner, f"{stem}_{level}.raw")
    data = read_raw(path)
    progress(f"{path}: {len(data['frequency'])} points")
    return np.real(data["frequency"]), data["v(outp)"] - data["v(outn)"]


def plot_supply(spec_dir, bond_dir, out):
    # ideal source solid, bond wire dashed
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (level, _, label) in zip(axes, SUPPLY_RANGES):
        for corner in corners(spec_dir, "supply"):
            frequency, gain = supply_gain(os.path.join(spec_dir, "supply"), corner, level, "supply")
            axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS.get(corner),
                          label=corner, linewidth=1)
        for corner in corners(bond_dir, "supply_bond"):
            frequency, gain = supply_gain(os.path.join(bond_dir, "supply_bond"), corner, level,
                                          "supply_bond")
            axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), "--", linewidth=0.8,
                          color=COLOURS.get(corner))

        # the project's limits over their spans
        axis.hlines(-20, 100e3, 100e6, color="grey", linestyle="--", linewidth=1)
        axis.hlines(-6, 100e6, 2e9, color="grey", linestyle=":", linewidth=1)
        axis.set_title(f"{label}, 50 uA; dashed: through 1 nH and 0.5 ohm", fontsize=9)
        axis.set_ylim(-60, 0)
    save_ranges(figure, axes, "outp - outn over vdd ripple, dB", out)


def plot_supply_input(spec_dir, bond_dir, out):
    # photocurrent that moves the output as far as 10 mV of ripple
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, (level, ac_bench, label) in zip(axes, SUPPLY_RANGES):
        for corner in corners(spec_dir, "supply"):
            path = os.path.join(spec_dir, ac_bench, corner, "ac.raw")
            data = read_raw(path)
            zt_frequency = np.real(data["frequency"])
            zt = data["v(outp)"] - data["v(outn)"]
            for folder, bench, style in ((spec_dir, "supply", "-"), (bond_dir, "supply_bond", "--")):
                frequency, gain = supply_gain(os.path.join(folder, bench), corner, level, bench)
                current = input_referred_a(frequency, gain, zt_frequency, zt)
                keep = frequency >= 100e3
                axis.loglog(frequency[keep], 1e6 * current[keep], style, color=COLOURS.get(corner),
                            linewidth=1 if style == "-" else 0.8,
                            label=corner if style == "-" else None)
        axis.axvspan(100e6, 2e9, color="grey", alpha=0.1)
        axis.set_title(f"{label}; dashed: through 1 nH and 0.5 ohm", fontsize=9)
    save_ranges(figure, axes, f"input current per {1e3 * RIPPLE_V:g} mV of ripple, uA", out)


def plot_cathode(spec_dir, out):
    # the photodiode's cathode quiet, on vdd, and through 200 ohm and 20 pF
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    styles = (("iin_own", "-", "quiet"), ("iin_vdd", ":", "on vdd"), ("iin_rc", "-.", "RC"))
    for axis, (level, _, label) in zip(axes, SUPPLY_RANGES):
        for corner in corners(spec_dir, "supply"):
            data = read_raw(os.path.join(spec_dir, "supply", corner, f"supply_input_{level}.raw"))
            frequency = np.real(data["frequency"])
            keep = frequency >= 100e3
            for name, style, _ in styles:
                axis.loglog(frequency[keep], np.real(data[name])[keep], style,
                            color=COLOURS.get(corner), linewidth=1,
                            label=corner if style == "-" else None)
        axis.axvspan(100e6, 2e9, color="grey", alpha=0.1)
        axis.set_title(f"{label}; dotted: cathode on vdd, dash-dot: through the RC", fontsize=9)
    save_ranges(figure, axes, f"input current per {1e3 * RIPPLE_V:g} mV of ripple, uA", out)


def pd_cap_figures(folder, corner):
    # figures printed as bw_<range>_<cap>ff_ghz and peaking_<range>_<cap>ff_db
    figures = {}
    path = os.path.join(folder, "pd_cap", corner, "run.log")
    with open(path, errors="replace") as stream:
        for line in stream:
            words = line.split()
            if len(words) == 3 and words[1] == "=" and words[0].startswith(("bw_", "peaking_")):
                kind, range_name, cap = words[0].split("_")[:3]
                figures[(kind, range_name, int(cap.removesuffix("ff")))] = float(words[2])
    if not figures:
        raise ValueError(f"{path} prints no bandwidth or peaking")
    return figures


def plot_pd_cap(folder, out):
    # bandwidth at ss_hot and peaking at ff_cold against photodiode capacitance
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4))
    for axis, (kind, corner, ylabel) in zip(axes, (("bw", "ss_hot", "-3 dB bandwidth, GHz"),
                                                   ("peaking", "ff_cold", "peaking, dB"))):
        figures = pd_cap_figures(folder, corner)
        for range_name, label in (("h", "range H"), ("l", "range L")):
            caps = sorted(cap for (k, r, cap) in figures if k == kind and r == range_name)
            axis.plot(caps, [figures[(kind, range_name, cap)] for cap in caps], "o-", label=label)
        axis.axvline(250, color="grey", linestyle=":", linewidth=0.8)
        axis.set_xlabel("photodiode capacitance, fF")
        axis.set_ylabel(ylabel)
        axis.set_title(corner, fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    progress(f"wrote {out}")


def plot_noise(spec_dir, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in corners(spec_dir, "model"):
        path = os.path.join(spec_dir, "model", corner, "model.json")
        with open(path) as stream:
            density = json.load(stream)["noise_density"]
        for name, style in (("h", "-"), ("l", "--")):
            frequency = np.array(density[name]["frequency_hz"])
            value = np.array(density[name]["input_a_per_root_hz"])
            axis.loglog(frequency, value * 1e12, style, linewidth=1,
                        label=f"range {name.upper()}, {corner}")
        progress(f"{path}: {len(frequency)} points a range")
    axis.axvspan(10e6, 2e9, color="grey", alpha=0.1)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("input-referred noise, pA/rtHz")
    axis.set_title("input-referred noise density from .noise, 50 uA; shaded: 10 MHz to 2 GHz",
                   fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    progress(f"wrote {out}")


def plot_eyes(spec_dir, out, corner="tt"):
    figure, axes = plt.subplots(len(EYES), len(AMPLITUDES), figsize=(9, 5.2))
    for row, (bench, label, rate) in enumerate(EYES):
        stimulus = Stimulus(rate, 2)
        for column, (raw, amplitude) in enumerate(AMPLITUDES):
            path = os.path.join(spec_dir, bench, corner, raw)
            data = read_raw(path)
            time = data["time"]
            v = 1e3 * (data["v(outp)"] - data["v(outn)"])

            # fold the judged pattern onto two bit periods
            start = stimulus.bit_start_s(127)
            stop = stimulus.bit_start_s(254)
            keep = (time >= start) & (time <= stop)
            phase = np.mod(time[keep] - start, 2 * stimulus.bit_s) * 1e12
            breaks = np.flatnonzero(np.diff(phase) < 0) + 1
            axis = axes[row][column]
            for segment_time, segment_v in zip(np.split(phase, breaks),
                                               np.split(v[keep], breaks)):
                axis.plot(segment_time, segment_v, color="tab:blue", linewidth=0.5, alpha=0.5)
            axis.set_title(f"{label}, {amplitude}", fontsize=9)
            axis.tick_params(labelsize=7)
            axis.grid(True, alpha=0.3)
            if row == len(EYES) - 1:
                axis.set_xlabel("time, ps", fontsize=8)
            if column == 0:
                axis.set_ylabel("outp - outn, mV", fontsize=8)
            progress(f"{path}: {int(np.sum(keep))} points folded")
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    progress(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okarange.plots")
    parser.add_argument("spec_dir", help="spec folder of a whole signoff run of okarange_tia")
    parser.add_argument("--bond", required=True, help="spec folder of the supply_bond run")
    parser.add_argument("--pd-cap", required=True, help="spec folder of the pd_cap run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        plot_zt(args.spec_dir, os.path.join(args.out, "zt_corners.png"))
        plot_noise(args.spec_dir, os.path.join(args.out, "noise_density.png"))
        plot_supply(args.spec_dir, args.bond, os.path.join(args.out, "supply_rejection.png"))
        plot_supply_input(args.spec_dir, args.bond, os.path.join(args.out, "supply_input.png"))
        plot_eyes(args.spec_dir, os.path.join(args.out, "eyes_tt.png"))
        plot_cathode(args.spec_dir, os.path.join(args.out, "photodiode_bias.png"))
        plot_pd_cap(args.pd_cap, os.path.join(args.out, "photodiode_capacitance.png"))
    except (OSError, ValueError, KeyError) as error:
        print(f"okarange.plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
