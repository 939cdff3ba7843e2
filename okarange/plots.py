# Plots of the typical-corner responses
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from okarange.prbs import Stimulus
from okarange.rawfile import read_raw


def plot_ac(run_dir, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for bench, label in (("ac_h", "range H"), ("ac_l", "range L")):
        path = os.path.join(run_dir, bench, "tt", "ac.raw")
        data = read_raw(path)
        frequency = np.real(data["frequency"])
        zt = np.abs(data["v(outp)"] - data["v(outn)"])
        keep = frequency >= 1e5
        axis.semilogx(frequency[keep], 20 * np.log10(zt[keep]), label=label)
        print(f"plots: {path}, {len(frequency)} points")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential Zt (dBohm)")
    axis.set_ylim(20, 60)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title("transimpedance at tt, 50 uA, tia_core extracted")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def plot_eye(run_dir, out):
    stimulus = Stimulus(5e9, 2)
    path = os.path.join(run_dir, "eye_l", "tt", "eye.raw")
    data = read_raw(path)
    time = data["time"]
    v = 1000 * (data["v(outp)"] - data["v(outn)"])

    # fold the last pattern onto two bit periods
    start = stimulus.bit_start_s(127)
    stop = stimulus.bit_start_s(254)
    keep = (time >= start) & (time <= stop)
    phase = np.mod(time[keep] - start, 2 * stimulus.bit_s) * 1e12
    order = np.argsort(time[keep])
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    breaks = np.where(np.diff(phase[order]) < 0)[0] + 1
    for segment_time, segment_v in zip(np.split(phase[order], breaks),
                                       np.split(v[keep][order], breaks)):
        axis.plot(segment_time, segment_v, color="tab:blue", linewidth=0.6, alpha=0.5)
    print(f"plots: {path}, {int(np.sum(keep))} points folded")
    axis.set_xlabel("time in two bit periods (ps)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title("range L eye, 5 Gb/s PRBS7, 100 uA pp, tt, tia_core extracted")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okarange.plots")
    parser.add_argument("run_dir", help="spec folder of a signoff sim run of ac_h, ac_l and eye_l")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    plot_ac(args.run_dir, os.path.join(args.out, "ac_tt.png"))
    plot_eye(args.run_dir, os.path.join(args.out, "eye_l_tt.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
