# ----------------------------------------------------------------------------
# measure.py    waveform and tuning-curve measurements
# ----------------------------------------------------------------------------
"""Figures taken from ngspice waveforms and from swept tuning curves.

Every function raises MeasureError rather than return a number it could not
take, so a bench that calls it fails instead of printing a wrong figure.
"""

import math
import re

import numpy


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    """Columns of an ngspice wrdata file, as arrays of equal length."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words:
                    continue
                if len(words) != columns:
                    raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
                try:
                    rows.append([float(word) for word in words])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return [table[:, index] for index in range(columns)]


def logged(text, name):
    """The one value printed as NAME = VALUE in an ngspice log."""
    found = re.findall(rf"(?m)^{name} = (\S+)$", text)
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} lines of {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name} = {found[0]} is not a number")
    if not numpy.isfinite(value):
        raise MeasureError(f"{name} = {found[0]} is not finite")
    return value


# ----------------------------------------------------------------------------
# Crossings, frequency and swing
# ----------------------------------------------------------------------------

def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be arrays of one length, two or more")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not increase")
    before, after = value[:-1], value[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = numpy.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_rise(time, value, level):
    """First time value rises through level."""
    edges = crossings(time, value, level)
    if edges.size == 0:
        raise MeasureError("the signal never rises through the level")
    return float(edges[0])


def frequency(time, value, start=0.0, level=0.0, periods=4):
    """Mean frequency over the whole periods between rising crossings after start."""
    time = numpy.asarray(time, float)
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising crossings after {start:.3g} s, need {periods + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def peak_to_peak(time, value, start=0.0):
    """Largest minus smallest value after start."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    window = value[time >= start]
    if window.size < 2:
        raise MeasureError(f"no samples after {start:.3g} s")
    return float(window.max() - window.min())


def settle_time(start, envelope_time, envelope, share=0.9):
    """Time from start until a rising envelope first reaches share of its final value."""
    envelope_time, envelope = numpy.asarray(envelope_time, float), numpy.asarray(envelope, float)
    if envelope.size < 2:
        raise MeasureError("an envelope needs two or more points")
    final = envelope[-1]
    if not final > 0:
        raise MeasureError("the envelope never rises")
    reached = numpy.nonzero(envelope >= share * final)[0]
    return float(envelope_time[reached[0]] - start)


def envelope(time, value, period):
    """Peak-to-peak of value in consecutive windows of one period: (window ends, amplitudes)."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if not period > 0:
        raise MeasureError("the period must be positive")
    ends, amplitudes = [], []
    start = time[0]
    while start + period <= time[-1]:
        window = value[(time >= start) & (time <= start + period)]
        if window.size >= 2:
            ends.append(start + period)
            amplitudes.append(window.max() - window.min())
        start += period
    if len(ends) < 2:
        raise MeasureError("the run is shorter than two periods")
    return numpy.array(ends), numpy.array(amplitudes)


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def _curve(vtune, freq):
    vtune, freq = numpy.asarray(vtune, float), numpy.asarray(freq, float)
    if vtune.shape != freq.shape or vtune.size < 2:
        raise MeasureError("a tuning curve needs two or more points of tuning and frequency")
    if numpy.any(numpy.diff(vtune) <= 0):
        raise MeasureError("tuning voltages must increase")
    if not numpy.all(numpy.isfinite(freq)) or numpy.any(freq <= 0):
        raise MeasureError("a frequency is missing or not positive")
    return vtune, freq


def _inner(vtune, point):
    """Index of a tuning point that has a neighbour on each side."""
    found = numpy.nonzero(numpy.abs(vtune - point) < 1e-6)[0]
    if found.size == 0:
        raise MeasureError(f"{point} V is not a tuning point of the curve")
    index = int(found[0])
    if index == 0 or index == vtune.size - 1:
        raise MeasureError(f"{point} V has no tuning point on one side")
    return index


def kvco(vtune, freq):
    """Gain in Hz/V at every tuning point with a neighbour on each side.

    The chords on either side are weighted by the far step, which is the
    derivative of the quadratic through the three points even when the steps
    differ, so the gain belongs to the point itself.
    """
    vtune, freq = _curve(vtune, freq)
    if vtune.size < 3:
        raise MeasureError("a gain at a tuning point needs three or more points")
    step = numpy.diff(vtune)
    chord = numpy.diff(freq) / step
    below, above = step[:-1], step[1:]
    return vtune[1:-1], (above * chord[:-1] + below * chord[1:]) / (below + above)


def kvco_ratio(vtune, freq, low=0.5, high=1.3):
    """Largest over smallest gain magnitude at the tuning points from low to high.

    Both ends must be tuning points with a neighbour outside the window. A
    gain that is zero or changes sign inside the window gives infinity,
    because such a band has a flat or folded tuning curve there.
    """
    vtune, freq = _curve(vtune, freq)
    first, last = _inner(vtune, low), _inner(vtune, high)
    if last - first < 2:
        raise MeasureError(f"fewer than three tuning points from {low} to {high} V")
    _, gain = kvco(vtune, freq)
    gain = gain[first - 1:last]
    if numpy.any(gain == 0) or abs(numpy.sign(gain).sum()) != gain.size:
        return math.inf
    magnitude = numpy.abs(gain)
    return float(magnitude.max() / magnitude.min())


def kvco_at(vtune, freq, point):
    """Gain magnitude at one tuning point."""
    vtune, freq = _curve(vtune, freq)
    index = _inner(vtune, point)
    _, gain = kvco(vtune, freq)
    return float(abs(gain[index - 1]))


def sign_errors(vtune, freq):
    """Steps between adjacent tuning points whose frequency does not fall."""
    vtune, freq = _curve(vtune, freq)
    return int(numpy.count_nonzero(numpy.diff(freq) >= 0))


def frequency_at(vtune, freq, point):
    vtune, freq = _curve(vtune, freq)
    if not vtune[0] <= point <= vtune[-1]:
        raise MeasureError(f"{point} V lies outside the curve")
    return float(numpy.interp(point, vtune, freq))


# ----------------------------------------------------------------------------
# Band sets
# ----------------------------------------------------------------------------

def _ranges(bands):
    if len(bands) < 2:
        raise MeasureError("a band set needs two or more bands")
    ranges = []
    for code, (low, high) in enumerate(bands):
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low <= high):
            raise MeasureError(f"band {code}: range {low}, {high} is not a frequency range")
        ranges.append((float(low), float(high)))
    return ranges


def coverage(bands):
    """Lowest and highest frequency of the union of bands."""
    ranges = _ranges(bands)
    return min(low for low, _ in ranges), max(high for _, high in ranges)


def serving(bands, low, high):
    """Codes of the bands whose range meets low to high."""
    return [code for code, (bottom, top) in enumerate(_ranges(bands)) if top >= low and bottom <= high]


def overlap(bands, low, high):
    """Least overlap of adjacent bands among those serving low to high.

    bands[code] is (lowest, highest) frequency, and a higher code is a lower
    band. A gap between adjacent bands is a negative overlap.
    """
    ranges = _ranges(bands)
    codes = serving(bands, low, high)
    if len(codes) < 2:
        raise MeasureError(f"fewer than two bands serve {low:.4g} to {high:.4g}")
    least = math.inf
    for code in codes[:-1]:
        upper, lower = ranges[code], ranges[code + 1]
        if lower[1] > upper[1] or lower[0] > upper[0]:
            raise MeasureError(f"band {code + 1} lies above band {code}")
        least = min(least, lower[1] - upper[0])
    return least


def spread(gains):
    """Largest over smallest of a set of gain magnitudes."""
    magnitude = numpy.abs(numpy.asarray(gains, float))
    if magnitude.size < 1 or not numpy.all(numpy.isfinite(magnitude)):
        raise MeasureError("a gain is missing")
    if numpy.any(magnitude == 0):
        return math.inf
    return float(magnitude.max() / magnitude.min())


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def average(time, value, start=0.0):
    """Time-weighted mean of value after start, by the trapezoid rule."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    keep = time >= start
    time, value = time[keep], value[keep]
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError(f"no window after {start:.3g} s")
    return float(numpy.sum((value[1:] + value[:-1]) / 2 * numpy.diff(time)) / (time[-1] - time[0]))


# ----------------------------------------------------------------------------
# Tank and phase noise
# ----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23


def resonance(freq, impedance):
    """Peak frequency, peak impedance and Q from the half-power points of |Z|."""
    freq, impedance = numpy.asarray(freq, float), numpy.abs(numpy.asarray(impedance, float))
    if freq.shape != impedance.shape or freq.size < 5 or numpy.any(numpy.diff(freq) <= 0):
        raise MeasureError("a resonance needs five or more points of increasing frequency")
    peak = int(numpy.argmax(impedance))
    half = impedance[peak] / math.sqrt(2)
    below = numpy.nonzero(impedance[:peak] < half)[0]
    above = numpy.nonzero(impedance[peak:] < half)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach both half-power points")
    low_index, high_index = below[-1], peak + above[0]
    low = numpy.interp(half, impedance[low_index:low_index + 2], freq[low_index:low_index + 2])
    high = numpy.interp(half, impedance[high_index - 1:high_index + 1][::-1], freq[high_index - 1:high_index + 1][::-1])
    return float(freq[peak]), float(impedance[peak]), float(freq[peak] / (high - low))


def leeson(offset, carrier, quality, resistance, amplitude, noise_factor, kelvin):
    """Single-sideband phase noise in dBc/Hz, far from the carrier.

    resistance is the differential parallel tank resistance and amplitude the
    differential peak voltage across it.
    """
    for name, value in (("offset", offset), ("carrier", carrier), ("quality", quality), ("resistance", resistance),
                        ("amplitude", amplitude), ("noise_factor", noise_factor), ("kelvin", kelvin)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value}")
    power = amplitude ** 2 / (2 * resistance)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * kelvin / power * (carrier / (2 * quality * offset)) ** 2)


# ----------------------------------------------------------------------------
# Envelope during the search
# ----------------------------------------------------------------------------

def window_peaks(time, value, start, stop, period):
    """Half the peak-to-peak of value in windows of one period from start to stop: (window ends, peaks)."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.shape != value.shape:
        raise MeasureError("time and value must be arrays of one length")
    if not stop > start:
        raise MeasureError(f"the window {start:.3g} to {stop:.3g} s is empty")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"no samples between {start:.3g} and {stop:.3g} s")
    ends, swings = envelope(time[keep], value[keep], period)
    return ends, swings / 2


# ----------------------------------------------------------------------------
# Settling of bias lines
# ----------------------------------------------------------------------------

def period_means(time, value, edges):
    """Mean of value between consecutive edges: (interval midpoints, means)."""
    time, value, edges = numpy.asarray(time, float), numpy.asarray(value, float), numpy.asarray(edges, float)
    if time.shape != value.shape or time.size < 2 or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time and value must be arrays of one length, with time increasing")
    if edges.size < 2 or numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError("two or more increasing edges are needed")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("an edge lies outside the waveform")
    area = numpy.concatenate([[0.0], numpy.cumsum((value[1:] + value[:-1]) / 2 * numpy.diff(time))])
    at_edges = numpy.interp(edges, time, area)
    return (edges[:-1] + edges[1:]) / 2, numpy.diff(at_edges) / numpy.diff(edges)


def _level(time, level, start, final):
    time, level = numpy.asarray(time, float), numpy.asarray(level, float)
    if time.shape != level.shape or time.size < 2 or numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time and level must be arrays of one length, with time increasing")
    if not numpy.all(numpy.isfinite(level)) or not math.isfinite(final):
        raise MeasureError("a level is not finite")
    if numpy.count_nonzero(time >= start) < 2:
        raise MeasureError(f"fewer than two samples after {start:.3g} s")
    return time, level


def settle_within(time, level, start, final, share=0.02):
    """Time from start until level stays within share of final, by interpolation."""
    time, level = _level(time, level, start, final)
    band = share * abs(final)
    if not band > 0:
        raise MeasureError("the final level must not be zero")
    error = numpy.abs(level - final)
    if error[-1] > band:
        raise MeasureError(f"the level ends {error[-1]:.3g} from its final value, outside {band:.3g}")
    outside = numpy.nonzero((error > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    share_of_step = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + share_of_step * (time[last + 1] - time[last]) - start)


def overshoot(time, level, start, final):
    """Largest excursion of level past final after start, on the side away from its first sample.

    A level that never passes final gives zero.
    """
    time, level = _level(time, level, start, final)
    after = level[time >= start]
    if level[0] == final:
        raise MeasureError("the level starts at its final value, so it has no side to overshoot from")
    beyond = after - final if level[0] < final else final - after
    return float(max(0.0, beyond.max()))


def passes(time, level, start, final, band):
    """Times level passes from more than band below final to more than band above it, or back, after start."""
    time, level = _level(time, level, start, final)
    if not band > 0:
        raise MeasureError("the band must be positive")
    error = level[time >= start] - final
    sides = numpy.sign(error[numpy.abs(error) > band])
    return int(numpy.count_nonzero(numpy.diff(sides)))


# ----------------------------------------------------------------------------
# Slice bias noise
# ----------------------------------------------------------------------------

def subcircuit_nets(netlist, pattern, cell="lcvco_var"):
    """Nets of a subcircuit whose whole name matches pattern, in order of its first number group."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside or found:
                raise MeasureError(f"two subcircuits {cell}")
            inside = True
            continue
        if inside and keyword.startswith(".ends"):
            inside = False
            continue
        if inside:
            for word in words[1:]:
                match = re.fullmatch(pattern, word, re.IGNORECASE)
                if match:
                    found[word.lower()] = int(match.group(1))
    if inside:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    if not found:
        raise MeasureError(f"no subcircuit {cell} with nets matching {pattern}")
    return sorted(found, key=found.get)


def slice_biases(netlist, cell="lcvco_var"):
    """Nets named bias followed by digits inside a subcircuit, in order of their number."""
    return subcircuit_nets(netlist, r"bias(\d+)", cell)


def slice_gates(netlist, cell="lcvco_var"):
    """Gate nets of the AC-coupled slices on the tank_p side (gate1_p, gate2_p and so on)."""
    return subcircuit_nets(netlist, r"gate(\d+)_p", cell)


def bias_gain(freq_low, freq_high, level_low, level_high, least_step=1e-3):
    """Frequency change over the change of a node's level, in Hz/V; the node must move by least_step."""
    for name, value in (("freq_low", freq_low), ("freq_high", freq_high), ("level_low", level_low),
                        ("level_high", level_high)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    step = level_high - level_low
    if abs(step) < least_step:
        raise MeasureError(f"the node moved {step * 1e3:.3g} mV, less than {least_step * 1e3:.3g} mV")
    return (freq_high - freq_low) / step


def fm_noise(gain, density, offset):
    """Phase noise in dBc/Hz from a node's noise density (V/rtHz) through a gain in Hz/V, at offset."""
    for name, value in (("gain", abs(gain)), ("density", density), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value}")
    return 10 * math.log10((gain * density) ** 2 / (2 * offset ** 2))


def power_sum(levels):
    """Sum of levels in dB, taken as powers."""
    levels = numpy.asarray(levels, float)
    if levels.size < 1 or not numpy.all(numpy.isfinite(levels)):
        raise MeasureError("a level is missing")
    return float(10 * numpy.log10(numpy.sum(10 ** (levels / 10))))
