# ----------------------------------------------------------------------------
# test_measure.py    known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pn  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def sine(freq, amplitude=0.45, length=20e-9, step=2e-12, phase=0.3):
    time = numpy.arange(0, length, step)
    return time, amplitude * numpy.sin(2 * math.pi * freq * time + phase)


# ----------------------------------------------------------------------------
# Frequency and swing
# ----------------------------------------------------------------------------

def test_frequency_of_a_sine():
    time, value = sine(1.25e9)
    assert measure.frequency(time, value) == pytest.approx(1.25e9, rel=1e-4)


def test_first_rise_of_a_step():
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    done = numpy.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert measure.first_rise(time, done, 0.9) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError):
        measure.first_rise(time, 1.8 - done, 2.0)


def test_frequency_is_not_half_or_double():
    time, value = sine(0.95e9)
    found = measure.frequency(time, value, start=2e-9)
    assert abs(found / 0.95e9 - 1) < 1e-3


def test_rising_and_falling_crossings_differ():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = numpy.array([-1.0, 1.0, 1.0, -1.0, -1.0])
    assert list(measure.crossings(time, value, rising=True)) == [0.5]
    assert list(measure.crossings(time, value, rising=False)) == [2.5]


def test_frequency_follows_the_level():
    time, value = sine(1e9, amplitude=0.5)
    assert measure.frequency(time, value + 0.9, level=0.9) == pytest.approx(1e9, rel=1e-4)
    with pytest.raises(MeasureError):
        measure.frequency(time, value + 0.9, level=0.0)


def test_frequency_needs_whole_periods():
    time, value = sine(1e9, length=3e-9)
    with pytest.raises(MeasureError):
        measure.frequency(time, value)


def test_peak_to_peak_of_a_differential_sine():
    time, value = sine(1.25e9, amplitude=0.45)
    assert measure.peak_to_peak(time, 2 * value, start=1e-9) == pytest.approx(1.8, rel=1e-3)


def test_peak_to_peak_after_start_only():
    time = numpy.linspace(0, 10, 11)
    value = numpy.where(time < 5, 4.0, 1.0) * numpy.sign(numpy.sin(time + 0.1))
    assert measure.peak_to_peak(time, value, start=6) == pytest.approx(2.0)


def test_settle_time_of_a_rising_envelope():
    ends = numpy.linspace(1e-9, 100e-9, 100)
    amplitude = 1 - numpy.exp(-ends / 20e-9)
    found = measure.settle_time(0.0, ends, amplitude)
    assert found == pytest.approx(-20e-9 * math.log(1 - 0.9 * amplitude[-1]), abs=1.1e-9)


def test_envelope_follows_a_growing_sine():
    time = numpy.arange(0, 40e-9, 2e-12)
    value = (1 - numpy.exp(-time / 5e-9)) * numpy.sin(2 * math.pi * 1.25e9 * time)
    ends, amplitudes = measure.envelope(time, value, 0.8e-9)
    assert amplitudes[-1] == pytest.approx(2.0, rel=1e-3)
    assert amplitudes[0] < 0.5
    with pytest.raises(MeasureError):
        measure.envelope(time[:10], value[:10], 0.8e-9)


def test_time_must_increase():
    with pytest.raises(MeasureError):
        measure.crossings([0, 2, 1], [-1, 1, -1])


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

VTUNE = numpy.round(numpy.arange(0.3, 1.51, 0.1), 3)
GRID = numpy.array([0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.25, 1.3, 1.35, 1.4, 1.5])


# gain -(60 + 80 v) MHz/V, and the same gains mirrored about 0.9 V
def quadratic(vtune):
    return 1.3e9 - 60e6 * vtune - 40e6 * vtune ** 2


def mirrored(vtune):
    return 1.3e9 + 60e6 * (1.8 - vtune) + 40e6 * (1.8 - vtune) ** 2


def test_kvco_sign_and_size():
    freq = 1.3e9 - 100e6 * VTUNE
    points, gain = measure.kvco(VTUNE, freq)
    assert numpy.allclose(gain, -100e6)
    assert list(points) == list(VTUNE[1:-1])


def test_kvco_at_every_point_of_uneven_steps():
    points, gain = measure.kvco(GRID, quadratic(GRID))
    assert list(points) == list(GRID[1:-1])
    assert numpy.allclose(gain, -(60e6 + 80e6 * points), rtol=1e-9, atol=0)


def test_kvco_at_the_window_ends():
    freq = quadratic(GRID)
    assert measure.kvco_at(GRID, freq, 0.5) == pytest.approx(100e6, rel=1e-9)
    assert measure.kvco_at(GRID, freq, 1.3) == pytest.approx(164e6, rel=1e-9)
    # chords would give 102 over 162 MHz/V
    assert measure.kvco_ratio(GRID, freq) == pytest.approx(1.64, rel=1e-9)


def test_kvco_ratio_at_the_ends_in_both_orders():
    assert measure.kvco_ratio(GRID, quadratic(GRID)) == pytest.approx(1.64, rel=1e-9)
    assert measure.kvco_ratio(GRID, mirrored(GRID)) == pytest.approx(1.64, rel=1e-9)
    assert measure.kvco_at(GRID, mirrored(GRID), 0.5) == pytest.approx(164e6, rel=1e-9)


def test_kvco_ratio_needs_the_window_ends_on_the_grid():
    freq = quadratic(GRID)
    without = GRID != 1.3
    with pytest.raises(MeasureError):
        measure.kvco_ratio(GRID[without], freq[without])
    ending = GRID <= 1.3
    with pytest.raises(MeasureError):
        measure.kvco_ratio(GRID[ending], freq[ending])
    with pytest.raises(MeasureError):
        measure.kvco_ratio(GRID, freq, low=0.5, high=0.55)
    with pytest.raises(MeasureError):
        measure.kvco_at(GRID, freq, 0.3)
    with pytest.raises(MeasureError):
        measure.kvco_at(GRID, freq, 0.65)


def test_kvco_ratio_of_a_known_curve():
    # gain 50 MHz/V up to 0.9 V, 150 MHz/V above it
    freq = numpy.where(VTUNE <= 0.9, 1.3e9 - 50e6 * VTUNE, 1.3e9 - 45e6 - 150e6 * (VTUNE - 0.9))
    assert measure.kvco_ratio(VTUNE, freq) == pytest.approx(3.0, rel=1e-6)


def test_kvco_ratio_in_both_orders():
    low_first = numpy.where(VTUNE <= 0.9, 1.3e9 - 40e6 * VTUNE, 1.3e9 - 36e6 - 80e6 * (VTUNE - 0.9))
    high_first = numpy.where(VTUNE <= 0.9, 1.3e9 - 80e6 * VTUNE, 1.3e9 - 72e6 - 40e6 * (VTUNE - 0.9))
    assert measure.kvco_ratio(VTUNE, low_first) == pytest.approx(2.0)
    assert measure.kvco_ratio(VTUNE, high_first) == pytest.approx(2.0)


def test_kvco_ratio_ignores_points_outside_the_window():
    freq = 1.3e9 - 100e6 * VTUNE
    freq[0] -= 30e6
    freq[-1] -= 90e6
    assert measure.kvco_ratio(VTUNE, freq) == pytest.approx(1.0)


def test_folded_curve_has_no_finite_ratio():
    freq = 1.3e9 - 100e6 * (VTUNE - 0.9) ** 2
    assert measure.kvco_ratio(VTUNE, freq) == math.inf


def test_kvco_at_a_point():
    freq = 1.3e9 - 60e6 * VTUNE - 20e6 * VTUNE ** 2
    assert measure.kvco_at(VTUNE, freq, 0.9) == pytest.approx(60e6 + 40e6 * 0.9, rel=1e-9)


def test_missing_frequency_fails():
    freq = 1.3e9 - 100e6 * VTUNE
    freq[4] = math.nan
    with pytest.raises(MeasureError):
        measure.kvco_ratio(VTUNE, freq)
    with pytest.raises(MeasureError):
        measure.kvco_ratio(VTUNE[::-1], freq)
    with pytest.raises(MeasureError):
        measure.kvco(VTUNE[:2], freq[:2])
    with pytest.raises(MeasureError):
        measure.kvco_at(VTUNE, freq[:-1], 0.9)


def test_sign_errors_of_a_known_curve():
    freq = quadratic(GRID)
    assert measure.sign_errors(GRID, freq) == 0
    freq[1] = freq[0] + 2e6
    freq[9] = freq[8]
    assert measure.sign_errors(GRID, freq) == 2


def test_sign_errors_of_a_step_in_both_orders():
    assert measure.sign_errors([0.3, 0.4], [1.20e9, 1.21e9]) == 1
    assert measure.sign_errors([0.3, 0.4], [1.21e9, 1.20e9]) == 0
    freq = quadratic(GRID)
    freq[-1] = freq[-2] + 1e6
    assert measure.sign_errors(GRID, freq) == 1


def test_sign_errors_of_garbled_curves_fail():
    freq = quadratic(GRID)
    with pytest.raises(MeasureError):
        measure.sign_errors(GRID[::-1], freq)
    with pytest.raises(MeasureError):
        measure.sign_errors(GRID, freq[:-1])
    freq[3] = math.nan
    with pytest.raises(MeasureError):
        measure.sign_errors(GRID, freq)


# ----------------------------------------------------------------------------
# Band sets
# ----------------------------------------------------------------------------

def test_coverage_and_overlap():
    bands = [(1.30e9, 1.45e9), (1.25e9, 1.36e9), (1.12e9, 1.26e9), (0.90e9, 1.10e9)]
    assert measure.coverage(bands) == (0.90e9, 1.45e9)
    # pairs: 1.36-1.30, 1.26-1.25, 1.10-1.12
    assert measure.overlap(bands, 0.95e9, 1.35e9) == pytest.approx(-20e6)


def test_overlap_in_both_orders():
    small_first = [(1.30e9, 1.45e9), (1.25e9, 1.31e9), (1.10e9, 1.29e9)]
    small_last = [(1.30e9, 1.45e9), (1.25e9, 1.39e9), (1.10e9, 1.26e9)]
    assert measure.overlap(small_first, 0.95e9, 1.35e9) == pytest.approx(10e6)
    assert measure.overlap(small_last, 0.95e9, 1.35e9) == pytest.approx(10e6)


def test_overlap_keeps_to_serving_bands():
    bands = [(1.50e9, 1.60e9), (1.30e9, 1.45e9), (1.25e9, 1.36e9), (0.80e9, 0.90e9)]
    assert measure.serving(bands, 0.95e9, 1.35e9) == [1, 2]
    assert measure.overlap(bands, 0.95e9, 1.35e9) == pytest.approx(60e6)


def test_band_order_is_checked():
    with pytest.raises(MeasureError):
        measure.overlap([(1.0e9, 1.1e9), (1.2e9, 1.3e9)], 0.95e9, 1.35e9)


def test_spread_in_both_orders():
    assert measure.spread([30e6, 90e6, 60e6]) == pytest.approx(3.0)
    assert measure.spread([90e6, 30e6]) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.spread([30e6, math.nan])


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_read_columns_of_a_written_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0  1.0\n 1e-9 -1.0\n 2e-9  1.0\n")
    time, value = measure.read_columns(path, 2)
    assert list(value) == [1.0, -1.0, 1.0]


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "garbled_wave.txt", 2)
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "short_row_wave.txt", 2)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.txt", 2)


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def test_average_of_uneven_steps():
    time = numpy.array([0.0, 1.0, 3.0, 4.0])
    value = numpy.array([2.0, 2.0, 4.0, 4.0])
    # 2 for 1 s, ramp 2 to 4 for 2 s, 4 for 1 s
    assert measure.average(time, value) == pytest.approx((2 + 6 + 4) / 4)
    assert measure.average(time, value, start=3.0) == pytest.approx(4.0)


def test_average_needs_a_window():
    with pytest.raises(MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], start=2.0)


# ----------------------------------------------------------------------------
# Tank and phase noise
# ----------------------------------------------------------------------------

def parallel_rlc(freq, resistance=400.0, inductance=5e-9, capacitance=3.24e-12):
    omega = 2 * math.pi * freq
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    return numpy.abs(1 / admittance)


def test_resonance_of_a_parallel_rlc():
    freq = numpy.linspace(0.8e9, 1.8e9, 4001)
    f0 = 1 / (2 * math.pi * math.sqrt(5e-9 * 3.24e-12))
    centre, peak, quality = measure.resonance(freq, parallel_rlc(freq))
    assert centre == pytest.approx(f0, rel=1e-3)
    assert peak == pytest.approx(400.0, rel=1e-3)
    assert quality == pytest.approx(400.0 / (2 * math.pi * f0 * 5e-9), rel=2e-3)


def test_resonance_needs_both_sides():
    freq = numpy.linspace(1.0e9, 1.25e9, 101)
    with pytest.raises(MeasureError):
        measure.resonance(freq, parallel_rlc(freq))


def test_leeson_known_value():
    # 4 F k T R / V0^2 * (f0 / (2 Q df))^2 with F = 1, R = 400, V0 = 1, Q = 10
    expected = 10 * math.log10(4 * 1.380649e-23 * 300 * 400 * (1.25e9 / (2 * 10 * 1e6)) ** 2)
    assert measure.leeson(1e6, 1.25e9, 10, 400, 1.0, 1.0, 300) == pytest.approx(expected, abs=1e-9)
    # doubling the noise factor costs 3 dB, doubling the offset gains 6 dB
    base = measure.leeson(1e6, 1.25e9, 10, 400, 1.0, 1.0, 300)
    assert measure.leeson(1e6, 1.25e9, 10, 400, 1.0, 2.0, 300) - base == pytest.approx(3.0103, abs=1e-3)
    assert measure.leeson(2e6, 1.25e9, 10, 400, 1.0, 1.0, 300) - base == pytest.approx(-6.0206, abs=1e-3)


def test_leeson_rejects_missing_figures():
    with pytest.raises(MeasureError):
        measure.leeson(1e6, 1.25e9, math.nan, 400, 1.0, 1.0, 300)
    with pytest.raises(MeasureError):
        measure.leeson(1e6, 1.25e9, 10, 400, 0.0, 1.0, 300)


# ----------------------------------------------------------------------------
# Envelope during the search
# ----------------------------------------------------------------------------

def dipping_sine(dip_at, length=60e-9, step=2e-12):
    # 1 V peak at 1.25 GHz, down to 0.2 V for 4 ns from dip_at
    time = numpy.arange(0, length, step)
    amplitude = numpy.where((time >= dip_at) & (time < dip_at + 4e-9), 0.2, 1.0)
    return time, amplitude * numpy.sin(2 * math.pi * 1.25e9 * time)


def test_window_peaks_find_the_dip_in_both_orders():
    for dip_at in (12e-9, 44e-9):
        time, value = dipping_sine(dip_at)
        ends, peaks = measure.window_peaks(time, value, 4e-9, 56e-9, 2e-9)
        assert peaks.min() == pytest.approx(0.2, rel=2e-3)
        assert peaks.max() == pytest.approx(1.0, rel=2e-3)
        assert ends[numpy.argmin(peaks)] == pytest.approx(dip_at + 2e-9, abs=2.1e-9)


def test_window_peaks_are_half_the_swing():
    time, value = sine(1.25e9, amplitude=0.45)
    _, peaks = measure.window_peaks(time, value + 0.9, 2e-9, 18e-9, 2e-9)
    assert numpy.allclose(peaks, 0.45, rtol=2e-3)


def test_window_peaks_need_a_window():
    time, value = sine(1.25e9)
    with pytest.raises(MeasureError):
        measure.window_peaks(time, value, 10e-9, 10e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.window_peaks(time, value, 30e-9, 40e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.window_peaks(time, value[:-1], 2e-9, 18e-9, 2e-9)
    with pytest.raises(MeasureError):
        measure.window_peaks(time, value, 2e-9, 5e-9, 2e-9)


# ----------------------------------------------------------------------------
# Settling of bias lines
# ----------------------------------------------------------------------------

def test_period_means_remove_the_clock():
    time = numpy.arange(0, 20e-9, 1e-12)
    ramp = 0.8 + 0.01 * time / 20e-9
    value = ramp + 0.3 * numpy.sin(2 * math.pi * 1e9 * time)
    edges = measure.crossings(time, numpy.sin(2 * math.pi * 1e9 * time))
    middles, means = measure.period_means(time, value, edges)
    assert numpy.allclose(means, 0.8 + 0.01 * middles / 20e-9, atol=2e-5)


def test_period_means_reject_bad_edges():
    time = numpy.linspace(0, 10, 101)
    value = numpy.ones_like(time)
    with pytest.raises(MeasureError):
        measure.period_means(time, value, [2.0])
    with pytest.raises(MeasureError):
        measure.period_means(time, value, [3.0, 2.0, 4.0])
    with pytest.raises(MeasureError):
        measure.period_means(time, value, [2.0, 11.0])
    with pytest.raises(MeasureError):
        measure.period_means(time, value[:-1], [2.0, 4.0])


def exponential(rise=True, tau=10e-9, final=0.9):
    time = numpy.linspace(0, 200e-9, 20001)
    start = 0.0 if rise else 1.8
    return time, final + (start - final) * numpy.exp(-time / tau)


def test_settle_within_of_an_exponential_in_both_directions():
    # from 0 V: 0.9 exp(-t/tau) = 0.018 at tau ln 50; from 1.8 V the same
    for rise in (True, False):
        time, level = exponential(rise)
        assert measure.settle_within(time, level, 0.0, 0.9) == pytest.approx(10e-9 * math.log(50), rel=1e-3)
        assert measure.settle_within(time, level, 20e-9, 0.9) == pytest.approx(10e-9 * math.log(50) - 20e-9, rel=1e-3)
    assert measure.settle_within(time, level, 50e-9, 0.9) == 0.0


def test_settle_within_waits_for_a_late_excursion():
    time, level = exponential()
    level = level + numpy.where((time > 120e-9) & (time < 121e-9), 0.1, 0.0)
    assert measure.settle_within(time, level, 0.0, 0.9) == pytest.approx(121e-9, abs=2e-11)


def test_settle_within_fails_on_an_unsettled_level():
    time, level = exponential(tau=100e-9)
    with pytest.raises(MeasureError):
        measure.settle_within(time, level, 0.0, 0.9)
    with pytest.raises(MeasureError):
        measure.settle_within(time, level, 0.0, 0.0)
    with pytest.raises(MeasureError):
        measure.settle_within(time, level, 300e-9, 0.9)
    level[5] = math.nan
    with pytest.raises(MeasureError):
        measure.settle_within(time, level, 0.0, 0.9)


def ringing(first, time=numpy.linspace(0, 100e-9, 10001)):
    # from first towards 0.9 V, ringing at 100 MHz with a 20 ns decay
    return time, 0.9 + (first - 0.9) * numpy.exp(-time / 20e-9) * numpy.cos(2 * math.pi * 100e6 * time)


def test_overshoot_of_ringing_in_both_directions():
    # the decay moves the first peak early, to omega t = pi - atan(1 / (omega tau))
    omega = 2 * math.pi * 100e6
    phase = math.pi - math.atan(1 / (omega * 20e-9))
    expected = -0.9 * math.exp(-phase / omega / 20e-9) * math.cos(phase)
    time, level = ringing(0.0)
    assert measure.overshoot(time, level, 0.0, 0.9) == pytest.approx(expected, rel=1e-3)
    time, level = ringing(1.8)
    assert measure.overshoot(time, level, 0.0, 0.9) == pytest.approx(expected, rel=1e-3)
    time, level = exponential()
    assert measure.overshoot(time, level, 0.0, 0.9) == 0.0


def test_overshoot_needs_a_side():
    time, level = ringing(0.9)
    with pytest.raises(MeasureError):
        measure.overshoot(time, level, 0.0, 0.9)
    with pytest.raises(MeasureError):
        measure.overshoot(time, level[:-1], 0.0, 0.9)


def test_passes_of_ringing():
    # peaks near 0, 5, 10 ... ns; the swing 0.9 exp(-t/20 ns) exceeds 20 mV up to 76 ns
    time, level = ringing(0.0)
    assert measure.passes(time, level, 0.0, 0.9, 0.02) == 15
    assert measure.passes(time, level, 0.0, 0.9, 0.5) == 2
    time, level = exponential()
    assert measure.passes(time, level + 1e-4 * numpy.sin(time * 1e10), 0.0, 0.9, 1e-3) == 0
    with pytest.raises(MeasureError):
        measure.passes(time, level, 0.0, 0.9, 0.0)


# ----------------------------------------------------------------------------
# Slice bias noise
# ----------------------------------------------------------------------------

VARACTOR = """** sch_path: lcvco_var.sch
.subckt lcvco_core a b tail
XM1 a b tail tail sky130_fd_pr__pfet_01v8 L=0.15 W=10
R9 bias9 0 1k
.ends
.subckt lcvco_var tank_p tank_n vtune pbias vdd vss
*.PININFO bias7:I
XRG10P bias10 gate10_p vss sky130_fd_pr__res_high_po W=0.35 L=5.68 mult=1 m=1
XRG2P bias2 gate2_p vss sky130_fd_pr__res_high_po W=0.35 L=1.26
XMB2 bias2 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
XMB1 vdd pbias
+ BIAS1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5
R1 biasx bias_p 1k
.ends
"""


def test_slice_biases_of_a_subcircuit():
    assert measure.slice_biases(VARACTOR) == ["bias1", "bias2", "bias10"]


def test_slice_biases_need_the_subcircuit():
    with pytest.raises(MeasureError):
        measure.slice_biases(VARACTOR.replace("lcvco_var", "lcvco_other"))
    with pytest.raises(MeasureError):
        measure.slice_biases(VARACTOR.replace(".ends\n", "", 2)[:-1])
    with pytest.raises(MeasureError):
        measure.slice_biases(".subckt lcvco_var a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(MeasureError):
        measure.slice_biases(VARACTOR + VARACTOR)


def test_slice_gates_of_a_subcircuit():
    assert measure.slice_gates(VARACTOR) == ["gate2_p", "gate10_p"]
    with pytest.raises(MeasureError):
        measure.slice_gates(".subckt lcvco_var a b\nR1 a gate1_n 1k\n.ends\n")


def test_bias_gain_sign_and_size():
    assert measure.bias_gain(1.250e9, 1.248e9, 0.40, 0.42) == pytest.approx(-100e6)
    assert measure.bias_gain(1.248e9, 1.250e9, 0.42, 0.40) == pytest.approx(-100e6)
    with pytest.raises(MeasureError):
        measure.bias_gain(1.250e9, 1.248e9, 0.40, 0.4005)
    with pytest.raises(MeasureError):
        measure.bias_gain(1.250e9, math.nan, 0.40, 0.42)


def test_fm_noise_of_a_known_deviation():
    # 100 MHz/V times 10 nV/rtHz is 1 Hz/rtHz; at 1 MHz, 1 / (2e12) is -123.01 dB
    assert measure.fm_noise(100e6, 10e-9, 1e6) == pytest.approx(-123.0103, abs=1e-3)
    assert measure.fm_noise(-100e6, 10e-9, 1e6) == pytest.approx(-123.0103, abs=1e-3)
    assert measure.fm_noise(200e6, 10e-9, 1e6) - measure.fm_noise(100e6, 10e-9, 1e6) == pytest.approx(6.0206, abs=1e-3)
    assert measure.fm_noise(100e6, 10e-9, 2e6) - measure.fm_noise(100e6, 10e-9, 1e6) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.fm_noise(0.0, 10e-9, 1e6)
    with pytest.raises(MeasureError):
        measure.fm_noise(100e6, math.nan, 1e6)


def test_power_sum_of_levels():
    assert measure.power_sum([-120.0, -120.0]) == pytest.approx(-116.9897, abs=1e-3)
    assert measure.power_sum([-126.0, -130.0]) == pytest.approx(measure.power_sum([-130.0, -126.0]))
    assert measure.power_sum([-126.0, -130.0]) == pytest.approx(-124.5449, abs=1e-3)
    with pytest.raises(MeasureError):
        measure.power_sum([])
    with pytest.raises(MeasureError):
        measure.power_sum([-120.0, math.nan])


# ----------------------------------------------------------------------------
# Phase noise bench
# ----------------------------------------------------------------------------

def test_reads_one_logged_figure():
    log = "Note: noise\nitail_a = 4.0285e-03\nbias1_density = 2.3e-08\n"
    assert measure.logged(log, "itail_a") == pytest.approx(4.0285e-3)
    assert measure.logged(log, "bias1_density") == pytest.approx(2.3e-8)


def test_logged_fails_on_missing_or_garbled_figures():
    with pytest.raises(MeasureError):
        measure.logged("itail_a = 4e-3\n", "bias1_density")
    with pytest.raises(MeasureError):
        measure.logged("itail_a = 4e-3\nitail_a = 5e-3\n", "itail_a")
    with pytest.raises(MeasureError):
        measure.logged("itail_a = four\n", "itail_a")
    with pytest.raises(MeasureError):
        measure.logged("itail_a = nan\n", "itail_a")


def test_pn_decks_reach_every_bias_node():
    corner = type("Corner", (), {"header": "header.spice", "netlist": "cells.spice"})()
    deck = pn.small_signal_deck(corner, ["bias1", "bias2"])
    assert "noise v(xvar.bias1) vsupply lin 1 1e+06 1e+06" in deck
    assert 'echo "bias2_density = $&density"' in deck
    deck = pn.transient_deck(corner, "pn bias2_low", ["bias1", "bias2"], 0.9, "bias2", -5e-6)
    assert "i_inject 0 xdut.xvar.bias2 dc -5e-06" in deck
    assert "wrdata kvco.txt v(tank_p) v(tank_n) v(xdut.xvar.bias1) v(xdut.xvar.bias2)" in deck
    assert "i_inject" not in pn.transient_deck(corner, "pn tune085", ["bias1"], 0.85)
