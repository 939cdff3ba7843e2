# signoff post-processing command tests

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice
from okarange import prbs_bench
from okarange.eye import slice_eye
from okarange.prbs import Stimulus, write_pwl_include
from okarange.rawfile import read_raw

EYE = Stimulus(5e9, 2)
ERRORS = Stimulus(2.5e9, 2)
RAWS = ["prbs_10u.raw", "prbs_100u.raw", "prbs_500u.raw"]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    write_pwl_include(folder / "prbs_eye.inc", EYE)
    write_pwl_include(folder / "prbs_errors.inc", ERRORS)
    eye_log = run_ngspice(CASES / "post_eye.cir", folder, "eye.log")
    run_ngspice(CASES / "post_errors.cir", folder, "errors.log")
    (folder / "run.log").write_text(eye_log)
    return folder


def run_folder(tmp_path, simulated, names=("eye.raw", "run.log", *RAWS)):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in names:
        shutil.copy(simulated / name, folder / name)
    return folder


def post(folder, *arguments):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "okarange.post", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    print(f"post {' '.join(arguments)} -> exit {done.returncode}")
    print(done.stdout + done.stderr)
    figures = []
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), f"stray stdout line {line!r}"
        figures.append((name, float(value)))
    return done, figures


def eye_command(raw="eye.raw"):
    return ["eye", "--rate", "5e9", "--periods", "2", "--ipp", "100e-6", "--raw", raw]


def errors_command(raws=RAWS):
    arguments = ["errors", "--rate", "2.5e9", "--periods", "2"]
    for raw in raws:
        arguments += ["--raw", raw]
    return arguments


def write_raw(path, names, columns):
    # write a real transient in ngspice binary form
    header = ["Title: test waveform", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack(columns).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.tobytes())


def failed_quietly(done, figures, message):
    return done.returncode != 0 and not figures and message in done.stderr


def test_eye_figures(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated)
    done, figures = post(folder, *eye_command())
    assert done.returncode == 0
    assert [name for name, _ in figures] == ["opening_pct", "eye_tau_ps", "eye_errors"]
    values = dict(figures)

    # the deck prints the 100 MHz gain of a 1 kohm stage with an 80 ps pole
    zt_mid = 1e3 / math.hypot(1, 2 * math.pi * 100e6 * 80e-12)

    # A first-order stage after an 8 ps ramp settles as 1 - c exp(-t/tau),
    # c = (tau/edge)(exp(edge/tau) - 1), so the worst case is 1 - 2 c exp(-T/tau).
    pole, edge, bit = 80e-12, 8e-12, 200e-12
    factor = pole / edge * (math.exp(edge / pole) - 1)
    expected = 100 * (1 - 2 * factor * math.exp(-bit / pole)) * 1e3 / zt_mid
    assert values["opening_pct"] == pytest.approx(expected, abs=0.25)
    assert 195 < values["eye_tau_ps"] < 210
    assert values["eye_errors"] == 0

    # the figure uses the zt line of run.log
    data = read_raw(folder / "eye.raw")
    result = slice_eye(data["time"], data["v(outp)"] - data["v(outn)"], EYE)
    assert values["opening_pct"] == pytest.approx(
        100 * result.opening_v / (zt_mid * 100e-6), rel=1e-5)


def test_error_counts(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated)

    # the 20 mV offset turns every zero of the 10 uA run into an error
    done, figures = post(folder, *errors_command())
    assert done.returncode == 0
    assert figures == [("errors", 63), ("errors", 0), ("errors", 0)]

    done, figures = post(folder, *errors_command(RAWS[::-1]))
    assert done.returncode == 0
    assert figures == [("errors", 0), ("errors", 0), ("errors", 63)]


def test_missing_signoff_dir(simulated):
    done, figures = post(None, *eye_command())
    assert failed_quietly(done, figures, "SIGNOFF_DIR")


def test_missing_raw(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated, ("run.log", *RAWS[:2]))
    done, figures = post(folder, *eye_command())
    assert failed_quietly(done, figures, "not found")
    done, figures = post(folder, *errors_command())
    assert failed_quietly(done, figures, "prbs_500u.raw")


def test_truncated_raw(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated)
    for name in ("eye.raw", "prbs_100u.raw"):
        content = (folder / name).read_bytes()
        (folder / name).write_bytes(content[:len(content) * 2 // 3])
    done, figures = post(folder, *eye_command())
    assert failed_quietly(done, figures, "truncated")
    done, figures = post(folder, *errors_command())
    assert failed_quietly(done, figures, "truncated")


@pytest.mark.parametrize("log, message", [
    ("no figure here\n", "found 0"),
    ("zt_mid_ohm = 1000\nzt_mid_ohm = 1000\n", "found 2"),
    ("zt_mid_ohm = -1000\n", "positive"),
    ("zt_mid_ohm = nan\n", "positive"),
    ("zt_mid_ohm = 1k\n", "not a number"),
])
def test_bad_zt_line(tmp_path, simulated, log, message):
    folder = run_folder(tmp_path, simulated, ("eye.raw",))
    (folder / "run.log").write_text(log)
    done, figures = post(folder, *eye_command())
    assert failed_quietly(done, figures, message)


def test_no_run_log(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated, ("eye.raw",))
    done, figures = post(folder, *eye_command())
    assert failed_quietly(done, figures, "run.log")


def test_bad_waveforms(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated, ("run.log",))
    data = read_raw(simulated / "eye.raw")
    time, outp, outn = data["time"], data["v(outp)"], data["v(outn)"]

    # missing vector
    write_raw(folder / "eye.raw", ["time", "v(outp)"], [time, outp])
    done, figures = post(folder, *eye_command())
    assert failed_quietly(done, figures, "v(outn)")

    # transient stopped early
    short = time < 0.9 * time[-1]
    write_raw(folder / "eye.raw", ["time", "v(outp)", "v(outn)"],
              [time[short], outp[short], outn[short]])
    done, figures = post(folder, *eye_command())
    assert failed_quietly(done, figures, "outside the data")

    # NaN in the output
    broken = outp.copy()
    broken[len(broken) // 2] = np.nan
    write_raw(folder / "eye.raw", ["time", "v(outp)", "v(outn)"], [time, broken, outn])
    done, figures = post(folder, *eye_command())
    assert failed_quietly(done, figures, "NaN")

    # the same NaN fails the error count
    shutil.copy(folder / "eye.raw", folder / "bad.raw")
    done, figures = post(folder, "errors", "--rate", "5e9", "--periods", "2", "--raw", "bad.raw")
    assert failed_quietly(done, figures, "NaN")


def test_prbs_bench_counts(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated, RAWS)

    # the same slicer as the errors post, one raw file an amplitude
    counts = {label: prbs_bench.count_errors(str(folder), "h", label)
              for label in ("10u", "100u", "500u")}
    assert counts == {"10u": 63, "100u": 0, "500u": 0}


@pytest.mark.parametrize("counts", [
    {"10u": 63, "100u": 0, "500u": 2},
    {"10u": 2, "100u": 0, "500u": 63},
    {"10u": 0, "100u": 63, "500u": 2},
])
def test_prbs_bench_reports_worst(counts):
    lines = prbs_bench.figures(counts)
    assert lines[:-1] == [(f"errors_{label}", count) for label, count in counts.items()]
    assert lines[-1] == ("errors", 63)


def test_prbs_bench_bad_input(tmp_path, simulated):
    folder = run_folder(tmp_path, simulated, RAWS[:2])

    # missing run, missing vector, no amplitude at all
    with pytest.raises(ValueError, match="not found"):
        prbs_bench.count_errors(str(folder), "h", "500u")
    data = read_raw(simulated / "prbs_10u.raw")
    write_raw(folder / "prbs_10u.raw", ["time", "v(outp)"], [data["time"], data["v(outp)"]])
    with pytest.raises(prbs_bench.BenchError, match="v\\(outn\\)"):
        prbs_bench.count_errors(str(folder), "h", "10u")
    with pytest.raises(prbs_bench.BenchError):
        prbs_bench.figures({})


@pytest.fixture(scope="module")
def lane_simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    write_pwl_include(folder / "prbs_errors.inc", ERRORS)
    run_ngspice(CASES / "post_nodes.cir", folder, "lane.log")
    return folder


def test_nodes_pick_the_pair(tmp_path, lane_simulated):
    folder = run_folder(tmp_path, lane_simulated, ("lane_two.raw",))

    # outp - outn carries the 20 mV offset, lap - lan has none
    done, figures = post(folder, "errors", "--rate", "2.5e9", "--periods", "2",
                         "--raw", "lane_two.raw")
    assert done.returncode == 0
    assert figures == [("errors", 63)]
    done, figures = post(folder, "errors", "--rate", "2.5e9", "--periods", "2",
                         "--nodes", "lap", "lan", "--raw", "lane_two.raw")
    assert done.returncode == 0
    assert figures == [("errors", 0)]


def test_nodes_eye(tmp_path, lane_simulated):
    folder = run_folder(tmp_path, lane_simulated, ("lane_two.raw",))

    # gain 5 after 1 kohm with its 80 ps pole, at 100 MHz
    zt_mid = 5e3 / math.hypot(1, 2 * math.pi * 100e6 * 80e-12)
    (folder / "run.log").write_text(f"zt_mid_ohm = {zt_mid:.6g}\n")
    done, figures = post(folder, "eye", "--rate", "2.5e9", "--periods", "2", "--ipp", "10e-6",
                         "--nodes", "lap", "lan", "--raw", "lane_two.raw")
    assert done.returncode == 0
    values = dict(figures)
    data = read_raw(folder / "lane_two.raw")
    result = slice_eye(data["time"], data["v(lap)"] - data["v(lan)"], ERRORS)
    assert values["opening_pct"] == pytest.approx(
        100 * result.opening_v / (float(f"{zt_mid:.6g}") * 10e-6), rel=1e-5)
    assert values["opening_pct"] > 95
    assert values["eye_errors"] == 0


def test_nodes_one_period(tmp_path, lane_simulated):
    folder = run_folder(tmp_path, lane_simulated, ("lane_one.raw",))

    # a run stopped four bits after the first period is judged on that period
    done, figures = post(folder, "errors", "--rate", "2.5e9", "--periods", "1",
                         "--nodes", "lap", "lan", "--raw", "lane_one.raw")
    assert done.returncode == 0
    assert figures == [("errors", 0)]
    done, figures = post(folder, "errors", "--rate", "2.5e9", "--periods", "1",
                         "--raw", "lane_one.raw")
    assert done.returncode == 0
    assert figures == [("errors", 63)]

    # two periods do not fit in it
    done, figures = post(folder, "errors", "--rate", "2.5e9", "--periods", "2",
                         "--nodes", "lap", "lan", "--raw", "lane_one.raw")
    assert failed_quietly(done, figures, "outside the data")


def test_nodes_missing(tmp_path, lane_simulated):
    folder = run_folder(tmp_path, lane_simulated, ("lane_two.raw",))
    done, figures = post(folder, "errors", "--rate", "2.5e9", "--periods", "2",
                         "--nodes", "lap", "lax", "--raw", "lane_two.raw")
    assert failed_quietly(done, figures, "v(lax)")
