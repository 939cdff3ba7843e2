# signoff post-processing of eye and PRBS transients

import argparse
import math
import os
import re
import sys

from okarange.eye import opening_pct, slice_eye
from okarange.prbs import Stimulus
from okarange.rawfile import read_raw

ZT_LINE = re.compile(r"^\s*zt_mid_ohm\s*=\s*(\S+)", re.IGNORECASE)


class PostError(Exception):
    pass


def progress(message):
    print(f"okarange.post: {message}", file=sys.stderr)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def read_zt_mid(folder):
    log_path = os.path.join(folder, "run.log")
    if not os.path.isfile(log_path):
        raise PostError(f"{log_path} not found")
    with open(log_path, errors="replace") as stream:
        found = [match.group(1) for match in map(ZT_LINE.match, stream) if match]
    if len(found) != 1:
        raise PostError(f"{log_path}: expected exactly one 'zt_mid_ohm = <value>' line, "
                        f"found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise PostError(f"{log_path}: zt_mid_ohm value {found[0]!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise PostError(f"{log_path}: zt_mid_ohm = {found[0]} is not a positive number")
    return value


def slice_raw(folder, name, stimulus, nodes=("outp", "outn")):
    path = os.path.join(folder, name)
    data = read_raw(path)
    if data.complex_data or data.names[0] != "time":
        raise PostError(f"{path}: plot '{data.plotname}' is not a transient")
    positive, negative = nodes
    v = data[f"v({positive})"] - data[f"v({negative})"]
    result = slice_eye(data["time"], v, stimulus)
    progress(f"{name}: opening {result.opening_v * 1e3:.4g} mV at tau "
             f"{result.tau_s * 1e12:.4g} ps, {result.errors} errors, mean "
             f"{result.mean_v * 1e3:.4g} mV")
    return result


def check_figure(name, value):
    if not math.isfinite(value):
        raise PostError(f"{name} is {value}")
    return value


def run_eye(args, folder):
    if len(args.raw) != 1:
        raise PostError(f"eye takes exactly one --raw, got {len(args.raw)}")
    if not args.ipp > 0:
        raise PostError(f"--ipp must be positive, got {args.ipp}")
    stimulus = Stimulus(args.rate, args.periods, args.lead, args.edge)
    zt_mid = read_zt_mid(folder)
    progress(f"zt_mid_ohm {zt_mid:g} from run.log")
    result = slice_raw(folder, args.raw[0], stimulus, args.nodes)
    return [
        ("opening_pct", check_figure("opening_pct", opening_pct(result.opening_v, zt_mid, args.ipp))),
        ("eye_tau_ps", check_figure("eye_tau_ps", result.tau_s * 1e12)),
        ("eye_errors", result.errors),
    ]


def run_errors(args, folder):
    if not args.raw:
        raise PostError("errors needs at least one --raw")
    stimulus = Stimulus(args.rate, args.periods, args.lead, args.edge)
    return [("errors", slice_raw(folder, name, stimulus, args.nodes).errors) for name in args.raw]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m okarange.post",
                                     description="Figures from eye and PRBS transients.")
    parser.add_argument("mode", choices=("eye", "errors"))
    parser.add_argument("--rate", type=float, required=True, help="bit rate, bit/s")
    parser.add_argument("--periods", type=int, required=True, help="PRBS7 periods sent")
    parser.add_argument("--ipp", type=float, help="peak-to-peak photocurrent, A (eye)")
    parser.add_argument("--lead", type=float, default=Stimulus.lead_s, help="lead-in, s")
    parser.add_argument("--edge", type=float, default=Stimulus.edge_s, help="edge time, s")
    parser.add_argument("--nodes", nargs=2, default=["outp", "outn"], metavar=("POSITIVE", "NEGATIVE"),
                        help="the differential pair to slice")
    parser.add_argument("--raw", action="append", default=[],
                        help="raw file, relative to SIGNOFF_DIR")
    args = parser.parse_args(argv)

    # compute every figure before printing any
    try:
        folder = run_folder()
        if args.mode == "eye":
            if args.ipp is None:
                raise PostError("eye needs --ipp")
            figures = run_eye(args, folder)
        else:
            figures = run_errors(args, folder)
    except (PostError, ValueError, OSError) as error:
        print(f"okarange.post: error: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"okarange.post: error: {error.args[0]}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
