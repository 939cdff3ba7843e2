# Supply ripple referred to the input

import numpy as np

RIPPLE_V = 10e-3


class SupplyError(ValueError):
    pass


def increasing(name, frequency_hz):
    frequency_hz = np.real(np.asarray(frequency_hz, dtype=complex)).astype(float)
    if frequency_hz.ndim != 1 or len(frequency_hz) < 2:
        raise SupplyError(f"{name} needs two or more frequencies")
    if not (np.all(np.isfinite(frequency_hz)) and frequency_hz[0] > 0
            and np.all(np.diff(frequency_hz) > 0)):
        raise SupplyError(f"{name} frequencies must be positive, finite and rising")
    return frequency_hz


def input_referred_a(frequency_hz, supply_gain, zt_frequency_hz, zt_ohm, ripple_v=RIPPLE_V):
    """Photocurrent that moves outp - outn as far as ripple_v on vdd does, at each frequency."""
    frequency_hz = increasing("supply sweep", frequency_hz)
    zt_frequency_hz = increasing("transimpedance sweep", zt_frequency_hz)
    gain = np.abs(np.asarray(supply_gain))
    zt = np.abs(np.asarray(zt_ohm))
    if gain.shape != frequency_hz.shape or zt.shape != zt_frequency_hz.shape:
        raise SupplyError("a sweep and its values differ in length")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(zt)) and np.all(zt > 0)):
        raise SupplyError("supply gain or transimpedance is not finite and positive")

    # transimpedance on the supply sweep's points, linear in log f and log |Z|
    outside = (frequency_hz < zt_frequency_hz[0] * (1 - 1e-9)) | \
              (frequency_hz > zt_frequency_hz[-1] * (1 + 1e-9))
    if np.any(outside):
        raise SupplyError(f"the transimpedance sweep ({zt_frequency_hz[0]:g} to "
                          f"{zt_frequency_hz[-1]:g} Hz) does not cover the supply sweep")
    zt_at = np.exp(np.interp(np.log(frequency_hz), np.log(zt_frequency_hz), np.log(zt)))
    return ripple_v * gain / zt_at


def band_peak(frequency_hz, values, low_hz, high_hz):
    """Largest value and its frequency from low_hz to high_hz."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (frequency_hz >= low_hz * (1 - 1e-9)) & (frequency_hz <= high_hz * (1 + 1e-9))
    if not np.any(inside):
        raise SupplyError(f"no point from {low_hz:g} to {high_hz:g} Hz")
    index = np.flatnonzero(inside)[np.argmax(values[inside])]
    return float(values[index]), float(frequency_hz[index])
