# Model bench: fit the model to the transistors at one corner

import json
import math
import os
import re

import numpy as np

from okarange import model as tia
from okarange.bench import (BenchError, Probes, block_netlists, deck_text, environment, progress,
                            run_main, run_ngspice)
from okarange.rawfile import read_raw

NAME = "model"
RANGES = (("h", 1, 2.5e9), ("l", 0, 5e9))
AC_BIAS_A = 50e-6
HELD_MEAN_A = 250e-6
SWEEP_A = (-100e-6, 600e-6, 1e-6)
SEEDS = range(1, 31)
RECORD_ORDER = 15
RECORD_BITS = 100_000
NOISE_SEED = 1
SENSITIVITY_IPP_A = 10e-6

# mismatch sections as signoff's own sample runs take them
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                      "cornerHBT.lib")
LIB_LINE = re.compile(r"^(\.lib\s+)(\S+)(\s+)(\S+)\s*$", re.I | re.M)
SEED_OPTION = re.compile(r"\bseed\s*=\s*\d+", re.I)

CLOSED_TOP = """\
.param rng=1 ipd=50u
.include {root}/benches/fixture.inc
Ipd vdd in dc {{ipd}} ac 1
"""

HELD_TOP = """\
.param rng=1 ipd=0 vholdp=0 vholdn=0
.include {root}/spice/tia_top.spice
Vdd vdd 0 {{vdd}}
Iref vdd ibias 50u
Vrng rng 0 {{rng*vdd}}
Rrng rng rng_h 1k
* power-down pin held low through 1 kohm, so the IP runs
Vpd pdlevel 0 0
Rpd pdlevel pd 1k
Ipd vdd in dc {{ipd}}
Cpd in 0 250f
Cloadp outp 0 50f
Cloadn outn 0 50f
XDUT vdd 0 in in inr inr rng_h pd ibias outp outn outpl outnl tia_chain
Vholdp outpl 0 dc {{vholdp}}
Vholdn outnl 0 dc {{vholdn}}
"""

OFFSET_TOP = """\
.param rng=1
.include {root}/benches/fixture.inc
"""


def closed_control(run_dir, probes):
    # loop point at the overload's mean, then the AC and noise figures at the AC benches' bias
    lines = []
    for name, level, _ in RANGES:
        lines += [f"alterparam rng={level}", f"alterparam ipd={HELD_MEAN_A:.6e}", "reset", "op",
                  "let heldp = v(outp)", "let heldn = v(outn)",
                  f"write {run_dir}/held_{name}.raw heldp heldn",
                  f"alterparam ipd={AC_BIAS_A:.6e}", "reset", "op",
                  "ac dec 40 1k 20g",
                  "let zt = v(outp) - v(outn)", "let ztmag = abs(zt)",
                  f"write {run_dir}/ac_{name}.raw zt",
                  "meas ac zmid find ztmag at=100e6",
                  "let edge = zmid/sqrt(2)",
                  "meas ac bw when ztmag=edge fall=last"]
        lines += probes.add(f"{name}.bw", "bw")

        # input noise as the noise bench takes it, output noise to 10 GHz, then the density
        lines += ["noise v(outp,outn) Ipd dec 50 10meg 2g 1"]
        lines += probes.add(f"{name}.in_rms", "inoise_total")
        lines += ["noise v(outp,outn) Ipd dec 50 10meg 10g 1"]
        lines += probes.add(f"{name}.out_rms", "onoise_total")
        lines += ["noise v(outp,outn) Ipd dec 20 1meg 20g", "setplot previous",
                  f"write {run_dir}/noise_{name}.raw inoise_spectrum onoise_spectrum",
                  "setplot const"]
    return lines


def held_control(run_dir, held):
    # hold the loop inputs at the closed loop's point and sweep the photocurrent
    start, stop, step = SWEEP_A
    lines = []
    for name, level, _ in RANGES:
        positive, negative = held[name]
        lines += [f"alterparam rng={level}", f"alterparam vholdp={positive:.15e}",
                  f"alterparam vholdn={negative:.15e}", f"alterparam ipd={HELD_MEAN_A:.6e}",
                  "reset", f"dc Ipd {start:.6e} {stop:.6e} {step:.6e}",
                  "let vdiff = v(outp) - v(outn)",
                  f"write {run_dir}/sweep_{name}.raw vdiff"]
    return lines


def offset_control(probes):
    lines = []
    for name, level, _ in RANGES:
        lines += [f"alterparam rng={level}", "reset", "op"]
        lines += probes.add(f"{name}.vos", "v(outp) - v(outn)")
    return lines


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the given seed."""
    found = []

    def section(match):
        keyword, path, space, name = match.groups()
        library = os.path.basename(path)
        if library not in MISMATCH_LIBRARIES:
            return match.group(0)
        wanted = f"{name}_mismatch"
        with open(path) as stream:
            if not re.search(rf"^\s*\.lib\s+{re.escape(wanted)}\s*$", stream.read(), re.I | re.M):
                raise BenchError(f"{path} has no section {wanted}")
        found.append(library)
        return f"{keyword}{path}{space}{wanted}"

    text = LIB_LINE.sub(section, text)
    missing = [library for library in MISMATCH_LIBRARIES if library not in found]
    if missing:
        raise BenchError(f"the corner header names no section of {', '.join(missing)}")
    if len(SEED_OPTION.findall(text)) != 1:
        raise BenchError("the corner header must hold exactly one seed option")
    return SEED_OPTION.sub(f"seed={seed}", text)


def read_vector(path, name, plot=None):
    data = read_raw(path, plot)
    return data[data.names[0]], data[name]


def held_points(run_dir):
    held = {}
    for name, _, _ in RANGES:
        data = read_raw(os.path.join(run_dir, f"held_{name}.raw"))
        held[name] = (float(data["heldp"][0].real), float(data["heldn"][0].real))
    return held


def compression_curve(run_dir, name, held):
    current, output = read_vector(os.path.join(run_dir, f"sweep_{name}.raw"), "vdiff")
    current = np.real(current) - HELD_MEAN_A
    output = np.real(output)

    # the held sweep must pass through the closed loop's own point
    closed = held[0] - held[1]
    at_mean = float(np.interp(0.0, current, output))
    if abs(at_mean - closed) > 1e-3:
        raise BenchError(f"range {name}: the held sweep gives {1e3 * at_mean:.3f} mV at the "
                         f"mean photocurrent, the closed loop {1e3 * closed:.3f} mV")
    return tia.Compression(current, output)


def run_offsets(root, run_dir, header_path, netlists):
    with open(header_path) as stream:
        header = stream.read()
    offsets = {name: [] for name, _, _ in RANGES}
    top = OFFSET_TOP.format(root=root)
    for seed in SEEDS:
        seed_header = os.path.join(run_dir, f"header_seed{seed}.spice")
        with open(seed_header, "w") as stream:
            stream.write(mismatch_header(header, seed))
        probes = Probes()
        deck = deck_text(f"okarange-tia model offset, seed {seed}", seed_header, netlists, top,
                         offset_control(probes))
        values = probes.read(run_ngspice(deck, run_dir, f"offset_seed{seed}", root))
        for name, _, _ in RANGES:
            offsets[name].append(values[f"{name}.vos"])
    return offsets


def main():
    root, run_dir, netlist, header = environment()
    netlists = block_netlists(root, netlist)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    progress(NAME, f"corner {corner}, netlists {', '.join(netlists)}")

    # closed loop: held point, AC and noise
    probes = Probes()
    deck = deck_text("okarange-tia model AC and noise", header, netlists,
                     CLOSED_TOP.format(root=root), closed_control(run_dir, probes))
    figures = probes.read(run_ngspice(deck, run_dir, "closed", root))
    held = held_points(run_dir)

    # loop held: DC sweep of the photocurrent
    deck = deck_text("okarange-tia model DC sweep, loop held", header, netlists,
                     HELD_TOP.format(root=root), held_control(run_dir, held))
    run_ngspice(deck, run_dir, "held", root)

    # offset over the fixed seeds with the kit's mismatch sections
    progress(NAME, f"offset over seeds {SEEDS.start} to {SEEDS.stop - 1}")
    offsets = run_offsets(root, run_dir, header, netlists)

    # fit each range
    models = []
    extra = {"corner": corner, "ac_bandwidth_hz": {}, "fit_rms_db": {}, "noise_density": {},
             "offset_samples_v": offsets}
    for name, _, rate in RANGES:
        frequency, zt = read_vector(os.path.join(run_dir, f"ac_{name}.raw"), "zt")
        frequency = np.real(frequency)
        bandwidth = figures[f"{name}.bw"]
        range_model, errors = tia.fit_range(
            name, rate, frequency, zt, bandwidth, compression_curve(run_dir, name, held[name]),
            figures[f"{name}.out_rms"], figures[f"{name}.in_rms"], offsets[name])
        models.append(range_model)
        extra["ac_bandwidth_hz"][name] = bandwidth
        extra["fit_rms_db"][name] = errors
        noise_frequency, density = read_vector(os.path.join(run_dir, f"noise_{name}.raw"),
                                               "inoise_spectrum")
        extra["noise_density"][name] = {"frequency_hz": np.real(noise_frequency),
                                        "input_a_per_root_hz": np.real(density)}
        progress(NAME, f"range {name.upper()}: Z0 {range_model.lowpass.z0_ohm:.1f} ohm, "
                       f"fp {range_model.lowpass.fp_hz / 1e9:.3f} GHz, "
                       f"Q {range_model.lowpass.q:.3f}, "
                       f"fz {range_model.lowpass.fz_hz / 1e9:.3f} GHz, "
                       f"high-pass f0 {range_model.highpass.f0_hz / 1e3:.1f} kHz, "
                       f"Q {range_model.highpass.q:.3f}, "
                       f"fa {range_model.highpass.fa_hz / 1e3:.1f} kHz, "
                       f"fb {range_model.highpass.fb_hz / 1e3:.2f} kHz, "
                       f"fit error {errors['lowpass_rms_db']:.3f} and "
                       f"{errors['highpass_rms_db']:.3f} dB rms")

    # sensitivity at 10 uA on a long PRBS15 record
    sensitivity = {}
    for range_model in models:
        long_record = tia.record(range_model, RECORD_ORDER, RECORD_BITS, NOISE_SEED)
        clean, q_at = tia.sensitivity_a(long_record, 0.0)
        offset = range_model.offset_3sigma_v()
        shifted, q_shifted = tia.sensitivity_a(long_record, offset)
        sensitivity[range_model.name] = {"q_10u": q_at(SENSITIVITY_IPP_A),
                                         "q_10u_offset": q_shifted(SENSITIVITY_IPP_A),
                                         "ipp_a": clean, "ipp_offset_a": shifted,
                                         "offset_v": offset}
    extra["sensitivity"] = sensitivity
    with open(os.path.join(run_dir, "model.json"), "w") as stream:
        json.dump(tia.to_json(models, extra), stream, indent=1)

    # print the model's own figures
    for range_model in models:
        name = range_model.name
        found = sensitivity[name]
        print(f"# range {name.upper()}: transistor .ac bandwidth "
              f"{extra['ac_bandwidth_hz'][name] / 1e9:.4f} GHz")
        print(f"zt_{name}_db = {range_model.zt_db():.4f}")
        print(f"bw_{name}_ghz = {range_model.bandwidth_hz() / 1e9:.4f}")
        print(f"peaking_{name}_db = {range_model.peaking_db():.4f}")
        print(f"low_cut_{name}_khz = {range_model.low_cut_hz() / 1e3:.4f}")
        print(f"in_rms_{name}_ua = {range_model.input_noise_a * 1e6:.4f}")
        print(f"out_rms_{name}_mv = {range_model.output_noise_v * 1e3:.4f}")
        print(f"vos_mean_{name}_mv = {range_model.offset_mean_v * 1e3:.4f}")
        print(f"vos_sigma_{name}_mv = {range_model.offset_sigma_v * 1e3:.4f}")
        print(f"q_10u_{name} = {found['q_10u']:.4f}")
        print(f"q_10u_offset_{name} = {found['q_10u_offset']:.4f}")
        for key, label in (("ipp_a", "sens"), ("ipp_offset_a", "sens_offset")):
            if math.isinf(found[key]):
                print(f"# range {name.upper()}: Q = 7 is not reached at 500 uA pp ({label})")
            else:
                print(f"{label}_{name}_ua = {found[key] * 1e6:.4f}")
    bandwidth_l = models[1].bandwidth_hz()
    error = 100 * (bandwidth_l - extra["ac_bandwidth_hz"]["l"]) / extra["ac_bandwidth_hz"]["l"]
    print(f"# range L bandwidth, model against .ac: {error:+.3f} %")
    print(f"bw_l_error_pct = {abs(error):.4f}")


if __name__ == "__main__":
    run_main(NAME, main)
