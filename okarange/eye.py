# PRBS7 eye slicer

from dataclasses import dataclass

import numpy as np

from okarange.prbs import PRBS7_PERIOD

STEPS_PER_BIT = 64
SEARCH_BITS = 4
REFINE_STEPS = 32


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class EyeResult:
    opening_v: float
    tau_s: float
    errors: int
    ones_min_v: float
    zeros_max_v: float
    mean_v: float
    period: int
    closed: bool


def opening_pct(opening_v, zt_mid_ohm, ipp_a):
    return 100.0 * opening_v / (zt_mid_ohm * ipp_a)


def slice_eye(time_s, v, stimulus, period=None):
    time_s = np.asarray(time_s, dtype=float)
    v = np.asarray(v)
    if np.iscomplexobj(v):
        raise EyeError("eye input is complex, a transient is needed")
    v = v.astype(float)

    # check the waveform itself
    if time_s.ndim != 1 or time_s.shape != v.shape:
        raise EyeError(f"time and voltage differ in shape: {time_s.shape} and {v.shape}")
    if len(time_s) < 2:
        raise EyeError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(v))):
        raise EyeError("waveform holds NaN or infinite values")
    if np.any(np.diff(time_s) < 0):
        raise EyeError("time does not increase monotonically")

    # pick the judged pattern period
    if period is None:
        period = int(stimulus.periods) - 1
    if not 0 <= period < stimulus.periods:
        raise EyeError(f"period {period} is outside the {stimulus.periods} periods sent")
    sent = stimulus.bits()[period * PRBS7_PERIOD:(period + 1) * PRBS7_PERIOD].astype(bool)
    starts = stimulus.bit_start_s(period * PRBS7_PERIOD + np.arange(PRBS7_PERIOD))

    # check that every sample time of the search lies inside the data
    bit_s = stimulus.bit_s
    step_s = bit_s / STEPS_PER_BIT
    grid = np.arange(SEARCH_BITS * STEPS_PER_BIT) * step_s
    earliest = starts[0]
    latest = starts[-1] + grid[-1]
    if earliest < time_s[0] or latest > time_s[-1]:
        raise EyeError(f"sample window {earliest:.6g} s to {latest:.6g} s lies outside the "
                       f"data ({time_s[0]:.6g} s to {time_s[-1]:.6g} s)")

    def sample(delays):
        times = starts[None, :] + np.asarray(delays)[:, None]
        return np.interp(times.ravel(), time_s, v).reshape(times.shape)

    def openings(samples):
        return samples[:, sent].min(axis=1) - samples[:, ~sent].max(axis=1)

    # search four bit periods on the coarse grid
    coarse_samples = sample(grid)
    coarse = openings(coarse_samples)
    best = int(np.argmax(coarse))
    closed = not coarse[best] > 0
    if closed:
        # A closed or inverted eye has no centre, so the bit alignment comes from
        # the largest difference between the mean one and the mean zero. The sent
        # sign is kept, so an inverted output stays negative and in error.
        separation = (coarse_samples[:, sent].mean(axis=1)
                      - coarse_samples[:, ~sent].mean(axis=1))
        best = int(np.argmax(np.abs(separation)))
        tau = grid[best]
    else:
        tau = _centre(grid, coarse, best, sample, openings, step_s, v)

    # measure at bit centre
    values = sample([tau])[0]
    ones = values[sent]
    zeros = values[~sent]
    errors = int(np.count_nonzero(ones <= 0) + np.count_nonzero(zeros >= 0))

    # average over the judged period
    window = starts[0] + np.arange(PRBS7_PERIOD * STEPS_PER_BIT) * step_s
    mean_v = float(np.mean(np.interp(window, time_s, v)))

    return EyeResult(opening_v=float(ones.min() - zeros.max()), tau_s=float(tau),
                     errors=errors, ones_min_v=float(ones.min()),
                     zeros_max_v=float(zeros.max()), mean_v=mean_v,
                     period=int(period), closed=closed)


def _centre(grid, coarse, best, sample, openings, step_s, v):
    # Ideal waveforms give a flat top. Take the middle of a run of equal grid
    # points there to avoid parking the sample on the first settled point.
    tolerance = 1e-9 * max(float(np.ptp(v)), 1e-30)
    low = best
    while low > 0 and coarse[low - 1] >= coarse[best] - tolerance:
        low -= 1
    high = best
    while high < len(grid) - 1 and coarse[high + 1] >= coarse[best] - tolerance:
        high += 1
    if high > low:
        return grid[(low + high) // 2]

    # refine a single peak on a finer grid within one step either side
    fine = grid[best] + np.linspace(-step_s, step_s, 2 * REFINE_STEPS + 1)
    fine = fine[(fine >= 0) & (fine <= grid[-1])]
    detail = openings(sample(fine))
    return fine[int(np.argmax(detail))]
