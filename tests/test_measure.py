import math

import numpy as np
import pytest

from pathlib import Path

from goolip import measure

TEMPS = (0, 27, 60, 90, 120)
CASES = Path(__file__).parent / "cases"


# BOX COEFFICIENT
def test_box_by_hand():
    freqs = {0: 7.00, 27: 7.10, 60: 7.20, 90: 7.15, 120: 7.05}
    # (7.20 - 7.00) / (7.10 x 120) = 234.74 ppm per degree
    assert measure.box_coefficient(freqs, TEMPS) == pytest.approx(234.7418, rel=1e-6)


@pytest.mark.parametrize("spread, above", [(0.0600005, True), (0.0599995, False)])
def test_box_just_past_and_inside_600(spread, above):
    # f(27) = 1 and a 120 degree span, so a spread of 0.072 is exactly 600 ppm per degree
    freqs = {0: 1.0, 27: 1.0, 60: 1.0, 90: 1.0, 120: 1.0 + spread * 1.2}
    value = measure.box_coefficient(freqs, TEMPS)
    assert (value > 600) is above
    assert value == pytest.approx(600, abs=0.01)


def test_box_picks_extremes_in_both_orders():
    rising = {0: 5.0, 27: 5.5, 60: 5.6, 90: 5.8, 120: 6.0}
    falling = {0: 6.0, 27: 5.5, 60: 5.6, 90: 5.8, 120: 5.0}
    assert measure.box_coefficient(rising, TEMPS) == pytest.approx(
        measure.box_coefficient(falling, TEMPS))
    assert measure.box_coefficient(rising, TEMPS) == pytest.approx(1e6 * 1.0 / (5.5 * 120))


def test_box_missing_temperature_fails():
    with pytest.raises(measure.MeasureError, match="no frequency at 90"):
        measure.box_coefficient({0: 1.0, 27: 1.0, 60: 1.0, 120: 1.0}, TEMPS)


@pytest.mark.parametrize("garbled", ["7.1", math.nan, -1.0, math.inf, None])
def test_box_garbled_figure_fails(garbled):
    freqs = {0: 1.0, 27: 1.0, 60: garbled, 90: 1.0, 120: 1.0}
    with pytest.raises(measure.MeasureError):
        measure.box_coefficient(freqs, TEMPS)


def test_box_reference_outside_list_fails():
    with pytest.raises(measure.MeasureError, match="reference"):
        measure.box_coefficient({0: 1.0, 120: 1.0}, (0, 120))


def test_box_stopped_ring():
    stopped_hot = {0: 1.0, 27: 1.0, 60: 1.0, 90: 1.0, 120: 0.0}
    assert measure.box_coefficient(stopped_hot, TEMPS) == pytest.approx(1e6 / 120)
    stopped_nominal = {0: 1.0, 27: 0.0, 60: 1.0, 90: 1.0, 120: 1.0}
    assert measure.box_coefficient(stopped_nominal, TEMPS) == measure.STOPPED_PPM


# SETTLE RULE
def ring_wave(freq, amplitude, grow=0.0, stop=20e-6, step=1e-9, phase=0.3):
    time = np.arange(0, stop, step)
    envelope = amplitude * (1 - np.exp(-time * grow)) if grow else np.full_like(time, amplitude)
    return time, envelope * np.sin(2 * np.pi * freq * time + phase)


def test_settled_frequency_of_a_known_sine():
    time, wave = ring_wave(6.5e6, 0.5, grow=1e6)
    window = measure.settled_window(time, wave, 8)
    assert window.freq == pytest.approx(6.5e6, rel=1e-5)
    # the envelope changes 0.5% a period once exp(-t/1us) is about 3% of its start
    assert window.start > 1.5e-6


def test_unsettled_ring_fails():
    time, wave = ring_wave(6.5e6, 0.5, grow=1e4, stop=8e-6)
    with pytest.raises(measure.MeasureError, match="never settled"):
        measure.settled_window(time, wave, 8)


def test_window_longer_than_the_run_fails():
    time, wave = ring_wave(1e6, 0.5, stop=8e-6)
    with pytest.raises(measure.MeasureError, match="never settled"):
        measure.settled_window(time, wave, 8)


def test_stopped_ring_reads_zero():
    time = np.arange(0, 8e-6, 1e-9)
    flat = np.full_like(time, 1e-4)
    assert measure.settled_window(time, flat, 8).freq == 0.0
    _, small = ring_wave(6.5e6, 0.005, stop=8e-6)
    assert measure.settled_window(time, small, 8).freq == 0.0


def drifting_taps(freq, rate_deg, tap=1, stop=8e-6, step=2e-10):
    """Six taps at a settled amplitude, one of them 1 degree late and sliding rate_deg a period."""
    time = np.arange(0, stop, step)
    periods = time * freq
    taps = []
    for index in range(6):
        lag = 60 * index + ((1 + rate_deg * periods) if index == tap else 0)
        taps.append(0.3 + 0.25 * np.sin(2 * np.pi * periods - np.deg2rad(lag)))
    return time, taps


@pytest.mark.parametrize("rate, settles", [(0.09, True), (0.11, False)])
@pytest.mark.parametrize("tap", [1, 4])
def test_phase_drift_just_inside_and_past_the_settle_rule(rate, settles, tap):
    # 0.1 degree a period is the rule; the drifting tap is tap1 or tap4 (both orders)
    time, taps = drifting_taps(5e6, rate, tap=tap)
    signal = taps[0] - taps[3]
    if settles:
        window = measure.settled_window(time, signal, 8, taps=taps)
        assert window.freq == pytest.approx(5e6, rel=1e-4)
    else:
        with pytest.raises(measure.MeasureError, match="tap phase"):
            measure.settled_window(time, signal, 8, taps=taps)


def test_phase_rule_waits_for_the_drift_to_end():
    # the tap slides 1 degree a period for the first 2 us and then holds still
    freq, step = 5e6, 2e-10
    time = np.arange(0, 8e-6, step)
    periods = time * freq
    slide = np.minimum(periods, 10.0)
    taps = [0.3 + 0.25 * np.sin(2 * np.pi * periods - np.deg2rad(60 * index + (slide if index == 2 else 0)))
            for index in range(6)]
    window = measure.settled_window(time, taps[0] - taps[3], 8, taps=taps)
    assert window.start >= 2e-6
    assert measure.settled_window(time, taps[0] - taps[3], 8).start < 1e-6


def test_phase_rule_with_a_garbled_tap_fails():
    time, taps = drifting_taps(5e6, 0.0)
    taps[5] = np.full_like(time, 0.3)
    with pytest.raises(measure.MeasureError, match="tap phase"):
        measure.settled_window(time, taps[0] - taps[3], 8, taps=taps)


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 1.0, -1.0, 3.0])
    assert measure.rising_crossings(time, signal) == pytest.approx([0.5, 2.25])


# WAVEFORM FILES
def write(path, text):
    path.write_text(text)
    return path


def test_read_waveform(tmp_path):
    path = write(tmp_path / "w.txt", " time v(tap0) v(tap3)\n 0 0.1 0.2\n 1e-9 0.2 0.1\n 2e-9 0.3 0.0\n")
    time, wave = measure.read_waveform(path, ["v(tap0)", "v(tap3)"])
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert wave["v(tap3)"].tolist() == [0.2, 0.1, 0.0]


def test_read_waveform_keeps_the_later_of_two_last_rows_at_one_time(tmp_path):
    # ngspice can end a run with a step shorter than the printed precision of its time
    path = write(tmp_path / "w.txt", " time v(tap0)\n 0 0.1\n 1e-9 0.2\n 1e-9 0.25\n")
    time, wave = measure.read_waveform(path, ["v(tap0)"])
    assert time.tolist() == [0, 1e-9]
    assert wave["v(tap0)"].tolist() == [0.1, 0.25]


@pytest.mark.parametrize("text, message", [
    (" time v(tap0) v(tap3)\n 0 0.1 0\n 1 0.2 0\n 1 0.25 0\n 2 0.3 0\n", "time does not increase"),
    (" time v(tap0)\n 0 0.1\n 1 0.2\n", "no column"),
    (" time v(tap0) v(tap3)\n 0 0.1 0.2\n 1 0.2 x\n", "could not convert"),
    (" time v(tap0) v(tap3)\n 0 0.1 0.2\n 1 0.2\n", "rows do not match"),
    (" time v(tap0) v(tap3)\n 0 0.1 0.2\n 0 0.2 0.3\n", "time does not increase"),
    (" time v(tap0) v(tap3)\n", "no data"),
])
def test_garbled_waveform_fails(tmp_path, text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_waveform(write(tmp_path / "w.txt", text), ["v(tap0)", "v(tap3)"])


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.read_waveform(tmp_path / "absent.txt", ["v(tap0)"])


def test_tempco_from_files(tmp_path):
    for temp in measure.TEMPCO_TEMPS:
        freq = 6e6 * (1 + 1e-4 * (temp - 27))
        taps = [ring_wave(freq, 0.15, grow=2e6, stop=6e-6, phase=0.3 - np.deg2rad(60 * index))
                for index in range(6)]
        columns = np.column_stack([taps[0][0]] + [wave for _, wave in taps])
        header = " time " + " ".join(f"v(tap{index})" for index in range(6))
        np.savetxt(tmp_path / f"tempco_{temp}.txt", columns, fmt="% .9e", header=header, comments="")
    freqs, ppm = measure.tempco(tmp_path)
    assert freqs[120] == pytest.approx(6e6 * 1.0093, rel=1e-5)
    # (f(120) - f(0)) / (f(27) x 120) with f linear in T at 100 ppm per degree
    assert ppm == pytest.approx(100, rel=1e-3)


def test_tempco_missing_temperature_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="tempco_0.txt"):
        measure.tempco(tmp_path)


# BENCH FIGURES AGAINST A HAND CALCULATION
def test_printed_box_coefficients_by_hand():
    # lines printed by `signoff sim signoff/osc.toml tempco --schematic` at commit 27be995
    lines = (CASES / "tempco_printout.txt").read_text().splitlines()
    assert len(lines) == 3
    for line in lines:
        figures = dict(pair.split("=") for pair in line.split(": ", 1)[1].split(", "))
        freqs = {int(key[len("freq_mhz_"):-1]): float(value)
                 for key, value in figures.items() if key.startswith("freq_mhz_")}
        assert sorted(freqs) == list(measure.TEMPCO_TEMPS)
        # tt by hand: (7.2049 - 7.1420) / (7.2049 x 120) = 72.75 ppm per degree
        hand = 1e6 * (max(freqs.values()) - min(freqs.values())) / (freqs[27] * 120)
        assert float(figures["tc_ppm"]) == pytest.approx(hand, rel=2e-3)
    tt = dict(pair.split("=") for pair in lines[0].split(": ", 1)[1].split(", "))
    assert float(tt["tc_ppm"]) == pytest.approx(72.75, abs=0.1)


# TAP PHASE
def six_taps(freq, lag_deg=None, stop=4e-6, step=1e-10):
    time = np.arange(0, stop, step)
    lags = lag_deg or [60 * index for index in range(6)]
    taps = [0.3 + 0.25 * np.sin(2 * np.pi * freq * time - np.deg2rad(lag)) for lag in lags]
    return time, taps


def test_phase_of_an_even_six_phase_set():
    time, taps = six_taps(5e6)
    assert measure.phase_error(time, taps, 1e-6, 3e-6) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("shift, expected", [(3.05, 3.05), (2.95, 2.95), (-3.05, 3.05)])
def test_phase_just_past_and_inside_3_degrees(shift, expected):
    lags = [0, 60, 120, 180 + shift, 240, 300]
    time, taps = six_taps(5e6, lags)
    # tap3 moved by the shift opens one spacing and closes the next by the same amount
    assert measure.phase_error(time, taps, 1e-6, 3e-6) == pytest.approx(expected, abs=0.01)


def test_phase_worst_in_both_orders():
    # a 5 degree shift of one tap and a 2 degree shift of another, in either order
    first = [0, 60 + 5, 120, 180, 240 + 2, 300]
    second = [0, 60 + 2, 120, 180, 240 + 5, 300]
    results = [measure.phase_error(*six_taps(5e6, lags), 1e-6, 3e-6) for lags in (first, second)]
    assert results == pytest.approx([5, 5], abs=0.01)


def test_phase_of_split_halves():
    # the negative taps 97 degrees behind the positive ones instead of 180: in time order
    # 0, 60, 97, 120, 157, 217, so the spacings are 60, 37, 23, 37, 60 and 143 degrees
    lags = [0, 60, 120, 97, 157, 217]
    time, taps = six_taps(5e6, lags)
    assert measure.phase_error(time, taps, 1e-6, 3e-6) == pytest.approx(83, abs=0.1)


def test_phase_needs_six_crossing_taps():
    time, taps = six_taps(5e6)
    with pytest.raises(measure.MeasureError, match="six taps"):
        measure.phase_error(time, taps[:5], 1e-6, 3e-6)
    taps[2] = np.full_like(time, 0.3)
    taps[2][0] = 0.31
    with pytest.raises(measure.MeasureError, match="cross"):
        measure.phase_error(time, taps, 1e-6, 3e-6)
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.phase_error(time, six_taps(5e6)[1], 5e-6, 6e-6)


# TRAN BENCH
RING = 6.5e6


def square(time, duty=0.5, high=0.9, low=0.0, rise=2e-9, fall=2e-9, weak=None, delay=20e-9):
    """A clk locked to the ring; with weak, every other pulse tops out at weak."""
    period = 1 / RING
    count = np.floor((time - delay) / period)
    corners = [0, rise, duty * period, duty * period + fall, period]
    clk = np.interp(time - delay - count * period, corners, [low, high, high, low, low])
    if weak is not None:
        clk = np.where(count % 2 == 1, low + (clk - low) * (weak - low) / (high - low), clk)
    return clk


def clock_corners(stop, duty=0.5, rise=2e-9, fall=2e-9, delay=20e-9, **_):
    period = 1 / RING
    starts = delay + period * np.arange(-1, stop * RING + 1)
    return np.concatenate([starts + offset for offset in (0, rise, duty * period, duty * period + fall)])


def write_tran(folder, clock=None, lags=None, swing=0.2, growth=0.0, idd=-0.9e-6,
               reference=0.15e-6, iref=None, stop=3e-6, drop=None, onset=0.0):
    """tran.txt in the wrdata layout, sampled 1 ns apart and at every clk corner.

    The taps sit at their mid-level until onset, then swing at once.
    """
    clock = clock or {}
    time = np.concatenate([np.arange(0, stop, 1e-9), clock_corners(stop, **clock)])
    time = np.unique(np.round(time[(time >= 0) & (time < stop)], 15))
    lags = lags or [60 * index for index in range(6)]
    envelope = swing * (1 + growth * time) * (time >= onset)
    columns = {"v(clk)": square(time, **clock)}
    for index, lag in enumerate(lags):
        columns[f"v(tap{index})"] = 0.45 + envelope * np.sin(2 * np.pi * RING * time - np.deg2rad(lag))
    columns["i(vdd)"] = np.full_like(time, idd)
    columns["i(v.xreference.vsense)"] = np.full_like(time, reference)
    columns["v(iref)"] = iref(time) if iref else np.full_like(time, 0.6)
    columns.pop(drop, None)
    np.savetxt(folder / "tran.txt", np.column_stack([time, *columns.values()]), fmt="% .12e",
               header=" ".join(["time", *columns]), comments=" ")
    return folder


@pytest.mark.parametrize("shift, low, high", [(2.9, 2.85, 2.95), (3.1, 3.0, 3.15)])
def test_tran_phase_just_inside_and_past_3_degrees(tmp_path, shift, low, high):
    lags = [0, 60 + shift, 120, 180, 240, 300]
    assert low < measure.tran(write_tran(tmp_path, lags=lags))["phase_error_deg"] < high


@pytest.mark.parametrize("first, second", [(1.5, 3.2), (3.2, 1.5)])
def test_tran_phase_worst_in_both_orders(tmp_path, first, second):
    lags = [0, 60 + first, 120, 180, 240 + second, 300]
    assert measure.tran(write_tran(tmp_path, lags=lags))["phase_error_deg"] == pytest.approx(3.2, abs=0.05)


@pytest.mark.parametrize("duty", [45, 55, 39.9])
def test_tran_duty(tmp_path, duty):
    figures = measure.tran(write_tran(tmp_path, clock={"duty": duty / 100}))
    assert figures["duty_pct"] == pytest.approx(duty, abs=0.01)
    assert (figures["duty_pct"] < 40) is (duty < 40)


@pytest.mark.parametrize("high, low", [(0.80, 0.095), (0.9, 0.0)])
def test_tran_clock_levels(tmp_path, high, low):
    figures = measure.tran(write_tran(tmp_path, clock={"high": high, "low": low}))
    assert figures["clk_high_v"] == pytest.approx(high, abs=1e-6)
    assert figures["clk_low_v"] == pytest.approx(low, abs=1e-6)
    assert (figures["clk_high_v"] < 0.81, figures["clk_low_v"] > 0.09) == (high < 0.81, low > 0.09)


def test_tran_slow_rising_edge_lowers_the_high_level(tmp_path):
    rise, fall, period = 40e-9, 2e-9, 1 / RING
    figures = measure.tran(write_tran(tmp_path, clock={"rise": rise}))
    # the middle half of the high phase still holds the end of the ramp
    width = 0.5 * period + fall / 2 - rise / 2
    start, stop = rise / 2 + 0.25 * width, rise / 2 + 0.75 * width
    ramp = 0.9 * (rise - start) * (start / rise + 1) / 2
    assert figures["clk_high_v"] == pytest.approx((ramp + 0.9 * (stop - rise)) / (stop - start), abs=1e-6)
    assert figures["clk_high_v"] < 0.9 - 0.005


def test_tran_clock_that_never_crosses(tmp_path):
    figures = measure.tran(write_tran(tmp_path, clock={"high": 0.35, "low": 0.25}))
    assert (figures["clk_high_v"], figures["clk_low_v"]) == pytest.approx((0.35, 0.25), abs=1e-6)
    assert (figures["freq_mhz"], figures["duty_pct"], figures["fft_error_pct"]) == (0, 0, 100)
    assert figures["phase_error_deg"] == pytest.approx(0, abs=0.05)


def test_tran_frequency_by_crossings_and_spectrum(tmp_path):
    figures = measure.tran(write_tran(tmp_path))
    assert figures["freq_mhz"] == pytest.approx(RING / 1e6, rel=1e-4)
    assert figures["fft_freq_mhz"] == pytest.approx(figures["freq_mhz"], rel=1e-3)
    assert figures["fft_error_pct"] < 0.1


def test_tran_spectrum_catches_missed_edges(tmp_path):
    # every other pulse stays below vdd/2, so the crossings count half the clock
    figures = measure.tran(write_tran(tmp_path, clock={"weak": 0.44}))
    assert figures["freq_mhz"] == pytest.approx(RING / 2e6, rel=1e-3)
    assert figures["fft_freq_mhz"] == pytest.approx(RING / 1e6, rel=1e-3)
    assert figures["fft_error_pct"] > 50


def test_tran_supply_and_headroom_by_hand(tmp_path):
    def ripple(time):
        return 0.6 + 0.01 * np.sin(2 * np.pi * RING * time)

    figures = measure.tran(write_tran(tmp_path, idd=-0.9e-6, reference=0.15e-6, iref=ripple))
    assert figures["idd_ua"] == pytest.approx(0.9 + 0.15, rel=1e-9)
    assert figures["iref_headroom_v"] == pytest.approx(0.9 - 0.61, abs=1e-5)


def test_tran_stopped_ring_prints_failing_figures(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path, swing=0.0, clock={"high": 0.9, "low": 0.9}, idd=-0.5e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "tran"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(dict(
        freq_mhz=0, duty_pct=100, clk_high_v=0.9, clk_low_v=0.9, fft_freq_mhz=0, fft_error_pct=100,
        phase_error_deg=60, idd_ua=0.65, iref_headroom_v=0.3))


def test_tran_stopped_ring_with_clk_low_fails_phase_and_duty(tmp_path):
    # the plan's review, finding 19: a stopped ring never reads 0 for the phase
    figures = measure.tran(write_tran(tmp_path, swing=0.0, clock={"high": 0.0, "low": 0.0}))
    assert figures["freq_mhz"] == 0
    assert figures["phase_error_deg"] == measure.STOPPED_PHASE_DEG > 3
    assert figures["duty_pct"] == 0
    assert figures["fft_error_pct"] == 100


def test_tran_main_reads_the_supply(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert measure.main(["measure", "tran", "1e-7"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["freq_mhz", "duty_pct", "clk_high_v", "clk_low_v", "fft_freq_mhz",
                             "fft_error_pct", "phase_error_deg", "idd_ua", "iref_headroom_v"]
    assert float(printed["iref_headroom_v"]) == pytest.approx(0.4)


# LOCK TIME
# The settle rule opens the window four crossings after the first quiet period (one period of
# amplitude and three of tap phase), so a ring that swings fully from `onset` locks at
# onset plus four periods, less the part of a period before its first rising crossing.
def expected_lock_us(onset, ramp):
    period = 1 / RING
    first = math.ceil(onset / period) * period
    return 1e6 * (first + 4 * period - ramp)


@pytest.mark.parametrize("onset", [20e-6, 30.9e-6])
def test_lock_time_by_hand(tmp_path, onset):
    write_tran(tmp_path, stop=onset + 6e-6, onset=onset)
    figures = measure.tran(tmp_path, after=onset + 2e-6, ramp=1e-6)
    assert figures["lock_us"] == pytest.approx(expected_lock_us(onset, 1e-6), abs=2e-3)
    assert (figures["lock_us"] > 30) is (onset > 30e-6)


def test_lock_time_of_a_stopped_ring_is_the_whole_run(tmp_path):
    write_tran(tmp_path, swing=0.0, stop=40e-6)
    figures = measure.tran(tmp_path, after=25e-6, ramp=1e-6)
    assert figures["lock_us"] == pytest.approx(39.0 - 1e-3, abs=2e-3)
    assert figures["freq_mhz"] == 0


@pytest.mark.parametrize("ramp", [-1e-6, 5e-6])
def test_lock_time_with_the_ramp_outside_the_run_fails(tmp_path, ramp):
    write_tran(tmp_path, stop=4e-6)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.tran(tmp_path, after=1e-7, ramp=ramp)


def test_tran_main_prints_the_lock_time(tmp_path, monkeypatch, capsys):
    write_tran(tmp_path, stop=8e-6, onset=2e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "tran", "4e-6", "1e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["lock_us"]) == pytest.approx(expected_lock_us(2e-6, 1e-6), abs=2e-3)


def test_tran_main_with_a_garbled_ramp_fails(tmp_path, monkeypatch):
    write_tran(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        measure.main(["measure", "tran", "1e-7", "one"])


def garble(folder):
    path = folder / "tran.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("build, message", [
    (lambda folder: write_tran(folder, drop="v(clk)"), "no column"),
    (lambda folder: garble(write_tran(folder)), "could not convert"),
    (lambda folder: None, "No such file"),
    (lambda folder: write_tran(folder, swing=0.05, growth=1e6), "never settled"),
])
def test_tran_bad_run_fails(tmp_path, monkeypatch, capsys, build, message):
    build(tmp_path)
    with pytest.raises(measure.MeasureError, match=message):
        measure.tran(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "tran"]) == 1
    assert capsys.readouterr().err.startswith("tran: ")


# GAIN BENCH
def gain_text(rows, complex_scale=False):
    lines = [" frequency gain_real gain_imag"]
    for frequency, value in rows:
        scale = f"{frequency:.8e} 0.00000000e+00" if complex_scale else f"{frequency:.8e}"
        lines.append(f" {scale} {value.real:.8e} {value.imag:.8e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("complex_scale", [False, True])
def test_gain_in_both_layouts(tmp_path, complex_scale):
    write(tmp_path / "gain.txt", gain_text([(1.0, 3.0 + 0j), (1e6, 2.0 - 1j)], complex_scale))
    assert measure.gain(tmp_path)["stage_gain"] == pytest.approx(3.0, rel=1e-9)


def test_gain_just_under_the_floor(tmp_path, monkeypatch, capsys):
    write(tmp_path / "gain.txt", gain_text([(1.0, 2.49 * np.exp(0.01j)), (1e3, 2.4 - 0.1j)]))
    assert measure.gain(tmp_path)["stage_gain"] == pytest.approx(2.49, rel=1e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "gain"]) == 0
    assert capsys.readouterr().out == "stage_gain = 2.49\n"


@pytest.mark.parametrize("text, message", [
    (gain_text([(1.0, -3.0 + 0.1j), (1e3, -2.9 + 0j)]), "wrong sense"),
    (" frequency gain_real\n 1 3\n", "no column"),
    (" frequency gain_real gain_imag\n 1 nan 0\n", "not finite"),
    (" frequency gain_real gain_imag\n", "no data"),
    (" frequency gain_real gain_imag\n 1 0 3 0 0\n", "rows do not match"),
])
def test_gain_bad_file_fails(tmp_path, monkeypatch, text, message):
    write(tmp_path / "gain.txt", text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.gain(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure", "gain"]) == 1


def test_gain_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="gain.txt"):
        measure.gain(tmp_path)
