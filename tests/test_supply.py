# supply ripple referred to the input

import numpy as np
import pytest

from okarange.supply import SupplyError, band_peak, input_referred_a


def sweep(start, stop, per_decade):
    count = int(round(np.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def test_flat_known_answer():
    # 10 mV through a gain of 0.1 into 1 kohm is 1 uA
    frequency = sweep(1e4, 1e9, 10)
    current = input_referred_a(frequency, np.full(len(frequency), 0.1), frequency,
                               np.full(len(frequency), 1e3))
    print(f"flat case: {current[0] * 1e6:.6f} uA")
    assert current == pytest.approx(np.full(len(frequency), 1e-6), rel=1e-12)


def test_rolloff_on_another_grid():
    # a one-pole transimpedance on a fine grid, the supply gain on a coarse one between its points
    pole = 2e9
    zt_frequency = sweep(1e3, 2e10, 40)
    zt = 1e3 / (1 + 1j * zt_frequency / pole)
    frequency = sweep(1.3e4, 5e9, 10)
    gain = 0.02 * (1 + 1j * frequency / 1e8)
    current = input_referred_a(frequency, gain, zt_frequency, zt, ripple_v=5e-3)
    expected = 5e-3 * np.abs(gain) * np.sqrt(1 + (frequency / pole) ** 2) / 1e3
    print(f"largest error {np.max(np.abs(current / expected - 1)):.2e}")
    assert current == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["below", "above", "nan", "falling", "length", "zero"])
def test_bad_sweeps_fail(case):
    zt_frequency = sweep(1e3, 1e9, 10)
    zt = np.full(len(zt_frequency), 1e3)
    frequency = sweep(1e4, 1e8, 10)
    gain = np.full(len(frequency), 0.1)
    if case == "below":
        frequency = sweep(1e2, 1e8, 10)
        gain = np.full(len(frequency), 0.1)
    elif case == "above":
        frequency = sweep(1e4, 1e10, 10)
        gain = np.full(len(frequency), 0.1)
    elif case == "nan":
        gain[3] = np.nan
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "length":
        gain = gain[:-1]
    elif case == "zero":
        zt[2] = 0
    with pytest.raises(SupplyError):
        input_referred_a(frequency, gain, zt_frequency, zt)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0, 0.5], [0.5, 2.0, 3.0, 1.0]])
def test_band_peak_either_order(values):
    frequency = [1e6, 1e7, 1e8, 1e9]
    peak, where = band_peak(frequency, values, 1e6, 1e9)
    assert peak == 3.0
    assert where == frequency[values.index(3.0)]

    # the band's edges are inside, points beyond them are not
    assert band_peak(frequency, values, 1e9, 2e9) == (values[3], 1e9)
    with pytest.raises(SupplyError):
        band_peak(frequency, values, 2e9, 5e9)
