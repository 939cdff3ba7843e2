# model fitting, record and Q tests on analytic responses

import math
import os

import numpy as np
import pytest
from scipy import optimize, signal, special

from okarange import model as tia
from okarange.bench import BenchError
from okarange.model_bench import mismatch_header, read_vector
from okarange.prbs import prbs, prbs7
from okarange.rawfile import RawFileError

# a sweep like the model bench's, 40 points a decade from 1 kHz to 20 GHz
FREQUENCY_HZ = np.logspace(3, math.log10(20e9), int(40 * (math.log10(20e9) - 3)) + 1)
LOWPASS = tia.LowPass(z0_ohm=350.0, fp_hz=3.0e9, q=0.8, fz_hz=7.0e9)
HIGHPASS = tia.HighPass(f0_hz=400e3, q=0.3, fa_hz=1.5e6, fb_hz=2e3)
LINEAR = tia.Compression(np.linspace(-400e-6, 400e-6, 801), 350.0 * np.linspace(-400e-6, 400e-6, 801))


# Known answers are written here, apart from the classes under test, so that a slip in a class
# cannot move the data and the fit together.
def two_poles_and_zero(frequency_hz, z0_ohm, fp_hz, q, fz_hz):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    wp = 2 * math.pi * fp_hz
    wz = 2 * math.pi * fz_hz
    return z0_ohm * (1 + s / wz) / (1 + s / (q * wp) + s * s / (wp * wp))


def loop_highpass(frequency_hz, f0_hz, q, fa_hz, fb_hz):
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    w0 = 2 * math.pi * f0_hz
    return ((s + 2 * math.pi * fa_hz) * (s + 2 * math.pi * fb_hz)
            / (s * s + s * w0 / q + w0 * w0))


def lowpass_data(frequency_hz):
    return two_poles_and_zero(frequency_hz, 350.0, 3.0e9, 0.8, 7.0e9)


def highpass_data(frequency_hz):
    return loop_highpass(frequency_hz, 400e3, 0.3, 1.5e6, 2e3)


def analytic_bandwidth_hz(response):
    # the -3 dB point by bisection on the analytic response itself
    target = abs(response(tia.MID_HZ)) / math.sqrt(2)
    low, high = tia.MID_HZ, 100e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(response(middle)) > target else (low, middle)
    return low


def range_model(lowpass=LOWPASS, highpass=HIGHPASS, compression=LINEAR, rate=2.5e9,
                noise_v=1e-3, offsets=(0.0, 0.0)):
    return tia.RangeModel("h", rate, lowpass, highpass, compression, noise_v, 1e-6,
                          float(np.mean(offsets)), float(np.std(offsets, ddof=1)))


def test_lowpass_fit_recovers_poles_and_zero():
    bandwidth = analytic_bandwidth_hz(lowpass_data)
    fitted, error = tia.fit_lowpass(FREQUENCY_HZ, lowpass_data(FREQUENCY_HZ), 350.0, bandwidth)
    print(f"fitted {fitted}, rms error {error:.2e} dB, bandwidth {bandwidth / 1e9:.4f} GHz")
    assert error < 1e-3
    assert fitted.fp_hz == pytest.approx(3.0e9, rel=0.01)
    assert fitted.q == pytest.approx(0.8, rel=0.01)
    assert fitted.fz_hz == pytest.approx(7.0e9, rel=0.02)


def test_lowpass_fit_without_zero():
    def lowpass(frequency_hz):
        return two_poles_and_zero(frequency_hz, 200.0, 4.5e9, 0.6, math.inf)

    bandwidth = analytic_bandwidth_hz(lowpass)
    fitted, error = tia.fit_lowpass(FREQUENCY_HZ, lowpass(FREQUENCY_HZ), 200.0, bandwidth)
    print(f"fitted {fitted}, rms error {error:.2e} dB")
    assert fitted.fp_hz == pytest.approx(4.5e9, rel=0.01)
    assert fitted.q == pytest.approx(0.6, rel=0.01)
    assert fitted.fz_hz > 50 * fitted.fp_hz


def test_highpass_fit_recovers_bump_and_floor():
    response = highpass_data(FREQUENCY_HZ)
    fitted, error = tia.fit_highpass(FREQUENCY_HZ, response)
    print(f"fitted {fitted}, rms error {error:.2e} dB")
    assert error < 1e-3
    expected = {"f0_hz": 400e3, "q": 0.3, "fa_hz": 1.5e6, "fb_hz": 2e3}
    for name, value in expected.items():
        assert getattr(fitted, name) == pytest.approx(value, rel=0.02)

    # the bump is about 0.7 dB and the fit keeps it
    low = FREQUENCY_HZ[FREQUENCY_HZ < 10e6]
    bump = 20 * np.log10(np.max(np.abs(highpass_data(low))))
    fitted_bump = 20 * np.log10(np.max(np.abs(fitted(low))))
    print(f"bump {bump:.3f} dB, fitted {fitted_bump:.3f} dB")
    assert 0.3 < bump < 1.5
    assert fitted_bump == pytest.approx(bump, abs=0.01)


def test_whole_fit_gives_bandwidth_gain_and_low_cut():
    def response(frequency):
        return lowpass_data(frequency) * highpass_data(frequency)

    bandwidth = analytic_bandwidth_hz(response)
    fitted, errors = tia.fit_range("l", 5e9, FREQUENCY_HZ, response(FREQUENCY_HZ), bandwidth,
                                   LINEAR, 1e-3, 1e-6, [1e-3, 3e-3])
    print(f"bandwidth {bandwidth / 1e9:.4f} GHz, fitted {fitted.bandwidth_hz() / 1e9:.4f} GHz, "
          f"errors {errors}")
    assert fitted.bandwidth_hz() == pytest.approx(bandwidth, rel=0.005)
    assert fitted.zt_db() == pytest.approx(20 * math.log10(abs(response(100e6))), abs=0.01)
    assert fitted.offset_mean_v == pytest.approx(2e-3)
    assert fitted.offset_sigma_v == pytest.approx(math.sqrt(2) * 1e-3)

    # low cut against the analytic rising edge
    target = abs(response(100e6)) / math.sqrt(2)
    grid = np.logspace(2, 7, 200001)
    analytic_cut = grid[np.flatnonzero(np.abs(response(grid)) >= target)[0]]
    assert fitted.low_cut_hz() == pytest.approx(analytic_cut, rel=0.01)


def test_fit_keeps_an_inverted_sign():
    def response(frequency):
        return -lowpass_data(frequency) * highpass_data(frequency)

    fitted, _ = tia.fit_range("h", 2.5e9, FREQUENCY_HZ, response(FREQUENCY_HZ),
                              analytic_bandwidth_hz(response), LINEAR, 1e-3, 1e-6, [0.0, 0.0])
    assert fitted.lowpass.z0_ohm == pytest.approx(-abs(response(100e6)), rel=1e-3)


def test_fit_refuses_too_few_points():
    with pytest.raises(tia.ModelError, match="fewer than 8 points"):
        tia.fit_highpass(np.array([20e6, 30e6]), np.array([1, 1], dtype=complex))
    with pytest.raises(tia.ModelError, match="fewer than 8 points"):
        tia.fit_lowpass(FREQUENCY_HZ[:10], LOWPASS(FREQUENCY_HZ[:10]), 350.0, 3e9)


def test_lowpass_matches_the_written_response():
    for parameters in ((350.0, 3.0e9, 0.8, 7.0e9), (200.0, 4.5e9, 0.6, math.inf)):
        lowpass = tia.LowPass(*parameters)
        assert np.allclose(lowpass(FREQUENCY_HZ), two_poles_and_zero(FREQUENCY_HZ, *parameters),
                           rtol=1e-9)
    highpass = tia.HighPass(400e3, 0.3, 1.5e6, 2e3)
    assert np.allclose(highpass(FREQUENCY_HZ), highpass_data(FREQUENCY_HZ), rtol=1e-9)


def test_response_matches_its_own_zpk():
    # the records are filtered from zpk(), the fits use the response: both must be one system
    omega = 2 * math.pi * FREQUENCY_HZ
    for section in (tia.LowPass(350.0, 3.0e9, 0.8, 7.0e9), tia.LowPass(200.0, 4.5e9, 0.6, math.inf),
                    tia.HighPass(400e3, 0.3, 1.5e6, 2e3)):
        _, from_zpk = signal.freqs_zpk(*section.zpk(), worN=omega)
        assert np.allclose(section(FREQUENCY_HZ), from_zpk, rtol=1e-6), section


def test_butterworth_bandwidth_is_the_pole_frequency():
    # Q = 1/sqrt(2) and no zero: |Z| = Z0 / sqrt(1 + (f/fp)^4), so the -3 dB point is fp itself
    model = range_model(tia.LowPass(300.0, 2.2e9, 1 / math.sqrt(2), math.inf),
                        tia.HighPass(1.0, 0.5, 1e-3, 1e-3))
    assert model.bandwidth_hz() == pytest.approx(2.2e9, rel=1e-3)
    assert abs(model(2.2e9)) == pytest.approx(300.0 / math.sqrt(2), rel=1e-3)


def test_record_follows_the_step_response():
    # two equal poles and no loop in effect, so the step response is 1 - (1 + t/tau) exp(-t/tau)
    lowpass = tia.LowPass(z0_ohm=500.0, fp_hz=2e9, q=0.5, fz_hz=math.inf)
    highpass = tia.HighPass(f0_hz=1.0, q=0.5, fa_hz=1e-3, fb_hz=1e-3)
    model = range_model(lowpass, highpass)
    tau_s = 1 / (2 * math.pi * 2e9)
    record = tia.record(model, 7, 127, seed=1)

    # PRBS7 opens with seven ones: a rising step of 1 - 64/127 A at the first bit
    start = tia.LEAD_BITS / model.rate_bps
    after = record.time_s - start - tia.EDGE_S / 2
    early = (after > 2 * tia.EDGE_S) & (after < 6.5 / model.rate_bps)
    elapsed = after[early] / tau_s
    step = 500.0 * (1 - 64 / 127) * (1 - (1 + elapsed) * np.exp(-elapsed))
    print(f"largest difference {np.max(np.abs(record.unit_v[early] - step)):.3f} V/A")
    assert np.allclose(record.unit_v[early], step, rtol=0.01, atol=1.0)
    assert np.all(record.unit_v[record.time_s < start] == 0)


def test_eye_and_errors_on_a_fast_response():
    lowpass = tia.LowPass(z0_ohm=400.0, fp_hz=20e9, q=0.5, fz_hz=math.inf)
    highpass = tia.HighPass(f0_hz=1.0, q=0.5, fa_hz=1e-3, fb_hz=1e-3)
    model = range_model(lowpass, highpass, noise_v=1e-4)
    record = tia.record(model, 15, 4000, seed=3)
    eye = record.eye(100e-6, noise=False)
    opening = eye.opening_v / (400.0 * 100e-6)
    print(f"opening {100 * opening:.2f} %, tau {eye.tau_s * 1e12:.1f} ps")
    assert 0.97 < opening <= 1.0
    assert eye.errors == 0

    # a swapped sign puts every bit in error
    flipped = tia.Record(model, record.sent, record.time_s, -record.unit_v, record.noise_v)
    assert flipped.eye(100e-6, noise=False).errors == len(record.sent)


def test_noise_record_has_the_noise_sigma():
    model = range_model(noise_v=2e-3)
    record = tia.record(model, 15, 20000, seed=5)
    settled = record.noise_v[tia.LEAD_BITS * tia.STEPS_PER_BIT:]
    assert np.std(settled) == pytest.approx(2e-3, rel=1e-6)
    again = tia.record(model, 15, 20000, seed=5)
    assert np.array_equal(record.noise_v, again.noise_v)


def test_q_factor_of_known_levels():
    sent = np.array([1, 0] * 50)
    levels = np.where(sent, 1.0, -1.0)
    assert tia.q_factor(levels, sent, 0.1) == pytest.approx(10.0, rel=1e-9)

    # half the ones at half level: the error rate is their tail alone, halved
    levels[:50:2] = 0.5
    rate = 0.25 * special.erfc(5 / math.sqrt(2)) / 2 + 0.25 * special.erfc(10 / math.sqrt(2)) / 2 \
        + 0.5 * special.erfc(10 / math.sqrt(2)) / 2
    expected = -special.ndtri(rate)
    assert tia.q_factor(levels, sent, 0.1) == pytest.approx(expected, rel=1e-9)

    # swapped ones and zeros give a negative Q
    assert tia.q_factor(-np.where(sent, 1.0, -1.0), sent, 0.1) < -9


def test_q_factor_refuses_bad_input():
    with pytest.raises(tia.ModelError):
        tia.q_factor(np.ones(4), np.ones(4), 0.1)
    with pytest.raises(tia.ModelError):
        tia.q_factor(np.array([1.0, -1.0]), np.array([1, 0]), 0.0)


def test_sensitivity_of_an_ideal_response():
    # no ISI, so the error rate of two levels sets Q, and Q = 7 is solved directly
    lowpass = tia.LowPass(z0_ohm=400.0, fp_hz=40e9, q=0.5, fz_hz=math.inf)
    highpass = tia.HighPass(f0_hz=1.0, q=0.5, fa_hz=1e-3, fb_hz=1e-3)
    model = range_model(lowpass, highpass, noise_v=1e-3)
    record = tia.record(model, 15, 4000, seed=1)

    # The record's bits are not exactly half ones, and the loop centres the output on their mean.
    share = float(np.mean(record.sent))

    def ideal_ipp(offset_v):
        def q_minus_7(ipp):
            rate = (share * special.ndtr(-(400.0 * ipp * (1 - share) + offset_v) / 1e-3)
                    + (1 - share) * special.ndtr(-(400.0 * ipp * share - offset_v) / 1e-3))
            return -special.ndtri(rate) - 7
        return optimize.brentq(q_minus_7, 1e-6, 200e-6, xtol=1e-12)

    for offset in (0.0, 5e-3, -5e-3):
        found, _ = tia.sensitivity_a(record, offset)
        print(f"share of ones {share:.4f}, offset {offset * 1e3:+.0f} mV: sensitivity "
              f"{found * 1e6:.3f} uA, ideal {ideal_ipp(offset) * 1e6:.3f} uA")
        assert found == pytest.approx(ideal_ipp(offset), rel=0.005)


def test_compression_keeps_small_signal_gain_and_centres():
    current = np.linspace(-300e-6, 300e-6, 601)
    output = 0.35 * np.tanh(current / 1e-3) + 0.01
    curve = tia.Compression(current, output)
    assert curve.slope_ohm == pytest.approx(350.0, rel=1e-3)
    assert curve.apply(np.array([1e-4]))[0] == pytest.approx(1e-4, rel=1e-3)

    # an asymmetric curve moves the loop's shift off zero, and the mean output is zero there
    bent = tia.Compression(current, np.where(current > 0, 300.0 * current, 400.0 * current))
    signal = np.concatenate([np.full(100, 0.05), np.full(100, -0.05)])
    shift = bent.shift_a(signal)
    assert shift != 0
    assert np.mean(bent.apply(signal, shift)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(tia.ModelError, match="leaves the DC sweep"):
        curve.apply(np.array([1.0]))


def test_offset_end_is_the_far_one():
    assert range_model(offsets=(1e-3, 3e-3)).offset_3sigma_v() == pytest.approx(
        2e-3 + 3 * math.sqrt(2) * 1e-3)
    assert range_model(offsets=(-1e-3, -3e-3)).offset_3sigma_v() == pytest.approx(
        -2e-3 - 3 * math.sqrt(2) * 1e-3)


def test_json_round_trip():
    model = range_model()
    data = tia.to_json([model], {"corner": "tt"})
    back = tia.from_json(data)[0]
    assert back.lowpass == model.lowpass and back.highpass == model.highpass
    assert np.array_equal(back.compression.output_v, model.compression.output_v)


def test_long_patterns():
    assert np.array_equal(prbs(7, 127), prbs7())
    bits = prbs(15, 2 * 32767)
    assert np.array_equal(bits[:32767], bits[32767:])
    assert int(bits[:32767].sum()) == 16384
    long_bits = prbs(31, 100_000)
    assert long_bits[:31].all() and abs(long_bits.mean() - 0.5) < 0.01
    with pytest.raises(ValueError):
        prbs(9, 10)


def write_ac_raw(path, frequency, values):
    header = ("Title: analytic\nDate: none\nPlotname: AC Analysis\nFlags: complex\n"
              f"No. Variables: 2\nNo. Points: {len(frequency)}\nVariables:\n"
              "\t0\tfrequency\tfrequency\n\t1\tzt\tvoltage\nBinary:\n")
    table = np.empty((len(frequency), 2, 2))
    table[:, 0, 0] = frequency
    table[:, 0, 1] = 0
    table[:, 1, 0] = values.real
    table[:, 1, 1] = values.imag
    with open(path, "wb") as stream:
        stream.write(header.encode("ascii") + table.astype("<f8").tobytes())


def test_raw_response_reads_back(tmp_path):
    path = tmp_path / "ac_h.raw"
    write_ac_raw(path, FREQUENCY_HZ, LOWPASS(FREQUENCY_HZ))
    frequency, values = read_vector(path, "zt")
    assert np.allclose(values, LOWPASS(FREQUENCY_HZ))


def test_truncated_and_garbled_raw_fail(tmp_path):
    path = tmp_path / "ac_h.raw"
    write_ac_raw(path, FREQUENCY_HZ, LOWPASS(FREQUENCY_HZ))
    content = path.read_bytes()

    path.write_bytes(content[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        read_vector(path, "zt")

    path.write_bytes(content.replace(b"No. Points:", b"No. Pints:"))
    with pytest.raises(RawFileError):
        read_vector(path, "zt")


HEADER = """\
* tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
"""


def kit_models():
    root = os.environ.get("PDK_ROOT", "")
    models = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    assert os.path.isdir(models), f"kit models not found under {models}"
    return models


def test_mismatch_header_takes_the_kit_sections():
    models = kit_models()
    text = mismatch_header(HEADER.format(models=models), 17)
    print(text)
    assert f"{models}/cornerMOSlv.lib mos_tt_mismatch" in text
    assert f"{models}/cornerRES.lib res_typ_mismatch" in text
    assert f"{models}/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=17 reltol" in text


def test_mismatch_header_refuses_what_it_cannot_map():
    models = kit_models()
    with pytest.raises(BenchError, match="cornerCAP.lib"):
        mismatch_header(HEADER.format(models=models).replace("cornerCAP.lib", "cornerDIO.lib"), 2)
    with pytest.raises(BenchError, match="no section nokit_mismatch"):
        mismatch_header(HEADER.format(models=models).replace("res_typ", "nokit"), 2)
    with pytest.raises(BenchError, match="seed"):
        mismatch_header(HEADER.format(models=models).replace("seed=1 ", ""), 2)


def test_sensitivity_refuses_a_search_that_starts_above_q7():
    lowpass = tia.LowPass(z0_ohm=400.0, fp_hz=40e9, q=0.5, fz_hz=math.inf)
    highpass = tia.HighPass(f0_hz=1.0, q=0.5, fa_hz=1e-3, fb_hz=1e-3)
    record = tia.record(range_model(lowpass, highpass, noise_v=1e-9), 15, 2000, seed=1)
    with pytest.raises(tia.ModelError, match="reached already"):
        tia.sensitivity_a(record, 0.0)
