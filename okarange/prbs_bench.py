# PRBS bench: one ngspice run per amplitude, side by side

import argparse
import os
from concurrent.futures import ThreadPoolExecutor

from okarange.bench import (BenchError, block_netlists, deck_text, environment, progress,
                            run_main, run_ngspice)
from okarange.eye import slice_eye
from okarange.prbs import Stimulus
from okarange.rawfile import read_raw

PERIODS = 2
AMPLITUDES = (("10u", 10e-6), ("100u", 100e-6), ("500u", 500e-6))

# range: pin level, bit rate, stimulus include, largest time step
# The step is 1/40 of a bit. Half of it gives the same eye at bit centre (tests/test_prbs_step.py)
# and twice the run time.
RANGES = {
    "h": (1, 2.5e9, "prbs7_2g5.inc", 10e-12),
    "l": (0, 5e9, "prbs7_5g.inc", 5e-12),
}

TOP = """\
.param rng={level} ipp={ipp:g}
.include {root}/benches/fixture.inc
.include {root}/benches/{stimulus}
"""


def amplitude_deck(root, header, netlists, run_dir, range_name, label, ipp, step=None):
    level, rate, stimulus_file, range_step = RANGES[range_name]
    step = step or range_step
    stimulus = Stimulus(rate, PERIODS)
    top = TOP.format(level=level, ipp=ipp, root=root, stimulus=stimulus_file)
    control = ["save v(outp) v(outn)",
               f"tran 2p {stimulus.stop_s():.6e} 0 {step:.3e}",
               f"write {run_dir}/prbs_{label}.raw v(outp) v(outn)"]
    title = f"okarange-tia PRBS7 at {rate / 1e9:g} Gb/s, range {range_name.upper()}, {label}A pp"
    return deck_text(title, header, netlists, top, control)


def eye(run_dir, range_name, label):
    _, rate, _, _ = RANGES[range_name]
    path = os.path.join(run_dir, f"prbs_{label}.raw")
    data = read_raw(path)
    if data.complex_data or data.names[0] != "time":
        raise BenchError(f"{path}: plot '{data.plotname}' is not a transient")
    try:
        vdiff = data["v(outp)"] - data["v(outn)"]
    except KeyError as error:
        raise BenchError(error.args[0]) from None
    result = slice_eye(data["time"], vdiff, Stimulus(rate, PERIODS))
    progress("prbs", f"{label}A pp: opening {result.opening_v * 1e3:.4g} mV at tau "
                     f"{result.tau_s * 1e12:.4g} ps, {result.errors} errors")
    return result


def count_errors(run_dir, range_name, label):
    return eye(run_dir, range_name, label).errors


def figures(errors):
    # each amplitude's count, then the worst under the name that the rows read
    if not errors:
        raise BenchError("no amplitude was sliced")
    lines = [(f"errors_{label}", count) for label, count in errors.items()]
    return lines + [("errors", max(errors.values()))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okarange.prbs_bench")
    parser.add_argument("--range", choices=sorted(RANGES), required=True)
    args = parser.parse_args(argv)

    root, run_dir, netlist, header = environment()
    netlists = block_netlists(root, netlist)
    progress("prbs", f"range {args.range.upper()}, corner {os.environ.get('SIGNOFF_CORNER')}")

    # run the amplitudes side by side, one thread each
    decks = [(label, amplitude_deck(root, header, netlists, run_dir, args.range, label, ipp))
             for label, ipp in AMPLITUDES]
    with ThreadPoolExecutor(len(decks)) as pool:
        runs = [pool.submit(run_ngspice, deck, run_dir, f"prbs_{label}", root)
                for label, deck in decks]
    for future in runs:
        future.result()

    # slice each run, then report the worst
    errors = {label: count_errors(run_dir, args.range, label) for label, _ in AMPLITUDES}
    for name, value in figures(errors):
        print(f"{name} = {value}")


if __name__ == "__main__":
    run_main("prbs", main)
