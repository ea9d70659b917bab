# ------------------------------------------------------------------------
# measure.py  figures read from simulated waveforms
# ------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold the figure asked for."""


# ------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------

def read_rows(path, count, minimum=1):
    """The rows of numbers in a data file, exactly count to a row and at least minimum rows."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != count:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < minimum:
        raise MeasureError(f"{path}: {len(rows)} rows, expected at least {minimum}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def read_columns(path, count):
    """The numeric columns of an ngspice wrdata file, which must have exactly count columns."""
    return read_rows(path, count, minimum=2).T


def read_complex(path, vectors):
    """Frequency and one complex array per vector from `wrdata` of complex AC vectors."""
    columns = read_columns(path, 3 * vectors)
    return columns[0], [columns[3 * index + 1] + 1j * columns[3 * index + 2] for index in range(vectors)]


def read_operating_point(path):
    """{vector: value} of an ngspice ASCII raw file that holds one operating point."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file") from error
    if points != 1:
        raise MeasureError(f"{path}: {points} points, expected one operating point")
    names = [line.split()[1] for line in lines[start:start + count]]
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1 or len(names) != count:
        raise MeasureError(f"{path}: {len(words) - 1} values for {count} vectors")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, values))


# ------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------

def _crossing(x, y, level, rising):
    """First x where y crosses level in the given direction, interpolated on log x."""
    for index in range(1, len(y)):
        before, after = y[index - 1] - level, y[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            return math.exp(math.log(x[index - 1]) + share * (math.log(x[index]) - math.log(x[index - 1])))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def pole_3db(freq, gain):
    """-3 dB frequency of a low-pass response, referred to its gain at the lowest frequency."""
    db = 20 * np.log10(np.abs(gain))
    return _crossing(freq, db, db[0] - 10 * math.log10(2), rising=False)


def pole_3db_highpass(freq, gain):
    """-3 dB frequency of a high-pass response, referred to its gain at the highest frequency."""
    db = 20 * np.log10(np.abs(gain))
    return _crossing(freq, db, db[-1] - 10 * math.log10(2), rising=True)


def gain_at(freq, gain, at):
    """Complex gain at one frequency, interpolated on log frequency."""
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    log_f = np.log(freq)
    magnitude = np.interp(math.log(at), log_f, np.log(np.abs(gain)))
    phase = np.interp(math.log(at), log_f, np.unwrap(np.angle(gain)))
    return math.exp(magnitude) * complex(math.cos(phase), math.sin(phase))


def slope_db_per_decade(freq, gain, low, high):
    """Average slope of |gain| between two frequencies."""
    rise = 20 * math.log10(abs(gain_at(freq, gain, high)) / abs(gain_at(freq, gain, low)))
    return rise / math.log10(high / low)


def phase_crossing(freq, gain, degrees):
    """First frequency at which the unwrapped phase falls through the given angle.

    The phase is taken in [0, 360) at the lowest frequency."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.floor(phase[0] / 360)
    return _crossing(freq, phase, degrees, rising=False)


def loop_margin(freq, loop_gain, known_negative=False):
    """Unity-gain frequency and phase margin of a loop gain T (negative feedback has T near 0 degrees).

    A loop broken beside an outer loop can cross unity more than once: the
    unity-gain frequency is the highest crossing and the margin the worst
    of all crossings."""
    magnitude = np.log(np.abs(loop_gain))
    phase = np.degrees(np.angle(loop_gain))
    if not known_negative and magnitude[0] > 0 and abs(phase[0]) > 90:
        raise MeasureError("the loop is positive feedback at the lowest frequency")
    crossings, margins = [], []
    for index in range(1, len(freq)):
        if (magnitude[index - 1] > 0) != (magnitude[index] > 0):
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            log_f = math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1]))
            turn = loop_gain[index] / loop_gain[index - 1]
            angle = phase[index - 1] + share * math.degrees(math.atan2(turn.imag, turn.real))
            crossings.append(math.exp(log_f))
            margins.append(180 - abs((angle + 180) % 360 - 180))
    if not crossings:
        raise MeasureError("the loop gain never crosses unity")
    return crossings[-1], min(margins)


FOLLOWER_TOLERANCE = 0.05


def loop_from_closed(closed):
    """Loop gain T of a unity-gain feedback circuit from its closed-loop gain H = g T/(1 + T).

    g, the ratio of the input's weight to the feedback's, is taken as |H| at
    the lowest frequency, where T is large. H must start near +1 there,
    which is what shows the loop to be negative feedback."""
    closed = np.asarray(closed)
    start = closed[0]
    if abs(abs(start) - 1) > FOLLOWER_TOLERANCE or abs(math.degrees(math.atan2(start.imag, start.real))) > 10:
        raise MeasureError(f"closed-loop gain {abs(start):.3f} at {math.degrees(math.atan2(start.imag, start.real)):.1f} degrees is no follower's")
    normal = closed / abs(start)
    if np.any(normal == 1):
        raise MeasureError("a closed-loop gain of exactly 1 leaves the loop gain undefined")
    return normal / (1 - normal)


# ------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------

def average(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def settle_time(time, value, start, final, band):
    """Time from start until value stays within band of final to the end of the record."""
    after = time >= start
    outside = np.nonzero(np.abs(value[after] - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    times = time[after]
    if last == len(times) - 1:
        raise MeasureError("the waveform has not settled by the end of the record")
    return float(times[last + 1] - start)


def harmonics(time, value, fundamental, cycles, count=5):
    """Amplitudes of harmonics 1..count over the last whole cycles of a record."""
    period = 1.0 / fundamental
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise MeasureError("the record is shorter than the cycles asked for")
    samples = 64 * count * cycles
    grid = start + np.arange(samples) * (cycles * period / samples)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / samples
    return np.abs(spectrum[[cycles * order for order in range(1, count + 1)]])


def distortion_dbc(amplitudes):
    """THD, HD2 and HD3 in dBc from harmonic amplitudes (fundamental first)."""
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    thd = math.sqrt(float(np.sum(np.square(amplitudes[1:])))) / fundamental
    return tuple(20 * math.log10(max(part, 1e-12)) for part in (thd, amplitudes[1] / fundamental, amplitudes[2] / fundamental))


def worst(values, key=abs):
    """The value of largest key, whatever the order of the values."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=key)
