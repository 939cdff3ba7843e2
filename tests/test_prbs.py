# PRBS7 sequence and PWL source tests

import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice
from okarange.prbs import Stimulus, prbs7, write_pwl_include
from okarange.rawfile import read_raw

LEVELS = {"{ipp*64/127}": 64 / 127, "{ipp}": 1.0, "0": 0.0}


def read_pwl(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    assert all(line.startswith("+") for line in lines[2:])
    element = " ".join([lines[1]] + [line[1:] for line in lines[2:]])
    head, _, body = element.partition("PWL(")
    assert body.rstrip().endswith(")")
    fields = body.rstrip()[:-1].split()
    assert len(fields) % 2 == 0
    times = np.array([float(field) for field in fields[0::2]])
    levels = np.array([LEVELS[field] for field in fields[1::2]])
    return lines, head.split(), times, levels


def test_prbs7_sequence():
    bits = prbs7()
    print("PRBS7 starts", "".join(map(str, bits[:32])))
    assert bits.shape == (127,)
    assert set(np.unique(bits)) == {0, 1}
    assert bits.sum() == 64

    # seven ones from the seed, then six zeros, then x^7 + x^6 + 1 at work
    assert "".join(map(str, bits[:24])) == "111111100000010000011000"
    for index in range(127):
        assert bits[index] == bits[(index - 7) % 127] ^ bits[(index - 6) % 127]

    # every nonzero 7-bit word appears once per period
    words = {tuple(np.roll(bits, -index)[:7]) for index in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


def test_stimulus_bits_and_stop():
    stimulus = Stimulus(2.5e9, 2)
    bits = stimulus.bits()
    assert bits.shape == (254,)
    assert np.array_equal(bits[:127], prbs7()) and np.array_equal(bits[127:], prbs7())
    assert stimulus.stop_s() == pytest.approx(2e-9 + 258 * 400e-12, rel=1e-12)
    assert stimulus.lead_s == 2e-9 and stimulus.edge_s == 8e-12
    with pytest.raises(ValueError):
        Stimulus(5e9, 0)
    with pytest.raises(ValueError):
        Stimulus(5e9, 1, edge_s=300e-12)


@pytest.mark.parametrize("rate", [2.5e9, 5e9])
def test_pwl_file(tmp_path, rate):
    stimulus = Stimulus(rate, 2)
    path = tmp_path / "source.inc"
    write_pwl_include(path, stimulus)
    lines, head, times, levels = read_pwl(path)
    print(f"{rate:g} bit/s: {len(times)} corners, {len(lines)} lines")

    # comment line and element
    assert "generated" in lines[0] and "python3 -m okarange.prbs" in lines[0]
    assert f"--rate {rate:g}" in lines[0] and "--periods 2" in lines[0]
    assert head == ["Ipd", "vdd", "in"]

    # times rise and the source ends at the stop time
    assert np.all(np.diff(times) > 0)
    assert times[0] == 0 and times[-1] == pytest.approx(stimulus.stop_s(), rel=1e-12)

    # lead-in at the pattern mean
    assert levels[0] == levels[1] == pytest.approx(64 / 127)
    assert times[1] == pytest.approx(stimulus.lead_s, rel=1e-12)

    # every ramp starts on a bit boundary and lasts one edge
    ramps = np.flatnonzero(np.diff(levels) != 0)
    assert np.all(levels[ramps] != levels[ramps + 1])
    widths = times[ramps + 1] - times[ramps]
    assert np.allclose(widths, 8e-12, rtol=1e-9, atol=1e-18)
    position = (times[ramps] - stimulus.lead_s) * rate
    assert np.allclose(position, np.round(position), atol=1e-6)

    # one ramp per change of level, the lead-in counted
    bits = stimulus.bits()
    changes = 1 + np.count_nonzero(np.diff(bits))
    assert len(ramps) == changes

    # the level across each bit, after its edge
    starts = stimulus.bit_start_s(np.arange(stimulus.count))
    for offset in (stimulus.edge_s + 1e-14, 0.5 / rate, 1 / rate - 1e-14):
        assert np.allclose(np.interp(starts + offset, times, levels), bits, atol=1e-9)

    # halfway up every edge
    middle = np.interp(starts + 4e-12, times, levels)
    previous = np.concatenate([[64 / 127], bits[:-1]])
    assert np.allclose(middle, 0.5 * (previous + bits), atol=1e-6)
    assert np.interp(stimulus.lead_s - 1e-12, times, levels) == pytest.approx(64 / 127)


def test_pwl_names(tmp_path):
    path = tmp_path / "other.inc"
    write_pwl_include(path, Stimulus(5e9, 1), name="Iphoto", plus="vpd", minus="inn")
    lines, head, times, levels = read_pwl(path)
    assert head == ["Iphoto", "vpd", "inn"]


def test_command_line(tmp_path):
    path = tmp_path / "cli.inc"
    done = subprocess.run([sys.executable, "-m", "okarange.prbs", str(path), "--rate", "2.5e9",
                           "--periods", "2"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    assert "cli.inc" in done.stdout and "254 bits" in done.stdout

    reference = tmp_path / "api.inc"
    write_pwl_include(reference, Stimulus(2.5e9, 2))
    assert path.read_text().splitlines()[1:] == reference.read_text().splitlines()[1:]
    assert "--rate 2.5e+09 --periods 2" in path.read_text().splitlines()[0]

    failed = subprocess.run([sys.executable, "-m", "okarange.prbs", str(tmp_path / "x.inc"),
                             "--rate", "5e9", "--periods", "0"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert failed.returncode != 0 and "periods" in failed.stderr


def test_ngspice_reads_source(tmp_path):
    stimulus = Stimulus(2.5e9, 1)
    write_pwl_include(tmp_path / "prbs_source.inc", stimulus)
    run_ngspice(CASES / "prbs_source.cir", tmp_path)
    starts = stimulus.bit_start_s(np.arange(stimulus.count))
    bits = stimulus.bits()

    # current flows into node in, so the load voltage is ipp times 1 kohm per one
    for name, ipp in (("prbs_100u.raw", 100e-6), ("prbs_500u.raw", 500e-6)):
        data = read_raw(tmp_path / name)
        time, voltage = data["time"], data["v(in)"]
        print(f"{name}: {data.points} points")
        lead = np.interp([0.5e-9, 1.9e-9], time, voltage)
        assert np.allclose(lead, ipp * 1e3 * 64 / 127, rtol=1e-6)
        centre = np.interp(starts + 200e-12, time, voltage)
        assert np.allclose(centre, ipp * 1e3 * bits, rtol=1e-6, atol=1e-9)
        edge = np.interp(starts + 4e-12, time, voltage)
        previous = np.concatenate([[64 / 127], bits[:-1]])
        assert np.allclose(edge, ipp * 1e3 * 0.5 * (previous + bits), rtol=1e-3, atol=1e-3 * ipp)
