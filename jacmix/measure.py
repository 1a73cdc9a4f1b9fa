import math
from dataclasses import dataclass, field

import numpy as np

# fraction of one time step
GRID_TOLERANCE = 1e-3

# fraction of one period
PERIOD_TOLERANCE = 1e-6

# winding checks
ORIGIN_DISTANCE = 1e-3
END_ANGLE_DEG = 80.0
PHASE_STEP_DEG = 90.0

# a sweep must reach its band to this fraction
SWEEP_TOLERANCE = 1e-6


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    freq: float
    phase_deg: float
    margin_deg: float


@dataclass(frozen=True)
class LoopMargin:
    margin_deg: float
    peak: float
    peak_freq: float
    stable: bool
    winding: int
    crossings: list = field(default_factory=list)


# tones

def tone(t, v, freq, start, stop):
    """Complex peak phasor of the component at freq over [start, stop).

    A*cos(2*pi*freq*t + phi) gives A*exp(j*phi), with t the absolute time.
    """
    t, step = _uniform_time(t)
    v = _vector(v, "waveform", complex_ok=True)
    if len(v) != len(t):
        raise MeasureError(f"waveform has {len(v)} samples against {len(t)} time points")
    if not (math.isfinite(freq) and 0 < freq < 0.5 / step):
        raise MeasureError(f"tone frequency {freq:g} Hz lies outside 0 to {0.5 / step:g} Hz for a {step:g} s step")
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before its stop {stop:g} s")

    first = math.ceil((start - t[0]) / step - GRID_TOLERANCE)
    end = math.ceil((stop - t[0]) / step - GRID_TOLERANCE)
    if first < 0 or end > len(t):
        raise MeasureError(f"window [{start:g}, {stop:g}) s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    count = end - first
    periods = freq * count * step
    if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"window [{start:g}, {stop:g}) s of {count} samples holds {periods:.9g} periods of {freq:g} Hz, "
            "not a whole number"
        )

    times = t[0] + step * np.arange(first, end)
    return complex(2.0 / count * np.sum(v[first:end] * np.exp(-2j * np.pi * freq * times)))


def difference_tone(t, v_on, v_off, freq, start, stop, t_off=None):
    """Tone of v_on - v_off, two runs of one sample on one time grid.

    t_off is the time vector of the second run where it was read separately.
    """
    t, step = _uniform_time(t)
    if t_off is not None:
        t_off, _ = _uniform_time(t_off)
        if len(t_off) != len(t) or np.max(np.abs(t_off - t)) > GRID_TOLERANCE * step:
            raise MeasureError("the two runs do not share one time grid")
    v_on = _vector(v_on, "first run", complex_ok=True)
    v_off = _vector(v_off, "second run", complex_ok=True)
    if not len(v_on) == len(v_off) == len(t):
        raise MeasureError(f"runs hold {len(v_on)} and {len(v_off)} samples against {len(t)} time points")
    return tone(t, v_on - v_off, freq, start, stop)


# ratios

def gain_db(out_amplitude, in_amplitude):
    return 20 * math.log10(_amplitude(out_amplitude, "output amplitude") / _amplitude(in_amplitude, "input amplitude"))


def compression_db(small_signal_gain_db, large_signal_gain_db):
    """Positive when the large-signal gain is the lower."""
    small = _finite(small_signal_gain_db, "small-signal gain")
    large = _finite(large_signal_gain_db, "large-signal gain")
    return small - large


def dbc(spur_amplitude, carrier_amplitude):
    return 20 * math.log10(_amplitude(spur_amplitude, "spur amplitude") / _amplitude(carrier_amplitude, "carrier amplitude"))


def rejection_db(ripple_amplitude, output_amplitude):
    """Positive when the output tone is below the ripple."""
    return 20 * math.log10(_amplitude(ripple_amplitude, "ripple amplitude") / _amplitude(output_amplitude, "output amplitude"))


# frequency response

def flatness_db(freq, response, reference=0.5e9, band=(0.1e9, 4e9)):
    """Largest departure of |response| from its value at reference over band, in dB."""
    low, high = band
    if not 0 < low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    freq, level = _levels(freq, response)
    _require_sweep(freq, min(low, reference), max(high, reference))

    log_freq = np.log10(freq)
    reference_level = np.interp(math.log10(reference), log_freq, level)
    inside = level[(freq > low) & (freq < high)]
    edges = np.interp(np.log10([low, high]), log_freq, level)
    return float(np.max(np.abs(np.concatenate([inside, edges]) - reference_level)))


def bandwidth_hz(freq, response, reference=0.5e9, drop_db=3.0):
    """First frequency above reference at which |response| is drop_db below its reference value."""
    if not (math.isfinite(drop_db) and drop_db > 0):
        raise MeasureError(f"drop of {drop_db:g} dB must be positive")
    freq, level = _levels(freq, response)
    _require_sweep(freq, reference, reference)

    log_freq = np.log10(freq)
    reference_level = np.interp(math.log10(reference), log_freq, level)
    target = reference_level - drop_db
    above = freq > reference
    x = np.concatenate([[math.log10(reference)], log_freq[above]])
    y = np.concatenate([[reference_level], level[above]])
    reached = np.nonzero(y <= target)[0]
    if reached.size == 0:
        raise MeasureError(f"response never falls {drop_db:g} dB below its {reference:g} Hz value up to {freq[-1]:g} Hz")

    index = reached[0]
    fraction = (y[index - 1] - target) / (y[index - 1] - y[index])
    return float(10 ** (x[index - 1] + fraction * (x[index] - x[index - 1])))


# loops

def loop_margin(freq, return_ratio):
    """Phase margin and stability of a loop whose characteristic is 1 + T.

    T must be open-loop stable. Stability comes from the winding of 1 + T
    around the origin, with the negative frequencies taken as the mirror of
    the sweep and each sweep end closed along a vertical line.
    """
    freq = _sweep(freq)
    ratio = _vector(return_ratio, "return ratio", complex_ok=True).astype(complex)
    if len(ratio) != len(freq):
        raise MeasureError(f"return ratio has {len(ratio)} points against {len(freq)} frequencies")

    winding = _winding(freq, 1 + ratio)
    magnitude = np.abs(ratio)
    peak_index = int(np.argmax(magnitude))
    peak = float(magnitude[peak_index])
    peak_freq = float(freq[peak_index])
    crossings = _unity_crossings(freq, ratio)

    if not crossings:
        if peak >= 1:
            raise MeasureError(f"|T| stays at or above 1 from {freq[0]:g} to {freq[-1]:g} Hz; no unity crossing in the sweep")
        return LoopMargin(180.0, peak, peak_freq, True, winding, [])

    least = min(crossing.margin_deg for crossing in crossings)
    stable = winding == 0
    if not stable:
        # an unstable loop must never print a passing or zero margin
        least = -max(abs(least), 1e-6)
    return LoopMargin(least, peak, peak_freq, stable, winding, crossings)


def _winding(freq, characteristic):
    for end, index in (("low", 0), ("high", -1)):
        point = characteristic[index]
        if abs(point) < ORIGIN_DISTANCE:
            raise MeasureError(f"1+T is near the origin at the {end} end of the sweep ({freq[index]:g} Hz); winding undecided")
        if abs(point.real) < math.cos(math.radians(END_ANGLE_DEG)) * abs(point):
            raise MeasureError(
                f"1+T lies near the imaginary axis at the {end} end of the sweep ({freq[index]:g} Hz); "
                "winding undecided, extend the sweep"
            )
    zero = np.nonzero(characteristic == 0)[0]
    if zero.size:
        raise MeasureError(f"1+T is zero at {freq[zero[0]]:g} Hz, a closed-loop pole on the axis")

    steps = np.angle(characteristic[1:] / characteristic[:-1])
    largest = int(np.argmax(np.abs(steps)))
    if abs(steps[largest]) > math.radians(PHASE_STEP_DEG):
        raise MeasureError(
            f"phase of 1+T moves {math.degrees(steps[largest]):.0f} deg between {freq[largest]:g} and "
            f"{freq[largest + 1]:g} Hz; sweep too coarse to unwrap"
        )

    # net turns of the mirrored contour, each end rounded to the real axis
    start = np.angle(characteristic[0])
    stop = start + np.sum(steps)
    return int(round(stop / math.pi) - round(start / math.pi))


def _unity_crossings(freq, ratio):
    magnitude = np.abs(ratio)
    above = magnitude >= 1
    level = np.log(np.maximum(magnitude, np.finfo(float).tiny))
    log_freq = np.log(freq)
    crossings = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if ratio[index] == 0:
            raise MeasureError(f"T rises from zero to unity between {freq[index]:g} and {freq[index + 1]:g} Hz; sweep too coarse")
        fraction = -level[index] / (level[index + 1] - level[index])
        step = np.angle(ratio[index + 1] / ratio[index])
        if abs(step) > math.radians(PHASE_STEP_DEG):
            raise MeasureError(
                f"phase of T moves {math.degrees(step):.0f} deg across the unity crossing between "
                f"{freq[index]:g} and {freq[index + 1]:g} Hz; sweep too coarse"
            )
        phase = np.angle(ratio[index]) + fraction * step
        phase = (phase + math.pi) % (2 * math.pi) - math.pi
        crossing_freq = math.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
        phase_deg = math.degrees(phase)
        crossings.append(Crossing(crossing_freq, phase_deg, 180.0 - abs(phase_deg)))
    return crossings


# start-up

def settle_time(t, currents, ramp_end, design, tolerance=0.01, far=0.2):
    """Time after ramp_end at which the last bias current enters ±tolerance of its final value.

    currents and design map bias names to waveforms and design values. A
    final value more than far (relative) from its design value raises.
    """
    t = _vector(t, "time")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not increase")
    if not t[0] <= ramp_end <= t[-1]:
        raise MeasureError(f"ramp end {ramp_end:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    if not currents:
        raise MeasureError("no bias currents given")
    unmatched = sorted(set(currents) ^ set(design))
    if unmatched:
        raise MeasureError(f"biases {', '.join(map(str, unmatched))} lack a waveform or a design value")

    finals = {}
    for name, current in currents.items():
        current = _vector(current, f"bias {name}")
        if len(current) != len(t):
            raise MeasureError(f"bias {name} has {len(current)} samples against {len(t)} time points")
        target = _finite(design[name], f"design value of bias {name}")
        if target == 0:
            raise MeasureError(f"design value of bias {name} is zero")
        final = current[-1]
        if abs(final - target) > far * abs(target):
            raise MeasureError(
                f"bias {name} settles at {final:.4g}, {100 * abs(final / target - 1):.0f}% from its design value {target:.4g}"
            )
        finals[name] = (current, final)

    latest = -math.inf
    for current, final in finals.values():
        excess = np.abs(current - final) - tolerance * abs(final)
        outside = np.nonzero(excess > 0)[0]
        if outside.size == 0:
            continue
        # the last sample is the final value, so a later sample always exists
        index = outside[-1]
        fraction = excess[index] / (excess[index] - excess[index + 1])
        latest = max(latest, t[index] + fraction * (t[index + 1] - t[index]))
    return float(max(0.0, latest - ramp_end))


# mode change and ringing

def period_mean(t, v, period):
    """(times, means): mean of v over each whole period of the uniform grid, centred on its time.

    The grid must hold a whole number of samples per period, so the mean
    removes every harmonic of 1/period below the sampling rate.
    """
    t, step = _uniform_time(t)
    v = _vector(v, "waveform")
    if len(v) != len(t):
        raise MeasureError(f"waveform has {len(v)} samples against {len(t)} time points")
    period = _finite(period, "period")
    if period <= 0:
        raise MeasureError(f"period {period:g} s must be positive")
    samples = period / step
    count = round(samples)
    if count < 2 or abs(samples - count) > PERIOD_TOLERANCE * count:
        raise MeasureError(f"a period of {period:g} s holds {samples:.9g} steps of {step:g} s, not a whole number of 2 or more")
    if count > len(t):
        raise MeasureError(f"the data ({t[0]:g} to {t[-1]:g} s) is shorter than one period of {period:g} s")
    sums = np.concatenate([[0.0], np.cumsum(v)])
    means = (sums[count:] - sums[:-count]) / count
    return t[count - 1:] - 0.5 * (count - 1) * step, means


def recovery_time(t, v, start, tolerance=0.01, steady=1 / 3):
    """Time after start at which v last lies outside ±tolerance of its final value, v[-1].

    The band is relative to the final value. v must stay inside it over the
    last share steady of the span after start, or the final value is not
    settled and the figure raises.
    """
    t = _vector(t, "time")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not increase")
    v = _vector(v, "waveform")
    if len(v) != len(t):
        raise MeasureError(f"waveform has {len(v)} samples against {len(t)} time points")
    start = _finite(start, "start")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    final = float(v[-1])
    if final == 0:
        raise MeasureError("the final value is zero, so a band relative to it is empty")
    excess = np.abs(v - final) - tolerance * abs(final)
    outside = np.nonzero((t >= start) & (excess > 0))[0]
    if outside.size == 0:
        return 0.0
    # the last sample is the final value, so a later sample always exists
    index = outside[-1]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    recovery = float(t[index] + fraction * (t[index + 1] - t[index]) - start)
    span = t[-1] - start
    if recovery > (1 - steady) * span:
        raise MeasureError(
            f"still outside {100 * tolerance:g}% of {final:.4g} at {recovery:.4g} s of a {span:.4g} s span; "
            "the final value is not settled"
        )
    return recovery


def ring_down(t, v, start, fraction=0.01, steady=1 / 3):
    """(peak, time) of the ringing of v after start.

    peak is the largest departure from the value at start, of either sign,
    and time is how long after start the departure last exceeds fraction of
    the peak. The departure must stay below that over the last share steady
    of the data after start, or the ringing outlasts the data and the figure
    raises.
    """
    t = _vector(t, "time")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time does not increase")
    v = _vector(v, "waveform")
    if len(v) != len(t):
        raise MeasureError(f"waveform has {len(v)} samples against {len(t)} time points")
    start = _finite(start, "start")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the data ({t[0]:g} to {t[-1]:g} s)")
    departure = np.abs(v - np.interp(start, t, v))
    after = t >= start
    peak = float(np.max(departure[after]))
    if peak == 0:
        raise MeasureError(f"no departure from the value at {start:g} s")
    excess = departure - fraction * peak
    above = np.nonzero(after & (excess > 0))[0]
    index = above[-1]
    span = t[-1] - start
    if index == len(t) - 1 or t[index] - start > (1 - steady) * span:
        raise MeasureError(
            f"the ringing still exceeds {100 * fraction:g}% of its {peak:.4g} peak at {t[index] - start:.4g} s "
            f"of a {span:.4g} s span"
        )
    crossing = t[index] + excess[index] / (excess[index] - excess[index + 1]) * (t[index + 1] - t[index])
    return peak, float(crossing - start)


# switching

def steering_range(gate, source, fraction=0.9):
    """Gate difference at which a switching pair is fully steered, from its common source.

    Once one switch takes all the current the common source follows that switch's gate, so its
    slope against half the gate difference rises from 0 when balanced toward 1 (less the body
    effect); the range is where that slope first reaches fraction of its largest value in the sweep.
    """
    gate = _vector(gate, "gate difference")
    source = _vector(source, "common-source voltage")
    if len(gate) != len(source):
        raise MeasureError(f"{len(gate)} gate points against {len(source)} common-source points")
    if not np.all(np.diff(gate) > 0):
        raise MeasureError("the gate difference does not increase along the sweep")
    slope = np.diff(source) / np.diff(gate / 2)
    middle = (gate[1:] + gate[:-1]) / 2
    peak = np.max(slope)
    if peak <= 0:
        raise MeasureError("the common source never follows the gates in the sweep")
    if np.argmax(slope) == len(slope) - 1:
        raise MeasureError("the common source's slope still rises at the end of the sweep; extend it")
    target = fraction * peak
    index = np.nonzero(slope >= target)[0][0]
    if index == 0:
        return float(middle[0])
    share = (target - slope[index - 1]) / (slope[index] - slope[index - 1])
    return float(middle[index - 1] + share * (middle[index] - middle[index - 1]))


# corners

def worst(values, sense):
    """(label, value) of the least (sense 'min') or largest (sense 'max') figure."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense {sense!r} is neither 'min' nor 'max'")
    if not values:
        raise MeasureError("no figures to pick the worst from")
    items = [(label, _number(value, f"figure {label}")) for label, value in values.items()]
    missing = [str(label) for label, value in items if math.isnan(value)]
    if missing:
        raise MeasureError(f"figure {', '.join(missing)} is NaN")
    pick = min if sense == "min" else max
    return pick(items, key=lambda item: item[1])


# checks

def _vector(values, what, complex_ok=False):
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{what} must be a vector of at least 2 points")
    if np.iscomplexobj(array):
        if not complex_ok:
            raise MeasureError(f"{what} is complex")
    else:
        try:
            array = array.astype(float)
        except (TypeError, ValueError):
            raise MeasureError(f"{what} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return array


def _uniform_time(t):
    t = _vector(t, "time")
    step = (t[-1] - t[0]) / (len(t) - 1)
    if not step > 0:
        raise MeasureError("time does not increase")
    departure = float(np.max(np.abs(t - (t[0] + step * np.arange(len(t))))))
    if departure > GRID_TOLERANCE * step:
        raise MeasureError(
            f"time step is not uniform (a point lies {departure / step:.3g} steps off the grid); "
            "linearize before writing the vectors"
        )
    return t, step


def _sweep(freq):
    freq = _vector(freq, "frequency")
    if not freq[0] > 0:
        raise MeasureError(f"sweep starts at {freq[0]:g} Hz, frequencies must be positive")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("frequency does not increase")
    return freq


def _levels(freq, response):
    freq = _sweep(freq)
    magnitude = np.abs(_vector(response, "response", complex_ok=True))
    if len(magnitude) != len(freq):
        raise MeasureError(f"response has {len(magnitude)} points against {len(freq)} frequencies")
    zero = np.nonzero(magnitude == 0)[0]
    if zero.size:
        raise MeasureError(f"response is zero at {freq[zero[0]]:g} Hz")
    return freq, 20 * np.log10(magnitude)


def _require_sweep(freq, low, high):
    if freq[0] > low * (1 + SWEEP_TOLERANCE) or freq[-1] < high * (1 - SWEEP_TOLERANCE):
        raise MeasureError(f"sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")


def _number(value, what):
    if isinstance(value, complex) or np.iscomplexobj(value):
        raise MeasureError(f"{what} is complex, pass its magnitude")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None


def _finite(value, what):
    value = _number(value, what)
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {value}")
    return value


def _amplitude(value, what):
    value = _finite(value, what)
    if value <= 0:
        raise MeasureError(f"{what} is {value:g}, it must be positive")
    return value
