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


def test_kvco_sign_and_size():
    freq = 1.3e9 - 100e6 * VTUNE
    middle, gain = measure.kvco(VTUNE, freq)
    assert numpy.allclose(gain, -100e6)
    assert middle[0] == pytest.approx(0.35)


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
    assert measure.kvco_at(VTUNE, freq, 0.9) == pytest.approx(60e6 + 40e6 * 0.9, rel=1e-3)


def test_missing_frequency_fails():
    freq = 1.3e9 - 100e6 * VTUNE
    freq[4] = math.nan
    with pytest.raises(MeasureError):
        measure.kvco_ratio(VTUNE, freq)
    with pytest.raises(MeasureError):
        measure.kvco_ratio(VTUNE[::-1], freq)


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
