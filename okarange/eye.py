# Eye slicer

from dataclasses import dataclass, field, replace

import numpy as np

from okarange.prbs import PRBS7_PERIOD

STEPS_PER_BIT = 64
SEARCH_BITS = 4
REFINE_STEPS = 32
CHUNK_SAMPLES = 4_000_000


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
    levels_v: np.ndarray = field(default=None, repr=False, compare=False)


def opening_pct(opening_v, zt_mid_ohm, ipp_a):
    return 100.0 * opening_v / (zt_mid_ohm * ipp_a)


def slice_eye(time_s, v, stimulus, period=None):
    # pick the judged PRBS7 period of a bench stimulus
    if period is None:
        period = int(stimulus.periods) - 1
    if not 0 <= period < stimulus.periods:
        raise EyeError(f"period {period} is outside the {stimulus.periods} periods sent")
    sent = stimulus.bits()[period * PRBS7_PERIOD:(period + 1) * PRBS7_PERIOD]
    starts = stimulus.bit_start_s(period * PRBS7_PERIOD + np.arange(PRBS7_PERIOD))
    result = slice_bits(time_s, v, sent, starts, stimulus.bit_s)
    return replace(result, period=int(period))


def slice_bits(time_s, v, sent, starts, bit_s):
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

    # check the judged bits
    sent = np.asarray(sent).astype(bool)
    starts = np.asarray(starts, dtype=float)
    if sent.ndim != 1 or sent.shape != starts.shape:
        raise EyeError(f"sent bits and bit starts differ in shape: {sent.shape} and {starts.shape}")
    if sent.all() or not sent.any():
        raise EyeError("the judged bits need both ones and zeros")

    # check that every sample time of the search lies inside the data
    step_s = bit_s / STEPS_PER_BIT
    grid = np.arange(SEARCH_BITS * STEPS_PER_BIT) * step_s
    earliest = starts[0]
    latest = starts[-1] + grid[-1]
    if earliest < time_s[0] or latest > time_s[-1]:
        raise EyeError(f"sample window {earliest:.6g} s to {latest:.6g} s lies outside the "
                       f"data ({time_s[0]:.6g} s to {time_s[-1]:.6g} s)")

    uniform = _uniform_step(time_s)

    def sample(delays):
        times = starts[None, :] + np.asarray(delays)[:, None]
        if uniform is None:
            return np.interp(times.ravel(), time_s, v).reshape(times.shape)

        # index arithmetic on an even time step, to avoid a search per sample on long records
        position = (times - time_s[0]) / uniform
        index = np.clip(np.floor(position).astype(np.int64), 0, len(v) - 2)
        fraction = position - index
        return v[index] * (1 - fraction) + v[index + 1] * fraction

    def statistics(delays):
        # Go through long records a few delays at a time to bound the memory.
        chunk = max(1, CHUNK_SAMPLES // len(starts))
        rows = []
        for first in range(0, len(delays), chunk):
            samples = sample(delays[first:first + chunk])
            ones = samples[:, sent]
            zeros = samples[:, ~sent]
            rows.append(np.stack([ones.min(axis=1) - zeros.max(axis=1),
                                  ones.mean(axis=1) - zeros.mean(axis=1)], axis=1))
        return np.concatenate(rows)

    def openings(delays):
        return statistics(delays)[:, 0]

    # search four bit periods on the coarse grid
    coarse_statistics = statistics(grid)
    coarse = coarse_statistics[:, 0]
    best = int(np.argmax(coarse))
    closed = not coarse[best] > 0
    if closed:
        # A closed or inverted eye has no centre, so the bit alignment comes from
        # the largest difference between the mean one and the mean zero. The sent
        # sign is kept, so an inverted output stays negative and in error.
        best = int(np.argmax(np.abs(coarse_statistics[:, 1])))
        tau = grid[best]
    else:
        tau = _centre(grid, coarse, best, openings, step_s, v)

    # measure at bit centre
    values = sample([tau])[0]
    ones = values[sent]
    zeros = values[~sent]
    errors = int(np.count_nonzero(ones <= 0) + np.count_nonzero(zeros >= 0))

    # average over the judged bits
    window = starts[0] + np.arange(len(starts) * STEPS_PER_BIT) * step_s
    mean_v = float(np.mean(np.interp(window, time_s, v)))

    return EyeResult(opening_v=float(ones.min() - zeros.max()), tau_s=float(tau),
                     errors=errors, ones_min_v=float(ones.min()),
                     zeros_max_v=float(zeros.max()), mean_v=mean_v,
                     period=0, closed=closed, levels_v=values)


def _uniform_step(time_s):
    # the time step if the samples are evenly spaced, else None
    steps = np.diff(time_s)
    step = (time_s[-1] - time_s[0]) / (len(time_s) - 1)
    if step > 0 and np.all(np.abs(steps - step) <= 1e-9 * step):
        return step
    return None


def _centre(grid, coarse, best, openings, step_s, v):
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
    detail = openings(fine)
    return fine[int(np.argmax(detail))]
