# Behavioural model of the front end

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy import optimize, signal, special

from okarange.eye import STEPS_PER_BIT, SEARCH_BITS, slice_bits
from okarange.prbs import prbs

MID_HZ = 100e6
HIGHPASS_TOP_HZ = 10e6
FIT_SPAN = 1.5
Q_TARGET = 7.0
EDGE_S = 8e-12
LEAD_BITS = 8
MEAN_STRIDE = 16


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class LowPass:
    """Z0 (1 + s/wz) / (1 + s/(Q wp) + s^2/wp^2), with fz_hz = inf for no zero."""
    z0_ohm: float
    fp_hz: float
    q: float
    fz_hz: float

    def __call__(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        wp = 2 * np.pi * self.fp_hz
        zero = 1 + s / (2 * np.pi * self.fz_hz)
        return self.z0_ohm * zero / (1 + s / (self.q * wp) + (s / wp) ** 2)

    def zpk(self):
        wp = 2 * np.pi * self.fp_hz
        poles = np.roots([1 / wp ** 2, 1 / (self.q * wp), 1])
        if math.isinf(self.fz_hz):
            zeros = np.array([])
            gain = self.z0_ohm * wp ** 2
        else:
            wz = 2 * np.pi * self.fz_hz
            zeros = np.array([-wz])
            gain = self.z0_ohm * wp ** 2 / wz
        return zeros, poles, gain


@dataclass(frozen=True)
class HighPass:
    """(s + wa)(s + wb) / (s^2 + s w0/Q + w0^2): the offset loop's cut, its bump and its floor."""
    f0_hz: float
    q: float
    fa_hz: float
    fb_hz: float

    def __call__(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        w0 = 2 * np.pi * self.f0_hz
        return ((s + 2 * np.pi * self.fa_hz) * (s + 2 * np.pi * self.fb_hz)
                / (s ** 2 + s * w0 / self.q + w0 ** 2))

    def zpk(self):
        w0 = 2 * np.pi * self.f0_hz
        poles = np.roots([1, w0 / self.q, w0 ** 2])
        return -2 * np.pi * np.array([self.fa_hz, self.fb_hz]), poles, 1.0


@dataclass(frozen=True)
class Compression:
    """Differential output against input current about the held point, loop held."""
    current_a: np.ndarray
    output_v: np.ndarray

    def __post_init__(self):
        if len(self.current_a) < 3 or len(self.current_a) != len(self.output_v):
            raise ModelError("compression curve needs at least three points of current and output")
        if np.any(np.diff(self.current_a) <= 0):
            raise ModelError("compression curve current does not increase")
        if not (self.current_a[0] < 0 < self.current_a[-1]):
            raise ModelError("compression curve does not span the held point")

    @property
    def slope_ohm(self):
        step = float(np.min(np.abs(np.diff(self.current_a))))
        return (self.at_current(step) - self.at_current(-step)) / (2 * step)

    def at_current(self, current_a):
        current_a = np.asarray(current_a, dtype=float)
        if np.any(current_a < self.current_a[0]) or np.any(current_a > self.current_a[-1]):
            raise ModelError(f"input of {np.min(current_a) * 1e6:.4g} to "
                             f"{np.max(current_a) * 1e6:.4g} uA leaves the DC sweep "
                             f"({self.current_a[0] * 1e6:.4g} to {self.current_a[-1] * 1e6:.4g} uA)")
        return np.interp(current_a, self.current_a, self.output_v)

    def apply(self, linear_v, shift_a=0.0):
        # map the linear output through the held curve, small-signal gain kept at one
        return self.at_current(linear_v / self.slope_ohm + shift_a) - self.at_current(0.0)

    def shift_a(self, linear_v):
        """The loop's own correction: the input shift that brings the mean output back to zero."""
        current = np.asarray(linear_v, dtype=float) / self.slope_ohm
        margin = 1e-9 * (self.current_a[-1] - self.current_a[0])
        low = self.current_a[0] - current.min() + margin
        high = self.current_a[-1] - current.max() - margin
        if not low < 0 < high:
            raise ModelError("the signal fills the DC sweep, so the loop's shift cannot be found")

        def mean_output(shift):
            return float(np.mean(self.at_current(current + shift))) - self.at_current(0.0)

        if mean_output(0.0) == 0:
            return 0.0
        return optimize.brentq(mean_output, low, high, xtol=1e-12)


@dataclass(frozen=True)
class RangeModel:
    name: str
    rate_bps: float
    lowpass: LowPass
    highpass: HighPass
    compression: Compression
    output_noise_v: float
    input_noise_a: float
    offset_mean_v: float
    offset_sigma_v: float

    def __call__(self, frequency_hz):
        return self.lowpass(frequency_hz) * self.highpass(frequency_hz)

    def zt_ohm(self):
        return float(abs(self(MID_HZ)))

    def zt_db(self):
        return 20 * math.log10(self.zt_ohm())

    def bandwidth_hz(self):
        return edge_hz(self, MID_HZ, 1e12, falling=True)

    def low_cut_hz(self):
        return edge_hz(self, 1e-3, MID_HZ, falling=False)

    def peaking_db(self):
        frequency = np.logspace(0, 12, 4801)
        return 20 * math.log10(float(np.max(np.abs(self(frequency)))) / self.zt_ohm())

    def offset_3sigma_v(self):
        # the signed end of mean +- 3 sigma that lies further from zero
        ends = (self.offset_mean_v - 3 * self.offset_sigma_v,
                self.offset_mean_v + 3 * self.offset_sigma_v)
        return max(ends, key=abs)

    def sos(self, sample_hz):
        return np.concatenate([section_sos(self.lowpass.zpk(), sample_hz),
                               section_sos(self.highpass.zpk(), sample_hz)])

    def noise_sos(self, sample_hz):
        zeros, poles, gain = self.lowpass.zpk()
        return section_sos((zeros, poles, gain / self.lowpass.z0_ohm), sample_hz)


def section_sos(zpk, sample_hz):
    zeros, poles, gain = signal.bilinear_zpk(*zpk, sample_hz)
    return signal.zpk2sos(zeros, poles, gain)


def edge_hz(response, low_hz, high_hz, falling):
    # the -3 dB point against the 100 MHz level, outermost crossing on that side
    target = abs(response(MID_HZ)) / math.sqrt(2)
    frequency = np.logspace(math.log10(low_hz), math.log10(high_hz), 4001)
    above = np.abs(response(frequency)) >= target
    if falling:
        if above[-1] or not above[0]:
            raise ModelError("no falling -3 dB point between "
                             f"{low_hz:.3g} and {high_hz:.3g} Hz")
        index = int(np.flatnonzero(above)[-1])
    else:
        if above[0] or not above[-1]:
            raise ModelError("no rising -3 dB point between "
                             f"{low_hz:.3g} and {high_hz:.3g} Hz")
        index = int(np.flatnonzero(~above)[-1])

    def gap(log_frequency):
        return abs(response(10 ** log_frequency)) - target

    log_edge = optimize.brentq(gap, math.log10(frequency[index]),
                               math.log10(frequency[index + 1]), xtol=1e-12)
    return 10 ** log_edge


def interpolate(frequency_hz, values, at_hz):
    # complex response on a log frequency axis
    log_frequency = np.log10(frequency_hz)
    point = math.log10(at_hz)
    if not log_frequency[0] <= point <= log_frequency[-1]:
        raise ModelError(f"{at_hz:.4g} Hz lies outside the sweep")
    return complex(np.interp(point, log_frequency, values.real)
                   + 1j * np.interp(point, log_frequency, values.imag))


def fit_highpass(frequency_hz, response):
    """Fit the high-pass section to the response over its mid-band level, below 10 MHz."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = frequency_hz <= HIGHPASS_TOP_HZ
    if np.count_nonzero(keep) < 8:
        raise ModelError("fewer than 8 points below 10 MHz for the high-pass fit")
    frequency_hz = frequency_hz[keep]
    measured = np.log(response[keep])

    # fit log magnitude and phase together, on log parameters
    def residual(parameters):
        difference = np.log(HighPass(*np.exp(parameters))(frequency_hz)) - measured
        return np.concatenate([difference.real, np.angle(np.exp(1j * difference.imag))])

    # start from the response's own -3 dB point, with a few bump shapes
    rising = np.flatnonzero(np.abs(response[keep]) >= 1 / math.sqrt(2))
    if not len(rising) or rising[0] == 0:
        raise ModelError("the response has no rising -3 dB point below 10 MHz")
    corner = frequency_hz[rising[0]]
    low = np.log([1e-1, 1e-2, 1e-2, 1e-4])
    high = np.log([1e8, 50.0, 1e9, 1e8])
    best = None
    for q in (0.3, 0.7, 1.5):
        for ratio in (0.3, 1.0, 3.0, 10.0):
            start = np.clip(np.log([corner, q, corner * ratio, corner * 1e-2]), low, high)
            result = optimize.least_squares(residual, start, bounds=(low, high), xtol=1e-14,
                                            ftol=1e-14, max_nfev=5000)
            if best is None or result.cost < best.cost:
                best = result
    magnitude_error = best.fun[:len(frequency_hz)]
    return HighPass(*(float(value) for value in np.exp(best.x))), rms_db(magnitude_error)


def fit_lowpass(frequency_hz, response, z0_ohm, bandwidth_hz):
    """Fit the two poles and the zero to |response| from 10 MHz to 1.5 times the -3 dB point."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    keep = (frequency_hz >= HIGHPASS_TOP_HZ) & (frequency_hz <= FIT_SPAN * bandwidth_hz)
    if np.count_nonzero(keep) < 8:
        raise ModelError("fewer than 8 points between 10 MHz and 1.5 times the bandwidth")
    frequency_hz = frequency_hz[keep]
    measured = np.log(np.abs(response[keep]))

    # The zero enters as fp/fz, so that no zero at all is the bound 0.
    def model(parameters):
        fp, q, ratio = parameters[0] * bandwidth_hz, parameters[1], parameters[2]
        fz = math.inf if ratio < 1e-9 else fp / ratio
        return LowPass(z0_ohm, fp, q, fz)

    def residual(parameters):
        return np.log(np.abs(model(parameters)(frequency_hz))) - measured

    best = None
    for q in (0.5, 0.7, 1.0):
        for ratio in (0.0, 0.5):
            result = optimize.least_squares(residual, [1.0, q, ratio],
                                            bounds=([0.05, 0.1, 0.0], [20.0, 5.0, 10.0]),
                                            xtol=1e-12, ftol=1e-12, max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    return model(best.x), rms_db(best.fun)


def rms_db(residual_nepers):
    return float(20 / math.log(10) * np.sqrt(np.mean(np.square(residual_nepers))))


def fit_range(name, rate_bps, frequency_hz, zt_ohm, bandwidth_hz, compression, output_noise_v,
              input_noise_a, offsets_v):
    """Build one range's model from the .ac response and the other transistor figures."""
    zt_ohm = np.asarray(zt_ohm, dtype=complex)
    mid = interpolate(frequency_hz, zt_ohm, MID_HZ)

    # Z0 is |Z| at 100 MHz and keeps the response's sign there
    z0 = abs(mid) if mid.real >= 0 else -abs(mid)
    highpass, highpass_error = fit_highpass(frequency_hz, zt_ohm / z0)
    lowpass, lowpass_error = fit_lowpass(frequency_hz, zt_ohm / highpass(frequency_hz), z0,
                                         bandwidth_hz)
    offsets_v = np.asarray(offsets_v, dtype=float)
    if len(offsets_v) < 2:
        raise ModelError("offset needs at least two samples")
    model = RangeModel(name, rate_bps, lowpass, highpass, compression, output_noise_v,
                       input_noise_a, float(np.mean(offsets_v)),
                       float(np.std(offsets_v, ddof=1)))
    return model, {"highpass_rms_db": highpass_error, "lowpass_rms_db": lowpass_error}


@dataclass
class Record:
    """A long pattern through one range's model, sampled 64 times a bit."""
    model: RangeModel
    sent: np.ndarray
    time_s: np.ndarray
    unit_v: np.ndarray
    noise_v: np.ndarray
    tau_s: float = None

    @property
    def bit_s(self):
        return 1 / self.model.rate_bps

    def starts_s(self):
        return (LEAD_BITS + np.arange(len(self.sent))) * self.bit_s

    def output_v(self, ipp_a, offset_v=0.0, noise=True):
        compression = self.model.compression
        shift = compression.shift_a(ipp_a * self.unit_v[::MEAN_STRIDE])
        output = compression.apply(ipp_a * self.unit_v, shift) + offset_v
        return output + self.noise_v if noise else output

    def centre_s(self):
        # bit centre of the noiseless eye at 100 uA pp, found once
        if self.tau_s is None:
            self.tau_s = self.eye(100e-6, noise=False).tau_s
        return self.tau_s

    def eye(self, ipp_a, offset_v=0.0, noise=True):
        return slice_bits(self.time_s, self.output_v(ipp_a, offset_v, noise), self.sent,
                          self.starts_s(), self.bit_s)


def record(model, order, bits, seed):
    """Drive the fitted response with PRBS photocurrent of 1 A pp, from the pattern's mean."""
    sent = prbs(order, bits)
    bit_s = 1 / model.rate_bps
    sample_hz = STEPS_PER_BIT / bit_s
    total = (LEAD_BITS + bits + SEARCH_BITS + 1) * STEPS_PER_BIT
    time_s = np.arange(total) / sample_hz

    # photocurrent about its mean, with 8 ps edges
    levels = sent - np.mean(sent)
    corners_s = [0.0]
    corner_levels = [0.0]
    previous = 0.0
    for index, level in enumerate(levels):
        if level == previous:
            continue
        start = (LEAD_BITS + index) * bit_s
        corners_s += [start, start + EDGE_S]
        corner_levels += [previous, level]
        previous = level
    corners_s.append(time_s[-1])
    corner_levels.append(previous)
    current = np.interp(time_s, corners_s, corner_levels)

    # convolve with the fitted response
    unit_v = signal.sosfilt(model.sos(sample_hz), current)

    # band-limited Gaussian noise of the .noise sigma from a fixed seed
    white = np.random.default_rng(seed).standard_normal(total)
    shaped = signal.sosfilt(model.noise_sos(sample_hz), white)
    settled = shaped[LEAD_BITS * STEPS_PER_BIT:]
    noise_v = shaped * model.output_noise_v / float(np.std(settled))
    return Record(model, sent, time_s, unit_v, noise_v)


def q_factor(levels_v, sent, sigma_v):
    """The Q whose Gaussian tail gives the bit error rate of these levels with the slicer at zero."""
    sent = np.asarray(sent).astype(bool)
    levels_v = np.asarray(levels_v, dtype=float)
    if not sigma_v > 0:
        raise ModelError(f"noise sigma must be positive, got {sigma_v}")
    if sent.shape != levels_v.shape or sent.all() or not sent.any():
        raise ModelError("levels need ones and zeros of the same count as the sent bits")

    # error rate of each bit, then the rate over the record
    distance = np.where(sent, levels_v, -levels_v) / sigma_v
    log_rate = special.logsumexp(special.log_ndtr(-distance)) - math.log(len(distance))
    return float(-special.ndtri_exp(log_rate))


def sensitivity_a(long_record, offset_v, low_a=0.1e-6, high_a=500e-6):
    """Smallest photocurrent pp for Q = 7 with the slicer at zero, and Q against current."""
    times = long_record.starts_s() + long_record.centre_s()
    unit = np.interp(times, long_record.time_s, long_record.unit_v)
    compression = long_record.model.compression
    sigma = long_record.model.output_noise_v

    def q_at(ipp_a):
        shift = compression.shift_a(ipp_a * long_record.unit_v[::MEAN_STRIDE])
        levels = compression.apply(ipp_a * unit, shift) + offset_v
        return q_factor(levels, long_record.sent, sigma)

    if q_at(high_a) < Q_TARGET:
        return math.inf, q_at
    if q_at(low_a) >= Q_TARGET:
        raise ModelError(f"Q = 7 is reached already at {low_a * 1e6:g} uA pp, the bottom of "
                         "the search, so the noise sigma is not believable")
    return optimize.brentq(lambda ipp: q_at(ipp) - Q_TARGET, low_a, high_a, xtol=1e-10), q_at


def to_json(models, extra):
    def convert(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, float) and math.isinf(value):
            return "inf"
        return value

    def walk(value):
        if isinstance(value, dict):
            return {key: walk(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [walk(item) for item in value]
        return convert(value)

    return walk({"ranges": {model.name: asdict(model) for model in models}, **extra})


def from_json(data):
    def number(value):
        return math.inf if value == "inf" else float(value)

    models = []
    for name, entry in data["ranges"].items():
        lowpass = LowPass(*(number(entry["lowpass"][key])
                            for key in ("z0_ohm", "fp_hz", "q", "fz_hz")))
        highpass = HighPass(*(number(entry["highpass"][key])
                              for key in ("f0_hz", "q", "fa_hz", "fb_hz")))
        compression = Compression(np.array(entry["compression"]["current_a"], dtype=float),
                                  np.array(entry["compression"]["output_v"], dtype=float))
        models.append(RangeModel(name, number(entry["rate_bps"]), lowpass, highpass, compression,
                                 *(number(entry[key]) for key in
                                   ("output_noise_v", "input_noise_a", "offset_mean_v",
                                    "offset_sigma_v"))))
    return models

