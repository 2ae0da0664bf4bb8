"""Figures taken from the benches' waveforms: ring frequency, settling and the box coefficient."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETTLE_TOLERANCE = 0.005  # amplitude change per period that opens the window
MIN_AMPLITUDE = 0.02  # V, differential; below this the ring counts as stopped
STOPPED_PPM = 1e6  # box coefficient printed when the ring stops at 27 C
TEMPCO_TEMPS = (0, 20, 27, 40, 60, 80, 100, 120)
TEMPCO_PERIODS = 8


class MeasureError(ValueError):
    pass


@dataclass
class Window:
    freq: float  # Hz, 0 for a stopped ring
    start: float = math.nan
    stop: float = math.nan
    periods: int = 0
    amplitude: float = 0.0


# WAVEFORMS
def read_waveform(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {missing} in {header}")
    rows = [line.split() for line in lines[1:]]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in columns}


# CROSSINGS
def rising_crossings(time, signal, level=0.0):
    """Times at which signal rises through level, by linear interpolation."""
    above = np.asarray(signal) > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    before, after = signal[index] - level, signal[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * (-before) / (after - before)


def period_amplitudes(time, signal, crossings):
    """Peak-to-peak of signal over each period between successive crossings."""
    amplitudes = []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time <= stop)
        amplitudes.append(float(signal[inside].max() - signal[inside].min()))
    return np.array(amplitudes)


# SETTLE RULE
def settled_window(time, signal, periods, after=0.0, tolerance=SETTLE_TOLERANCE,
                   min_amplitude=MIN_AMPLITUDE):
    """Frequency over the first `periods` periods after the amplitude has settled.

    A ring whose last period swings less than min_amplitude, or that has too few
    crossings for one period, is stopped and gives 0. A ring that still swings but
    never settles within the run is an error.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if periods < 1:
        raise MeasureError("the window needs at least one period")
    keep = time >= after
    time, signal = time[keep], signal[keep]
    crossings = rising_crossings(time, signal)
    if len(crossings) < 3:
        return Window(freq=0.0)
    amplitudes = period_amplitudes(time, signal, crossings)
    if amplitudes[-1] < min_amplitude:
        return Window(freq=0.0, amplitude=float(amplitudes[-1]))
    change = np.abs(np.diff(amplitudes)) / amplitudes[1:]
    quiet = np.nonzero(change < tolerance)[0]
    if len(quiet) == 0 or quiet[0] + 1 + periods >= len(crossings):
        last = f"{change[-1]:.2%}" if len(change) else "none"
        raise MeasureError(f"the amplitude never settled to {tolerance:.1%} a period with "
                           f"{periods} periods left (last change {last})")
    first = quiet[0] + 1
    start, stop = crossings[first], crossings[first + periods]
    return Window(freq=periods / (stop - start), start=float(start), stop=float(stop),
                  periods=periods, amplitude=float(amplitudes[first]))


# TAP PHASE
def phase_error(time, taps, start, stop):
    """Worst deviation from 60 degrees of the spacings between the six taps' rising crossings.

    Each tap crosses its own mid-level (the mean of its maximum and minimum within
    start to stop). Every period of the window is taken, six spacings to a period, the
    last one wrapping to the next crossing of the first tap.
    """
    if len(taps) != 6:
        raise MeasureError(f"phase error needs six taps, not {len(taps)}")
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError("the window holds no samples")
    crossings = []
    for tap in taps:
        tap = np.asarray(tap, dtype=float)
        middle = 0.5 * (tap[inside].max() + tap[inside].min())
        found = rising_crossings(time[inside], tap[inside], middle)
        if len(found) < 2:
            raise MeasureError("a tap does not cross its mid-level twice in the window")
        crossings.append(found)
    period = float(np.mean(np.diff(crossings[0])))
    worst = 0.0
    for first in crossings[0][:-1]:
        moments = []
        for found in crossings:
            later = found[found >= first - 1e-15]
            if len(later) == 0:
                raise MeasureError("a tap stops crossing inside the window")
            moments.append(later[0])
        moments = np.sort(np.array(moments))
        spacings = np.diff(np.append(moments, first + period))
        worst = max(worst, float(np.max(np.abs(spacings * 360 / period - 60))))
    return worst


# BOX COEFFICIENT
def box_coefficient(freqs, temps, reference=27):
    """(f_max - f_min) / (f(reference) x temperature span) in ppm per degree.

    Every temperature of `temps` must be present with a finite, non-negative
    frequency. A ring stopped at some temperature enters with 0; stopped at the
    reference it gives STOPPED_PPM.
    """
    if reference not in temps:
        raise MeasureError(f"the reference {reference} C is not among {list(temps)}")
    values = []
    for temp in temps:
        if temp not in freqs:
            raise MeasureError(f"no frequency at {temp} C")
        value = freqs[temp]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MeasureError(f"frequency {value!r} at {temp} C")
        values.append(float(value))
    span = max(temps) - min(temps)
    if span <= 0:
        raise MeasureError("the temperatures span no range")
    if freqs[reference] == 0:
        return STOPPED_PPM
    return 1e6 * (max(values) - min(values)) / (freqs[reference] * span)


# TEMPCO BENCH
def tempco(folder, temps=TEMPCO_TEMPS, periods=TEMPCO_PERIODS, after=0.0):
    """Frequency at each temperature from tempco_<T>.txt, and the box coefficient."""
    freqs = {}
    for temp in temps:
        time, wave = read_waveform(Path(folder) / f"tempco_{temp}.txt", ("v(tap0)", "v(tap3)"))
        window = settled_window(time, wave["v(tap0)"] - wave["v(tap3)"], periods, after=after)
        freqs[temp] = window.freq
    return freqs, box_coefficient(freqs, temps)


def main(argv):
    if len(argv) < 2 or argv[1] != "tempco":
        raise SystemExit("usage: python3 -m goolip.measure tempco [KICK_S]")
    folder = os.environ.get("SIGNOFF_DIR") or "."
    after = float(argv[2]) if len(argv) > 2 else 0.0
    try:
        freqs, ppm = tempco(folder, after=after)
    except MeasureError as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    for temp, freq in freqs.items():
        print(f"freq_mhz_{temp}c = {freq / 1e6:.6g}")
    print(f"tc_ppm = {ppm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
