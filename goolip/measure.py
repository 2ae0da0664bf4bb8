"""Figures taken from the benches' waveforms: ring and clock frequency, settling, the box
coefficient and the stage gain."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SETTLE_TOLERANCE = 0.005  # amplitude change per period that opens the window
PHASE_TOLERANCE_DEG = 0.1  # change of the worst tap phase per period that opens the window
PHASE_SPAN = 3  # periods over which each period's tap phase is read
MIN_AMPLITUDE = 0.02  # V, differential; below this the ring counts as stopped
STOPPED_PPM = 1e6  # box coefficient printed when the ring stops at 27 C
TEMPCO_TEMPS = (0, 20, 27, 40, 60, 80, 100, 120)
TEMPCO_PERIODS = 8
TRAN_PERIODS = 10
KICK_END_DEFAULT = 1e-7  # s; the tran window opens after the kick
STOPPED_TAIL = 1e-6  # s at the end of the run over which a stopped ring is read
STOPPED_PHASE_DEG = 60.0
FFT_MIN_POINTS = 1024
TRAN_COLUMNS = ("v(clk)", *(f"v(tap{index})" for index in range(6)), "i(vdd)",
                "i(v.xreference.vsense)", "v(iref)")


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
def read_waveform(path, columns, min_rows=2, complex_scale=False):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns and is named over both, so its name gives the real
    part. With complex_scale, rows one wider than the header carry the scale's imaginary
    part, unnamed, next to its real part; ngspice writes an AC scale either way.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: no data")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {missing} in {header}")
    rows = [line.split() for line in lines[1:]]
    if complex_scale and len(rows[0]) == len(header) + 1:
        header.insert(1, header[0])
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    # ngspice can end a run with a step shorter than the printed precision of its time, so the
    # last two rows print the same time; the later one is kept
    if len(data) > 2 and data[-1, 0] == data[-2, 0]:
        data = np.delete(data, -2, axis=0)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in columns}


def time_mean(time, signal, start, stop):
    """Mean of signal over start to stop, linear between samples."""
    moments = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(moments, time, signal), moments) / (stop - start))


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


def period_phase_errors(time, taps, crossings, span=PHASE_SPAN):
    """Worst tap phase error over `span` periods from each crossing, NaN where it cannot be read.

    Each window reaches a quarter period past its first and last crossing, so that a tap
    crossing on the window's edge never adds or drops a period by rounding.
    """
    errors = np.full(len(crossings), np.nan)
    for index in range(len(crossings) - span):
        quarter = (crossings[index + 1] - crossings[index]) / 4
        try:
            errors[index] = phase_error(time, taps, crossings[index] - quarter,
                                        crossings[index + span] + quarter)
        except MeasureError:
            pass
    return errors


# SETTLE RULE
def settled_window(time, signal, periods, after=0.0, tolerance=SETTLE_TOLERANCE,
                   min_amplitude=MIN_AMPLITUDE, taps=None, phase_tolerance=PHASE_TOLERANCE_DEG):
    """Frequency over the first `periods` periods after the amplitude has settled.

    With taps, the worst tap phase must also have settled: it may change by less than
    phase_tolerance degrees from one period to the next, so that two halves still drifting
    towards antiphase never read as locked. A ring whose last period swings less than
    min_amplitude, or that has too few crossings for one period, is stopped and gives 0.
    A ring that still swings but never settles within the run is an error.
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
    quiet = change < tolerance
    drift = "none"
    if taps is not None:
        taps = [np.asarray(tap, dtype=float)[keep] for tap in taps]
        errors = period_phase_errors(time, taps, crossings)
        steps = np.abs(np.diff(errors))[:len(quiet)]
        quiet &= steps < phase_tolerance
        read = steps[np.isfinite(steps)]
        drift = f"{read[-1]:.3g} deg" if len(read) else "none"
    quiet = np.nonzero(quiet)[0]
    # with taps, the window opens where the later of the two phase readings that agreed ends
    lead = 1 + (PHASE_SPAN if taps is not None else 0)
    if len(quiet) == 0 or quiet[0] + lead + periods >= len(crossings):
        last = f"{change[-1]:.2%}" if len(change) else "none"
        ruled = f" and the tap phase to {phase_tolerance:g} deg" if taps is not None else ""
        raise MeasureError(f"the amplitude never settled to {tolerance:.1%}{ruled} a period with "
                           f"{periods} periods left (last change {last}, phase {drift})")
    first = quiet[0] + lead
    start, stop = crossings[first], crossings[first + periods]
    return Window(freq=periods / (stop - start), start=float(start), stop=float(stop),
                  periods=periods, amplitude=float(amplitudes[first]))


# CLOCK
def phases(starts, ends):
    """(start, end) from each crossing of starts to the next crossing of ends."""
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            pairs.append((float(start), float(later[0])))
    return pairs


def phase_level(time, signal, phase):
    """Mean of signal over the middle half of a phase, clear of both edges."""
    start, end = phase
    return time_mean(time, signal, start + 0.25 * (end - start), start + 0.75 * (end - start))


def spectral_frequency(time, signal, start, stop):
    """Largest bin above DC of the Hann-windowed signal over start to stop, interpolated.

    The simulator's steps are not uniform, so the signal is first resampled onto an even
    grid spanning exactly the window.
    """
    count = max(int(np.count_nonzero((time >= start) & (time <= stop))), FFT_MIN_POINTS)
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    magnitude = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(count + 1)[:-1]))
    peak = int(np.argmax(magnitude[1:])) + 1
    offset = 0.0
    if peak + 1 < len(magnitude):
        below, top, above = np.log(np.maximum(magnitude[peak - 1:peak + 2], 1e-300))
        curvature = below - 2 * top + above
        if curvature < 0:
            offset = 0.5 * (below - above) / curvature
    return (peak + offset) / (stop - start)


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
    names = [f"v(tap{index})" for index in range(6)]
    for temp in temps:
        time, wave = read_waveform(Path(folder) / f"tempco_{temp}.txt", names)
        window = settled_window(time, wave["v(tap0)"] - wave["v(tap3)"], periods, after=after,
                                taps=[wave[name] for name in names])
        freqs[temp] = window.freq
    return freqs, box_coefficient(freqs, temps)


# TRAN BENCH
def tran_window(time, wave, after=KICK_END_DEFAULT, periods=TRAN_PERIODS):
    """The ring's settled window on tap0 - tap3 and the span it is read over.

    A stopped ring is read over the end of the run.
    """
    taps = [wave[f"v(tap{index})"] for index in range(6)]
    window = settled_window(time, wave["v(tap0)"] - wave["v(tap3)"], periods, after=after, taps=taps)
    if window.freq:
        return window, window.start, window.stop
    return window, max(float(time[0]), float(time[-1]) - STOPPED_TAIL), float(time[-1])


def lock_time(time, wave, ramp, periods=TRAN_PERIODS):
    """Seconds from the end of the supply ramp to the first settled, locked window after it.

    A ring that is stopped at the end of the run gives the whole run after the ramp.
    """
    if not float(time[0]) <= ramp < float(time[-1]):
        raise MeasureError(f"the ramp's end {ramp:g} s lies outside the run")
    window, _, _ = tran_window(time, wave, ramp, periods)
    return (window.start if window.freq else float(time[-1])) - ramp


def tran(folder, after=KICK_END_DEFAULT, periods=TRAN_PERIODS, vdd=0.9, ramp=None):
    """Clock, tap phase and supply figures of tran.txt over the settled window after the kick.

    A stopped ring is read over the end of the run and a stopped clock over the window,
    with failing figures in place of the ones they cannot give. With the end of the supply
    ramp, lock_us gives the time from it to the first settled window.
    """
    time, wave = read_waveform(Path(folder) / "tran.txt", TRAN_COLUMNS)
    clk = wave["v(clk)"]
    taps = [wave[f"v(tap{index})"] for index in range(6)]
    window, start, stop = tran_window(time, wave, after, periods)
    inside = (time >= start) & (time <= stop)

    # CLOCK EDGES
    rising = rising_crossings(time, clk, vdd / 2)
    falling = rising_crossings(time, -clk, -vdd / 2)
    rising = rising[(rising >= start) & (rising <= stop)]
    falling = falling[(falling >= start) & (falling <= stop)]
    high, low = phases(rising, falling), phases(falling, rising)
    cycles = [(rise, fall, following) for (rise, fall), following in zip(high, rising[1:])
              if fall < following]

    # STOPPED FIGURES
    supply = -wave["i(vdd)"] + wave["i(v.xreference.vsense)"]
    figures = dict(
        freq_mhz=0.0,
        duty_pct=0.0 if time_mean(time, clk, start, stop) < vdd / 2 else 100.0,
        clk_high_v=float(clk[inside].max()),
        clk_low_v=float(clk[inside].min()),
        fft_freq_mhz=0.0,
        fft_error_pct=100.0,
        phase_error_deg=STOPPED_PHASE_DEG,
        idd_ua=1e6 * time_mean(time, supply, start, stop),
        iref_headroom_v=vdd - float(wave["v(iref)"][inside].max()),
    )
    if ramp is not None:
        figures["lock_us"] = 1e6 * lock_time(time, wave, ramp, periods)
    if not window.freq:
        return figures
    figures["phase_error_deg"] = phase_error(time, taps, start, stop)

    # RUNNING CLOCK
    if cycles:
        crossing = float((len(rising) - 1) / (rising[-1] - rising[0]))
        spectral = float(spectral_frequency(time, clk, start, stop))
        figures.update(
            freq_mhz=crossing / 1e6,
            duty_pct=100 * float(np.mean([(fall - rise) / (following - rise)
                                          for rise, fall, following in cycles])),
            clk_high_v=min(phase_level(time, clk, phase) for phase in high),
            clk_low_v=max(phase_level(time, clk, phase) for phase in low),
            fft_freq_mhz=spectral / 1e6,
            fft_error_pct=100 * abs(spectral - crossing) / crossing,
        )
    return figures


# GAIN BENCH
def gain(folder):
    """Magnitude at the lowest frequency of gain.txt, the AC ratio of a non-inverting stage."""
    path = Path(folder) / "gain.txt"
    frequency, wave = read_waveform(path, ("gain_real", "gain_imag"), min_rows=1, complex_scale=True)
    lowest = int(np.argmin(frequency))
    real, imag = float(wave["gain_real"][lowest]), float(wave["gain_imag"][lowest])
    if real <= 0:
        raise MeasureError(f"{path}: gain {real:.4g}{imag:+.4g}j at {frequency[lowest]:.4g} Hz "
                           "has the wrong sense")
    return {"stage_gain": math.hypot(real, imag)}


USAGE = "usage: python3 -m goolip.measure tempco [KICK_S] | tran [KICK_S [RAMP_END_S]] | gain"


def main(argv):
    command = argv[1] if len(argv) > 1 else None
    if command not in ("tempco", "tran", "gain"):
        raise SystemExit(USAGE)
    folder = os.environ.get("SIGNOFF_DIR") or "."
    try:
        if command == "tempco":
            freqs, ppm = tempco(folder, after=float(argv[2]) if len(argv) > 2 else 0.0)
            figures = {f"freq_mhz_{temp}c": freq / 1e6 for temp, freq in freqs.items()}
            figures["tc_ppm"] = ppm
        elif command == "tran":
            figures = tran(folder, after=float(argv[2]) if len(argv) > 2 else KICK_END_DEFAULT,
                           vdd=float(os.environ.get("SIGNOFF_VDD") or 0.9),
                           ramp=float(argv[3]) if len(argv) > 3 else None)
        else:
            figures = gain(folder)
    except MeasureError as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
