import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
STUDY = ROOT / "study/buffer_margins"


def load(name):
    paths = [str(STUDY), str(ROOT / "study/margins"), str(ROOT / "study/stage_lock")]
    sys.path[:0] = paths
    try:
        spec = importlib.util.spec_from_file_location(name, STUDY / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        del sys.path[:len(paths)]
    return module


# GAIN STAGE LEVELS
def test_levels_by_hand():
    runs = load("oscillator_runs")
    frequency = 5e6
    time = np.linspace(0, 4e-6, 40001)
    # oa3 swings from 0.1 to 0.9 V, except one period whose low only reaches 0.3 V
    oa3 = 0.5 + 0.4 * np.cos(2 * np.pi * frequency * time)
    oa3 = np.where((time > 1.1e-6) & (time < 1.3e-6), np.maximum(oa3, 0.3), oa3)
    ob3 = 0.5 - 0.35 * np.cos(2 * np.pi * frequency * time)
    wave = {"v(xdut.oa3)": oa3, "v(xdut.ob3)": ob3}
    found = runs.levels(time, wave, 0.5e-6, 3.5e-6, frequency)
    assert found["oa3_low_v"] == pytest.approx(0.3, abs=1e-3)
    assert found["oa3_high_v"] == pytest.approx(0.9, abs=1e-3)
    assert found["ob3_low_v"] == pytest.approx(0.15, abs=1e-3)
    assert found["ob3_high_v"] == pytest.approx(0.85, abs=1e-3)


def test_levels_of_a_stopped_ring_span_the_window():
    runs = load("oscillator_runs")
    time = np.linspace(0, 1e-6, 1001)
    wave = {"v(xdut.oa3)": np.linspace(0.2, 0.4, 1001), "v(xdut.ob3)": np.full(1001, 0.7)}
    found = runs.levels(time, wave, 0.0, 1e-6, 0.0)
    assert found["oa3_low_v"] == pytest.approx(0.2) and found["oa3_high_v"] == pytest.approx(0.4)


# GATE OFFSET
def test_offset_moves_one_gate():
    runs = load("oscillator_runs")
    lines = ["XBA3N_1 oa3 tap5 ta3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5",
             "XBB3N_1 ob3 tap2 tb3 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5"]
    moved = runs.offset(list(lines), "BA3N", -35.7)
    assert moved[0].split()[2] == "offset_gate"
    assert moved[1] == "voffset offset_gate tap5 -35.7m"
    assert moved[2] == lines[1]


def test_offset_of_a_missing_instance_fails():
    runs = load("oscillator_runs")
    with pytest.raises(RuntimeError, match="no single instance XBZ9_1"):
        runs.offset(["XBA3N_1 oa3 tap5 ta3 vss model W=1 L=1"], "BZ9", 10)


# MATCHING
def test_sigma_by_hand():
    sigma = load("sigma")
    row = {"device": "nfet_01v8_lvt", "width": 0.42, "length": 0.5}
    assert sigma.sigma_mv(row) == pytest.approx(5.456 / math.sqrt(0.21), rel=1e-6)
    # nfet_01v8 scales its draw by the geometry factors of delvto
    regular = {"device": "nfet_01v8", "width": 0.42, "length": 0.15}
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / 0.063 + 0.999)
    assert sigma.sigma_mv(regular) == pytest.approx(3.356 / math.sqrt(0.063) * factor, rel=1e-6)
    assert 3.5 < factor < 4.5


def test_sigma_of_an_unknown_flavour_fails():
    with pytest.raises(KeyError):
        load("sigma").sigma_mv({"device": "nokit_fet", "width": 1, "length": 1})


# WORST DUTY
@pytest.mark.parametrize("first, second", [(("+65.2", "47.0"), ("-65.2", "55.6")),
                                           (("-65.2", "55.6"), ("+65.2", "47.0"))])
def test_summary_picks_the_duty_furthest_from_half_in_both_orders(tmp_path, capsys, first, second):
    summary = load("summary")
    lines = [f"proposed             ss0   kick+1 BIA3P:{millivolts}mV freq_mhz=5.6 duty_pct={duty} idd_ua=1"
             for millivolts, duty in (first, second)]
    (tmp_path / "offsets.txt").write_text("\n".join(lines) + "\n")
    summary.main(["summary", str(tmp_path / "offsets.txt")])
    assert "ss0 55.6 (-65.2 mV)" in capsys.readouterr().out


def test_summary_of_a_file_without_runs_fails(tmp_path):
    summary = load("summary")
    (tmp_path / "offsets.txt").write_text("garbled line\n")
    with pytest.raises(SystemExit, match="no offset runs"):
        summary.main(["summary", str(tmp_path / "offsets.txt")])
