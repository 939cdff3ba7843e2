# Long-PRBS records of the model

import argparse
import json
import math
import os
import sys
import textwrap

import numpy as np

from okarange import model as tia
from okarange import record

PATTERNS = (15, 31)
RECORD_BITS = 100_000
NOISE_SEED = 1
AMPLITUDES_A = (10e-6, 100e-6, 500e-6)
OFFSETS_V = np.linspace(0, 15e-3, 16)
PLOT_BITS = 2


def progress(message):
    print(f"okarange.model_records: {message}", file=sys.stderr, flush=True)


def load(path):
    with open(path) as stream:
        data = json.load(stream)
    for key in ("corner", "ranges", "sensitivity", "ac_bandwidth_hz"):
        if key not in data:
            raise tia.ModelError(f"{path} has no '{key}'")
    return data, tia.from_json(data)


def eye_rows(models):
    # every pattern, range and amplitude, with noise from the fixed seed
    rows = []
    eyes = {}
    for model in models:
        for order in PATTERNS:
            long_record = tia.record(model, order, RECORD_BITS, NOISE_SEED)
            for ipp in AMPLITUDES_A:
                clean = long_record.eye(ipp, noise=False)
                noisy = long_record.eye(ipp)
                swing = model.zt_ohm() * ipp
                q = tia.q_factor(clean.levels_v, long_record.sent, model.output_noise_v)
                rows.append((model.name.upper(), f"PRBS{order}", ipp, 100 * clean.opening_v / swing,
                             100 * noisy.opening_v / swing, noisy.errors, q))
                progress(f"range {model.name.upper()}, PRBS{order}, {ipp * 1e6:.0f} uA pp: "
                         f"opening {rows[-1][3]:.1f} % clean, {rows[-1][4]:.1f} % with noise, "
                         f"{noisy.errors} errors, Q {q:.2f}")
                if order == PATTERNS[0]:
                    eyes[(model.name, ipp)] = (long_record, noisy.tau_s)
    return rows, eyes


def sensitivity_curves(models):
    # input for Q = 7 against a fixed offset, PRBS15
    curves = {}
    for model in models:
        long_record = tia.record(model, PATTERNS[0], RECORD_BITS, NOISE_SEED)
        curves[model.name] = [tia.sensitivity_a(long_record, offset)[0] for offset in OFFSETS_V]
        progress(f"range {model.name.upper()}: sensitivity {curves[model.name][0] * 1e6:.2f} uA "
                 f"at no offset, {curves[model.name][-1] * 1e6:.2f} uA at 15 mV")
    return curves


def plot_eyes(models, eyes, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(models), len(AMPLITUDES_A), figsize=(9, 5.2))
    for row, model in enumerate(models):
        for column, ipp in enumerate(AMPLITUDES_A):
            long_record, tau = eyes[(model.name, ipp)]
            output = long_record.output_v(ipp)
            bit = 1 / model.rate_bps

            # fold two bit periods about the slicer's bit centre
            phase = (long_record.time_s - tia.LEAD_BITS * bit - tau + bit / 2) % (PLOT_BITS * bit)
            settled = long_record.time_s > tia.LEAD_BITS * bit
            limit = 1e3 * np.max(np.abs(output[settled]))
            axis = axes[row][column]
            axis.hist2d(1e12 * phase[settled], 1e3 * output[settled], bins=(128, 96),
                        range=((0, 1e12 * PLOT_BITS * bit), (-1.1 * limit, 1.1 * limit)),
                        cmap="magma", cmin=1)
            axis.set_title(f"range {model.name.upper()}, {ipp * 1e6:.0f} uA pp", fontsize=9)
            axis.tick_params(labelsize=7)
            if row == len(models) - 1:
                axis.set_xlabel("time, ps", fontsize=8)
            if column == 0:
                axis.set_ylabel("outp - outn, mV", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_sensitivity(models, curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for model in models:
        values = 1e6 * np.array(curves[model.name])
        line, = axis.plot(1e3 * OFFSETS_V, values, label=f"range {model.name.upper()}")
        offset = abs(model.offset_3sigma_v())
        axis.axvline(1e3 * offset, color=line.get_color(), linestyle=":", linewidth=1)
    axis.axhline(10, color="grey", linestyle="--", linewidth=1, label="10 uA pp")
    axis.set_xlabel("output offset against the slicer at zero, mV")
    axis.set_ylabel("input for Q = 7, uA pp")
    axis.set_title("model sensitivity, PRBS15; dotted: mean + 3 sigma offset", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(items):
        return "  ".join(str(item).ljust(width) for item, width in zip(items, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def paragraph(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False) + [""]


def q_text(value):
    # a Q that rounds to zero is shown without its sign
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def write_page(path, command, run, source, data, models, rows, pictures):
    corner = data["corner"]
    lines = [f".. Generated by {command}; do not edit.", "",
             "Long-PRBS records of the model", "==============================", ""]
    lines += paragraph(
        f"These records come from the behavioural model that the run ``{run.command}`` "
        f"(started on {run.started}, exit status {run.status}) fitted at corner {corner}. Its "
        f"parameters were read from ``{source}``. The model bench simulated the top level. "
        + record.netlist_sentence(run, record.drawn_cells(record.read_config(run.options.config)))
        + " You make the records with ``make model-records``, which is not part of CI.")
    lines += paragraph(
        f"Each record is a segment of {RECORD_BITS} bits driven through the fitted response from "
        "the pattern's mean, then through the compression curve, with Gaussian noise of the "
        f"output sigma from .noise (seed {NOISE_SEED}). The eye is sliced at zero by the "
        "transistor benches' slicer. Q is the value whose Gaussian tail gives the record's bit "
        "error rate at bit centre, from the noiseless levels and the noise sigma. Errors are "
        "counted on the noisy record, and a negative opening with noise means that the noise "
        "closed the eye somewhere in the record.")

    # fitted parameters
    lines += ["Fitted model", "------------", ""]
    fit_rows = []
    for model in models:
        lowpass, highpass = model.lowpass, model.highpass
        # a zero a thousand times above the pole has no effect in the band and is shown as none
        far = math.isinf(lowpass.fz_hz) or lowpass.fz_hz > 1000 * lowpass.fp_hz
        zero = "none" if far else f"{lowpass.fz_hz / 1e9:.2f} GHz"
        fit_rows.append((model.name.upper(), f"{model.zt_db():.2f} dBohm",
                         f"{model.bandwidth_hz() / 1e9:.3f} GHz",
                         f"{data['ac_bandwidth_hz'][model.name] / 1e9:.3f} GHz",
                         f"{lowpass.fp_hz / 1e9:.3f} GHz, Q {lowpass.q:.3f}", zero,
                         f"{model.low_cut_hz() / 1e3:.1f} kHz", f"{model.peaking_db():.2f} dB",
                         f"{model.output_noise_v * 1e3:.3f} mV"))
    lines += table(("range", "Z at 100 MHz", "bandwidth", ".ac bandwidth", "poles", "zero",
                    "low cut", "peaking", "output noise"), fit_rows) + [""]
    lines += paragraph("A fitted zero more than a thousand times above the poles is shown as none.")

    # eyes
    lines += ["Eyes", "----", ""]
    eye_table = [(name, pattern, f"{ipp * 1e6:.0f}", f"{clean:.1f}", f"{noisy:.1f}", errors,
                  f"{q:.1f}" if q < 1000 else "> 1000")
                 for name, pattern, ipp, clean, noisy, errors, q in rows]
    lines += table(("range", "pattern", "uA pp", "opening, %", "with noise, %", "errors", "Q"),
                   eye_table) + [""]
    lines += [f".. image:: {pictures[0]}", ""]
    lines += paragraph("Eyes of PRBS15 with noise over two bit periods. The slicer samples each "
                       "bit a quarter of the way across the plot, at the point of the largest "
                       "vertical opening.")

    # sensitivity
    lines += ["Sensitivity", "-----------", ""]
    sensitivity_rows = []
    for model in models:
        found = data["sensitivity"][model.name]
        sensitivity_rows.append((model.name.upper(), q_text(found["q_10u"]),
                                 microamps(found["ipp_a"]),
                                 f"{1e3 * found['offset_v']:+.2f} mV",
                                 q_text(found["q_10u_offset"]),
                                 microamps(found["ipp_offset_a"])))
    lines += table(("range", "Q at 10 uA", "input for Q = 7", "3-sigma offset",
                    "Q at 10 uA, offset", "input for Q = 7, offset"), sensitivity_rows) + [""]
    lines += paragraph("The offset is the end of mean plus or minus 3 sigma further from zero, over "
                       "the model bench's 30 seeds. A Q near zero means that the offset puts "
                       "about half the bits on the wrong side of the slicer.")
    lines += [f".. image:: {pictures[1]}", ""]
    lines += paragraph("Input for Q = 7 against a fixed output offset, PRBS15. The dotted lines "
                       "mark each range's 3-sigma offset.")
    with open(path, "w") as stream:
        stream.write("\n".join(lines).rstrip("\n") + "\n")


def microamps(value):
    if value in ("inf", math.inf):
        return "not reached at 500 uA"
    return f"{float(value) * 1e6:.1f} uA"


def failure_page(path, command, run, reason):
    lines = [f".. Generated by {command}; do not edit.", "",
             "Long-PRBS records of the model", "==============================", "",
             f"The run ``{run.command}`` started on {run.started} and ended with exit status "
             f"{run.status}. No records were made, because {reason}. The last lines of its log "
             "follow.", "", "::", ""]
    lines += [f"   {line}" for line in run.output[-20:]] + [""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines).rstrip("\n") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okarange.model_records",
                                     description="Long-PRBS eyes and sensitivity of the model.")
    parser.add_argument("log", help="log of the model bench's signoff sim run, from make")
    parser.add_argument("--page", required=True, help="reStructuredText page to write")
    parser.add_argument("--eyes", required=True, help="PNG of the eyes")
    parser.add_argument("--sensitivity", required=True, help="PNG of sensitivity against offset")
    args = parser.parse_args(argv)
    command = "python3 -m okarange.model_records " + " ".join(
        sys.argv[1:] if argv is None else argv)
    try:
        run = record.read_run(args.log)
        source = None if run.folder is None else run.folder / "model" / run.options.corner / "model.json"
        if source is None or not source.is_file():
            reason = "the run named no folder" if source is None else f"{source} was not written"
            failure_page(args.page, command, run, reason)
            raise tia.ModelError(f"{reason}; wrote {args.page}")
        data, models = load(source)
        progress(f"corner {data['corner']}, ranges {', '.join(m.name.upper() for m in models)}")
        rows, eyes = eye_rows(models)
        curves = sensitivity_curves(models)
        plot_eyes(models, eyes, args.eyes)
        plot_sensitivity(models, curves, args.sensitivity)
        folder = os.path.dirname(os.path.abspath(args.page))
        pictures = [os.path.relpath(os.path.abspath(path), folder)
                    for path in (args.eyes, args.sensitivity)]
        write_page(args.page, command, run, source, data, models, rows, pictures)
    except (tia.ModelError, record.RecordError, OSError, KeyError, ValueError) as error:
        print(f"okarange.model_records: error: {error}", file=sys.stderr)
        return 1
    progress(f"wrote {args.page}, {args.eyes} and {args.sensitivity}")
    return 0 if run.status == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
