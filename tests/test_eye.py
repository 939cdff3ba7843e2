# eye slicer tests on analytic waveforms

import numpy as np
import pytest

from okarange.eye import EyeError, opening_pct, slice_eye
from okarange.prbs import Stimulus

STIMULUS = Stimulus(5e9, 2)
BIT_S = STIMULUS.bit_s
DELAY_S = 37.5e-12
STEP_S = 0.5e-12


def level_changes(stimulus, levels):
    # return the times and sizes of the steps of a level sequence
    lead_level = 64 / 127 - 0.5
    starts = stimulus.bit_start_s(np.arange(stimulus.count))
    steps = np.diff(np.concatenate([[lead_level], levels]))
    keep = steps != 0
    return lead_level, starts[keep], steps[keep]


def step_response(elapsed, poles_s):
    # unit step through one or two real poles, zero before the step
    elapsed = np.clip(elapsed, 0, None)
    if len(poles_s) == 1:
        response = 1 - np.exp(-elapsed / poles_s[0])
    else:
        first, second = poles_s
        response = 1 - (first * np.exp(-elapsed / first)
                        - second * np.exp(-elapsed / second)) / (first - second)
    return response


def respond(times, stimulus, levels, poles_s, delay_s=DELAY_S):
    lead_level, edges, steps = level_changes(stimulus, levels)
    times = np.asarray(times)
    output = np.full(times.shape, lead_level, dtype=float)
    if times.ndim > 1:
        for edge, step in zip(edges, steps):
            output += step * step_response(times - edge - delay_s, poles_s)
        return output

    # add each step from its own start only, the time array being sorted
    for edge, step in zip(edges, steps):
        first = np.searchsorted(times, edge + delay_s)
        output[first:] += step * step_response(times[first:] - edge - delay_s, poles_s)
    return output


def waveform(levels, poles_s, stimulus=STIMULUS, stop_s=None):
    times = np.arange(0, (stop_s or stimulus.stop_s()) + STEP_S / 2, STEP_S)
    return times, respond(times, stimulus, levels, poles_s)


def nrz(amplitude=1.0, stimulus=STIMULUS):
    return amplitude * (stimulus.bits() - 0.5)


def judged(stimulus=STIMULUS):
    period = stimulus.periods - 1
    indices = period * 127 + np.arange(127)
    return indices, stimulus.bits()[indices].astype(bool)


def test_first_order_latency_and_worst_case():
    pole = 60e-12
    levels = nrz()
    times, v = waveform(levels, [pole])
    result = slice_eye(times, v, STIMULUS)
    print(f"first order: {result}")

    # Sampled at bit ends the pole is exact in closed form, y[k] = x[k] + (y[k-1] - x[k]) a.
    decay = np.exp(-BIT_S / pole)
    ends = np.empty(STIMULUS.count)
    previous = 64 / 127 - 0.5
    for index, level in enumerate(levels):
        previous = level + (previous - level) * decay
        ends[index] = previous
    indices, ones = judged()
    ones_min = ends[indices][ones].min()
    zeros_max = ends[indices][~ones].max()

    assert result.tau_s == pytest.approx(DELAY_S + BIT_S, abs=0.5e-12)
    assert result.ones_min_v == pytest.approx(ones_min, abs=1e-5)
    assert result.zeros_max_v == pytest.approx(zeros_max, abs=1e-5)
    assert result.opening_v == pytest.approx(ones_min - zeros_max, abs=2e-5)
    assert result.opening_v == pytest.approx(1 - 2 * decay, abs=1e-3)
    assert result.errors == 0
    assert not result.closed
    assert result.mean_v == pytest.approx(0.5 / 127, abs=2e-4)


def test_two_pole_against_brute_force():
    poles = [45e-12, 20e-12]
    times, v = waveform(nrz(), poles)
    result = slice_eye(times, v, STIMULUS)
    print(f"two poles: {result}")

    # evaluate the response exactly at the sample times, 0.5 ps then 0.02 ps apart
    indices, ones = judged()
    starts = STIMULUS.bit_start_s(indices)

    def best(delays):
        values = respond(starts[None, :] + delays[:, None], STIMULUS, nrz(), poles)
        openings = values[:, ones].min(axis=1) - values[:, ~ones].max(axis=1)
        return openings.max(), delays[np.argmax(openings)]

    best_opening, best_tau = best(np.arange(BIT_S, 1.5 * BIT_S, 0.5e-12))
    best_opening, best_tau = best(best_tau + np.arange(-0.5e-12, 0.5e-12, 0.02e-12))
    print(f"brute force: opening {best_opening:.6f} V at {best_tau * 1e12:.2f} ps")

    assert result.opening_v == pytest.approx(best_opening, abs=1e-4)
    assert result.tau_s == pytest.approx(best_tau, abs=1.0e-12)
    assert result.errors == 0


def test_amplitude_scales_opening():
    times, v = waveform(nrz(), [60e-12])
    full = slice_eye(times, v, STIMULUS)
    half = slice_eye(times, 0.5 * v, STIMULUS)
    print(f"full {full.opening_v:.6f} V, half {half.opening_v:.6f} V")
    assert half.opening_v == pytest.approx(0.5 * full.opening_v, rel=1e-9)
    assert half.tau_s == full.tau_s
    assert half.mean_v == pytest.approx(0.5 * full.mean_v, rel=1e-9)


def test_inverted_output_fails():
    times, v = waveform(nrz(), [60e-12])
    upright = slice_eye(times, v, STIMULUS)
    inverted = slice_eye(times, -v, STIMULUS)
    print(f"inverted: {inverted}")
    assert inverted.closed
    assert inverted.opening_v < -0.8
    assert inverted.errors == 127
    assert abs(inverted.tau_s - upright.tau_s) <= BIT_S / 64
    assert inverted.ones_min_v == pytest.approx(-0.5, abs=1e-3)
    assert inverted.zeros_max_v == pytest.approx(0.5, abs=1e-3)


def test_single_bad_bit():
    levels = nrz()
    indices, ones = judged()
    planted = indices[np.flatnonzero(ones)[20]]
    levels[planted] = -0.5
    times, v = waveform(levels, [30e-12])
    result = slice_eye(times, v, STIMULUS)
    print(f"bit {planted} flipped: {result}")
    assert result.errors == 1
    assert result.opening_v < 0
    assert result.tau_s == pytest.approx(DELAY_S + BIT_S, abs=BIT_S / 64)


def test_offset_counts_zeros():
    times, v = waveform(nrz(), [30e-12])
    result = slice_eye(times, v + 0.6, STIMULUS)
    print(f"offset 0.6 V: {result}")
    assert result.errors == 63
    assert result.opening_v > 0.9


@pytest.mark.parametrize("one_place, zero_place", [
    ("early", "late"), ("late", "early"), ("early", "early"), ("late", "late"),
])
def test_worst_cases_found_anywhere(one_place, zero_place):
    levels = nrz()
    indices, ones = judged()

    # Plant only after a bit of the other value, so the planted bit settles
    # towards its poor level from the far side and is worst when settled.
    bits = STIMULUS.bits()
    after_change = bits[indices] != bits[indices - 1]
    one_positions = indices[np.flatnonzero(ones & after_change)]
    zero_positions = indices[np.flatnonzero(~ones & after_change)]
    pick = {"early": 1, "late": -2}
    levels[one_positions[pick[one_place]]] = 0.3
    levels[zero_positions[pick[zero_place]]] = -0.1
    times, v = waveform(levels, [10e-12])
    result = slice_eye(times, v, STIMULUS)
    print(f"worst one {one_place}, worst zero {zero_place}: {result}")
    assert result.ones_min_v == pytest.approx(0.3, abs=1e-6)
    assert result.zeros_max_v == pytest.approx(-0.1, abs=1e-6)
    assert result.opening_v == pytest.approx(0.4, abs=2e-6)
    assert result.errors == 0


def test_flat_eye_samples_mid_bit():
    times, v = waveform(nrz(), [5e-12])
    result = slice_eye(times, v, STIMULUS)
    print(f"flat eye: {result}")
    assert result.opening_v == pytest.approx(1.0, abs=1e-9)
    assert DELAY_S + 0.25 * BIT_S < result.tau_s < DELAY_S + 0.9 * BIT_S


def test_judged_period_choice():
    stimulus = Stimulus(5e9, 3)
    levels = nrz(stimulus=stimulus)
    levels[127 + 40] *= 0.2
    times, v = waveform(levels, [10e-12], stimulus=stimulus)
    middle = slice_eye(times, v, stimulus, period=1)
    last = slice_eye(times, v, stimulus)
    print(f"period 1: {middle.opening_v:.4f} V, last: {last.opening_v:.4f} V")
    assert last.period == 2 and middle.period == 1
    assert middle.opening_v == pytest.approx(0.6, abs=1e-6)
    assert last.opening_v == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(EyeError, match="outside"):
        slice_eye(times, v, stimulus, period=3)


def test_short_waveform_raises():
    stop = STIMULUS.stop_s()
    times, v = waveform(nrz(), [30e-12], stop_s=stop - 2 * BIT_S)
    print(f"data ends {times[-1] * 1e9:.3f} ns")
    with pytest.raises(EyeError, match="outside the data"):
        slice_eye(times, v, STIMULUS)

    # the full stop time is long enough
    times, v = waveform(nrz(), [30e-12])
    slice_eye(times, v, STIMULUS)

    # a waveform that starts late
    late = times > 30e-9
    with pytest.raises(EyeError, match="outside the data"):
        slice_eye(times[late], v[late], STIMULUS, period=0)


def test_bad_input_raises():
    times, v = waveform(nrz(), [30e-12])
    broken = v.copy()
    broken[1000] = np.nan
    with pytest.raises(EyeError, match="NaN"):
        slice_eye(times, broken, STIMULUS)
    with pytest.raises(EyeError, match="shape"):
        slice_eye(times, v[:-1], STIMULUS)
    with pytest.raises(EyeError, match="monotonic"):
        slice_eye(times[::-1], v, STIMULUS)


def test_opening_pct():
    assert opening_pct(0.05, 1000.0, 100e-6) == pytest.approx(50.0)
    assert opening_pct(-0.01, 200.0, 100e-6) == pytest.approx(-50.0)
