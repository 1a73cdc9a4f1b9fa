import math

import numpy as np
import pytest

from jacmix import measure, waveform
from jacmix.measure import MeasureError
from jacmix.waveform import WaveformError

STEP = 1e-12


def sine(t, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * t + phase)


def solve(function, low, high):
    for _ in range(200):
        middle = 0.5 * (low + high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# tones

def test_tone_amplitude_and_phase():
    t = np.arange(7001) * STEP
    phasor = measure.tone(t, sine(t, 0.25, 0.5e9, -1.0), 0.5e9, 5e-9, 7e-9)
    assert abs(phasor) == pytest.approx(0.25, rel=1e-6)
    assert np.angle(phasor) < 0
    assert np.angle(phasor) == pytest.approx(-1.0, abs=1e-6)


def test_tone_beside_lo_and_rf():
    t = np.arange(7001) * STEP
    v = 0.6 + sine(t, 0.3, 24e9, 0.2) + sine(t, 0.01, 24.5e9, -2.5) + sine(t, 2e-3, 0.5e9, 1.1)
    assert measure.tone(t, v, 0.5e9, 5e-9, 7e-9) == pytest.approx(2e-3 * np.exp(1.1j), rel=1e-6)
    assert measure.tone(t, v, 24e9, 5e-9, 7e-9) == pytest.approx(0.3 * np.exp(0.2j), rel=1e-6)
    assert measure.tone(t, v, 24.5e9, 5e-9, 7e-9) == pytest.approx(0.01 * np.exp(-2.5j), rel=1e-6)


@pytest.mark.parametrize(
    "start, stop, match",
    [(5e-9, 6.9e-9, "periods"), (6e-9, 8e-9, "outside"), (-1e-9, 1e-9, "outside")],
)
def test_tone_rejects_bad_window(start, stop, match):
    t = np.arange(7001) * STEP
    with pytest.raises(MeasureError, match=match):
        measure.tone(t, sine(t, 1.0, 0.5e9), 0.5e9, start, stop)


def test_tone_rejects_uneven_step():
    t = np.arange(7001) * STEP
    t[3000] += 0.3 * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        measure.tone(t, sine(t, 1.0, 0.5e9), 0.5e9, 5e-9, 7e-9)


def test_difference_removes_slow_offset():
    t = np.arange(10001) * STEP
    common = 0.05 * np.exp(-t / 2e-9) + sine(t, 0.01, 24e9)
    ripple_on = common + sine(t, 1e-3, 200e6, 0.4)
    plain = measure.tone(t, ripple_on, 200e6, 5e-9, 10e-9)
    assert abs(abs(plain) / 1e-3 - 1) > 0.1
    difference = measure.difference_tone(t, ripple_on, common, 200e6, 5e-9, 10e-9, t_off=t.copy())
    assert difference == pytest.approx(1e-3 * np.exp(0.4j), rel=1e-9)


def test_difference_rejects_other_grid():
    t = np.arange(10001) * STEP
    with pytest.raises(MeasureError, match="time grid"):
        measure.difference_tone(t, sine(t, 1.0, 200e6), 0 * t, 200e6, 5e-9, 10e-9, t_off=t + 0.5 * STEP)


# ratios

def test_ratios():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.compression_db(7.5, 6.8) == pytest.approx(0.7)
    assert measure.dbc(0.01, 1.0) == pytest.approx(-40.0)
    assert measure.rejection_db(0.02, 2e-4) == pytest.approx(40.0)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, math.nan, math.inf, 1e-3j])
def test_ratios_reject_bad_amplitude(amplitude):
    with pytest.raises(MeasureError):
        measure.gain_db(amplitude, 1.0)
    with pytest.raises(MeasureError):
        measure.rejection_db(1.0, amplitude)


# worst case

@pytest.mark.parametrize("order", [["tt", "ss", "ff"], ["ff", "ss", "tt"]])
def test_worst_in_both_orders(order):
    figures = {"tt": 7.9, "ss": 6.2, "ff": 9.4}
    values = {label: figures[label] for label in order}
    assert measure.worst(values, "min") == ("ss", 6.2)
    assert measure.worst(values, "max") == ("ff", 9.4)


@pytest.mark.parametrize("values", [{}, {"tt": 1.0, "ss": math.nan}])
def test_worst_rejects_empty_and_nan(values):
    with pytest.raises(MeasureError):
        measure.worst(values, "min")


# waveform files

TRAN = """\
 time            v(a)            v(b)
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-11  6.27783592e-02  3.44246142e-04
 2.00000000e-11  1.25287002e-01  1.30761901e-03
"""

AC = """\
 frequency       v(b)            v(b)            v(a)            v(a)
 1.00000000e+06  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00
 3.16227766e+06  9.99605372e-01 -1.98613356e-02  1.00000000e+00  0.00000000e+00
"""


def test_read_transient(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(TRAN)
    time, vectors = waveform.read(path, ["v(b)", "v(a)"])
    assert time == pytest.approx([0.0, 1e-11, 2e-11])
    assert vectors["v(a)"][1] == 6.27783592e-02
    assert vectors["v(b)"][2] == 1.30761901e-03


def test_read_ac_pairs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC)
    freq, vectors = waveform.read(path, ["v(b)", "v(a)"])
    assert freq[1] == 3.16227766e06
    assert vectors["v(b)"][0] == complex(9.99960523e-01, -6.28293727e-03)
    assert vectors["v(a)"][1] == 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize(
    "text, match",
    [
        ("", "empty"),
        (TRAN.replace("6.27783592e-02", "6.2778#592e-02"), "non-numeric"),
        (TRAN.replace("6.27783592e-02", "nan"), "NaN"),
        (TRAN.replace("  3.44246142e-04", ""), "short row"),
        (TRAN.replace("3.44246142e-04", "3.44246142e-04  1.0"), "long row"),
        (TRAN.replace("1.00000000e-11", "3.00000000e-11"), "does not increase"),
        ("\n".join(TRAN.splitlines()[:2]), "at least 2"),
        ("\n".join(TRAN.splitlines()[1:]), "no header"),
        (TRAN[: TRAN.index("1.00000000e-11") + 20], "short row"),
    ],
    ids=["empty", "garbled", "nan", "short", "long", "scale", "one-row", "headless", "truncated"],
)
def test_bad_file_fails(tmp_path, text, match):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=match):
        waveform.read(path, ["v(a)"])


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(TRAN)
    with pytest.raises(WaveformError, match="no vector"):
        waveform.read(path, ["v(ifp)"])


# frequency response

def test_flatness_of_single_pole():
    pole = 10e9
    freq = np.logspace(7, 10, 61)
    response = 1 / (1 + 1j * freq / pole)
    expected = 10 * math.log10((1 + (4e9 / pole) ** 2) / (1 + (0.5e9 / pole) ** 2))
    assert measure.flatness_db(freq, response) == pytest.approx(expected, abs=0.01)


def test_flatness_needs_band():
    freq = np.logspace(8.5, 10, 31)
    with pytest.raises(MeasureError, match="does not cover"):
        measure.flatness_db(freq, np.ones(31))


def test_bandwidth_above_reference():
    # band-pass whose low -3 dB point (0.15 GHz) lies below the 0.5 GHz reference
    low, high = 0.15e9, 1.5e9

    def magnitude(f):
        s = 1j * f
        return abs((s / low) / ((1 + s / low) * (1 + s / high)))

    reference = magnitude(0.5e9)
    edge = reference * 10 ** (-3 / 20)
    expected = solve(lambda f: magnitude(f) - edge, 0.5e9, 10e9)
    freq = np.logspace(7, 10, 151)
    response = np.array([magnitude(f) for f in freq])
    assert magnitude(0.1e9) < edge
    assert measure.bandwidth_hz(freq, response) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_must_be_reached():
    freq = np.logspace(7, 10, 61)
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth_hz(freq, 1 / (1 + 1j * freq / 50e9))


# loops

def feedback_load(freq, k, zero, resonance, quality):
    # active-feedback load: positive feedback with a zero at DC, settling at -k,
    # and the feedback inductor resonating with the PMOS gate node
    s = 2j * np.pi * freq
    wz, w0 = 2 * np.pi * zero, 2 * np.pi * resonance
    return -k * (s / wz) / (1 + s / wz) / (1 + s / (quality * w0) + (s / w0) ** 2)


def test_unstable_loop_prints_negative_margin():
    # undamped inductor, closed-loop poles in the right half-plane near 10.6 GHz
    freq = np.logspace(8, 11, 2001)
    result = measure.loop_margin(freq, feedback_load(freq, 0.498, 25e9, 11e9, 6.0))
    first = result.crossings[0]
    assert first.phase_deg == pytest.approx(-168.0, abs=0.1)
    assert first.margin_deg == pytest.approx(12.0, abs=0.1)
    assert not result.stable
    assert result.margin_deg == pytest.approx(-12.0, abs=0.1)


def test_loop_below_unity_prints_180():
    # the same load with a resistor damping the inductor to a Q of 3
    freq = np.logspace(8, 11, 2001)
    ratio = feedback_load(freq, 0.5, 25e9, 11e9, 3.0)
    result = measure.loop_margin(freq, ratio)
    assert result.margin_deg == 180.0
    assert result.stable
    assert result.crossings == []
    assert result.peak == pytest.approx(np.max(np.abs(ratio)))
    assert result.peak == pytest.approx(0.604, abs=1e-3)
    assert result.peak_freq == pytest.approx(11e9, rel=0.05)


def test_two_pole_loop_margin():
    # common-mode loop: 60 dB DC gain, poles at 1 MHz and 1 GHz, negative feedback
    gain, first_pole, second_pole = 1000.0, 1e6, 1e9
    freq = np.logspace(5, 11, 3001)
    ratio = gain / ((1 + 1j * freq / first_pole) * (1 + 1j * freq / second_pole))
    b = first_pole**2 + second_pole**2
    unity = math.sqrt((-b + math.sqrt(b * b + 4 * (gain**2 - 1) * first_pole**2 * second_pole**2)) / 2)
    expected = 180 - math.degrees(math.atan(unity / first_pole) + math.atan(unity / second_pole))
    result = measure.loop_margin(freq, ratio)
    assert result.stable
    assert result.crossings[0].freq == pytest.approx(unity, rel=1e-3)
    assert result.margin_deg == pytest.approx(expected, abs=0.05)


def test_coarse_loop_sweep_fails():
    freq = np.logspace(8, 11, 301)
    with pytest.raises(MeasureError, match="coarse"):
        measure.loop_margin(freq, feedback_load(freq, 0.498, 25e9, 11e9, 6.0))


# start-up

def charge(t, start, tau, value):
    return np.where(t > start, value * (1 - np.exp(-(t - start) / tau)), 0.0)


def test_bias_settling_time():
    t = np.arange(2001) * 1e-9
    ramp_end = 1e-6
    currents = {"core": charge(t, 0.9e-6, 30e-9, 2.4e-3), "follower": charge(t, 0.95e-6, 5e-9, 0.8e-3)}
    design = {"core": 2.5e-3, "follower": 0.8e-3}
    final = 1 - math.exp(-1.1e-6 / 30e-9)
    expected = 0.9e-6 - 30e-9 * math.log(1 - 0.99 * final) - ramp_end
    assert measure.settle_time(t, currents, ramp_end, design) == pytest.approx(expected, abs=0.05e-9)


def test_early_bias_settles_at_zero():
    t = np.arange(2001) * 1e-9
    currents = {"core": charge(t, 0.5e-6, 10e-9, 2.4e-3)}
    assert measure.settle_time(t, currents, 1e-6, {"core": 2.5e-3}) == 0.0


def test_bias_stuck_at_zero_fails():
    t = np.arange(2001) * 1e-9
    currents = {"core": charge(t, 0.9e-6, 30e-9, 2.4e-3), "tail": 0 * t}
    design = {"core": 2.5e-3, "tail": 0.6e-3}
    with pytest.raises(MeasureError, match="bias tail"):
        measure.settle_time(t, currents, 1e-6, design)


# mode change

FLO = 24e9
# ten points per lo period, as the modeswitch deck writes them
GRID = 0.1 / FLO


def test_period_mean_removes_the_lo_and_keeps_a_slow_ramp():
    t = np.arange(20001) * GRID
    slow = 0.6 + 2e6 * t
    v = slow + 0.05 * np.cos(2 * np.pi * 2 * FLO * t) + 0.02 * np.cos(2 * np.pi * FLO * t + 1.0)
    times, means = measure.period_mean(t, v, 1 / FLO)
    assert len(means) == len(t) - 9
    assert times[0] == pytest.approx(4.5 * GRID)
    assert means == pytest.approx(0.6 + 2e6 * times, abs=1e-9)


@pytest.mark.parametrize("period, match", [(1 / 23e9, "whole number"), (1e-6, "shorter"), (-1 / FLO, "positive")])
def test_period_mean_rejects_a_bad_period(period, match):
    t = np.arange(2001) * GRID
    with pytest.raises(MeasureError, match=match):
        measure.period_mean(t, 0.6 + 0 * t, period)


def test_period_mean_rejects_nan():
    t = np.arange(2001) * GRID
    v = 0.6 + 0 * t
    v[700] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.period_mean(t, v, 1 / FLO)


def recovering(t, start, final, step, tau):
    return np.where(t < start, final - step, final - step * np.exp(-(t - start) / tau))


@pytest.mark.parametrize("step", [0.3, -0.3], ids=["dip", "overshoot"])
def test_recovery_time_of_an_exponential(step):
    # a step of 0.3 V decays with 20 ns towards 0.6 V and enters 1% of it (6 mV) after 20 ns * ln(50)
    t = np.arange(3001) * 0.1e-9
    v = recovering(t, 50e-9, 0.6, step, 20e-9)
    assert measure.recovery_time(t, v, 50e-9) == pytest.approx(20e-9 * math.log(50), rel=1e-3)


def test_recovery_time_is_zero_inside_the_band():
    t = np.arange(3001) * 0.1e-9
    assert measure.recovery_time(t, 0.6 + 1e-3 * np.sin(t / 1e-9), 50e-9) == 0.0


def test_recovery_time_refuses_a_drifting_end():
    # a 200 ns time constant is still moving when the 250 ns span ends
    t = np.arange(3001) * 0.1e-9
    with pytest.raises(MeasureError, match="not settled"):
        measure.recovery_time(t, recovering(t, 50e-9, 0.6, 0.3, 200e-9), 50e-9)


@pytest.mark.parametrize("start", [-1e-9, 400e-9])
def test_recovery_time_refuses_a_start_outside_the_data(start):
    t = np.arange(3001) * 0.1e-9
    with pytest.raises(MeasureError, match="outside"):
        measure.recovery_time(t, 0.6 + 0 * t, start)


def test_recovery_time_refuses_uneven_lengths():
    t = np.arange(3001) * 0.1e-9
    with pytest.raises(MeasureError, match="samples"):
        measure.recovery_time(t, np.full(3000, 0.6), 50e-9)


# ringing

def ringing(t, start, amplitude, tau, freq):
    after = t - start
    return np.where(after > 0, amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * freq * after), 0.0)


@pytest.mark.parametrize("amplitude", [0.2, -0.2], ids=["up", "down"])
def test_ring_down_of_a_damped_sine(amplitude):
    # 0.2 ns envelope at 10 GHz: the first lobe peaks where tan(wt) = w·tau, and the ringing last
    # exceeds 1% of it within half a period before the envelope falls to that level
    t = np.arange(8001) * 1e-12
    v = 0.7 + ringing(t, 2e-9, amplitude, 0.2e-9, 10e9)
    peak, time = measure.ring_down(t, v, 2e-9)
    omega = 2 * np.pi * 10e9
    top = math.atan(omega * 0.2e-9) / omega
    first = 0.2 * math.exp(-top / 0.2e-9) * math.sin(omega * top)
    envelope = 0.2e-9 * math.log(0.2 / (0.01 * first))
    assert peak == pytest.approx(first, rel=1e-3)
    assert envelope - 0.05e-9 <= time <= envelope


@pytest.mark.parametrize("lobes", [(0.3, -0.5), (-0.5, 0.3)])
def test_ring_down_peak_is_the_largest_lobe_of_either_sign(lobes):
    t = np.arange(4001) * 1e-12
    first, second = lobes
    v = 0.7 + first * np.exp(-(((t - 1.2e-9) / 50e-12) ** 2)) + second * np.exp(-(((t - 1.6e-9) / 50e-12) ** 2))
    peak, _ = measure.ring_down(t, v, 1e-9)
    assert peak == pytest.approx(0.5, rel=1e-6)


def test_ring_down_refuses_ringing_that_outlasts_the_data():
    t = np.arange(4001) * 1e-12
    with pytest.raises(MeasureError, match="still exceeds"):
        measure.ring_down(t, 0.7 + ringing(t, 2e-9, 0.2, 2e-9, 10e9), 2e-9)


def test_ring_down_refuses_no_response():
    t = np.arange(4001) * 1e-12
    with pytest.raises(MeasureError, match="no departure"):
        measure.ring_down(t, np.full(len(t), 0.7), 2e-9)


# switching pair steering range

def steering_source(gate, scale=1.0):
    # slope against half the gate difference: 0 up to 0.1 V, rising to 1 at 0.3 V, flat to 0.5 V,
    # then sagging to 0.8 at 0.8 V, so 0.9 of the peak is first reached at 0.28 V
    slope = np.interp(gate, [0, 0.1, 0.3, 0.5, 0.8], [0, 0, 1, 1, 0.8])
    return scale * np.concatenate([[0], np.cumsum(slope[:-1] * np.diff(gate) / 2)])


def test_steering_range_known_answer():
    gate = np.linspace(0, 0.8, 8001)
    assert measure.steering_range(gate, steering_source(gate)) == pytest.approx(0.28, abs=1e-3)
    # a body effect that scales the slope leaves the range where it is
    assert measure.steering_range(gate, steering_source(gate, 0.7)) == pytest.approx(0.28, abs=1e-3)


def test_steering_range_refuses_bad_sweeps():
    gate = np.linspace(0, 0.8, 81)
    source = steering_source(gate)
    with pytest.raises(measure.MeasureError, match="increase"):
        measure.steering_range(gate[::-1], source)
    with pytest.raises(measure.MeasureError):
        measure.steering_range(gate, source[:-1])
    with pytest.raises(measure.MeasureError, match="never follows"):
        measure.steering_range(gate, -source)
    with pytest.raises(measure.MeasureError, match="still rises"):
        measure.steering_range(gate, gate**3)
    with pytest.raises(measure.MeasureError, match="never follows"):
        measure.steering_range(gate, np.zeros(81))
