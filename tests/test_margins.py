import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
STUDY = ROOT / "study/margins"
CASES = Path(__file__).parent / "cases"


def load():
    sys.path.insert(0, str(STUDY))
    try:
        spec = importlib.util.spec_from_file_location("oscillator", STUDY / "oscillator.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(STUDY))
    return module


def osc(extra=""):
    from goolip import netlist, table
    text = (CASES / "osc_sizes_sample.toml").read_text() + "\n" + (CASES / "buffer_sample.toml").read_text()
    return netlist.osc(table.osc_sizes(text=text + extra), generator="test")


# SUPPLY BY CONSUMER
def test_every_vdd_device_draws_from_exactly_one_consumer():
    oscillator = load()
    text, used = oscillator.split(osc())
    assert used == sorted(set(used))
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert not [words[0] for words in devices if "vdd" in words[1:5]]
    for words in devices:
        nodes = {node for node in words[1:5] if node.startswith("vdd_")}
        assert len(nodes) <= 1
    sources = [line for line in text.splitlines() if line.startswith("vconsumer")]
    assert sources == [f"vconsumer{index} vdd vdd_{index} 0" for index in used]
    assert text.rstrip().endswith(".ends osc")


def test_the_design_uses_every_consumer_but_the_branch():
    from goolip import netlist, table
    oscillator = load()
    sizes = table.osc_sizes(ROOT / "design/osc_sizes.toml")
    _, used = oscillator.split(netlist.osc(sizes, generator="test"))
    names = [name for name, _ in oscillator.CONSUMERS]
    assert [names[index] for index in used] == [name for name in names if name != "compensation branch"]


def test_consumers_by_name():
    oscillator = load()
    text, _ = oscillator.split(osc())
    names = [name for name, _ in oscillator.CONSUMERS]

    def consumer(label):
        line = next(line for line in text.splitlines() if line.startswith(label + " "))
        return names[int(re.search(r"vdd_(\d+)", line).group(1))]

    assert consumer("XMN1P_1") == "ring stages"
    assert consumer("XBA1D_1") == "buffer gain stages on stages 1 and 2"
    assert consumer("XBA3O_1") == "buffer gain stages on stage 3"
    assert consumer("XBOP_1") == "output inverter"
    assert consumer("XBC6_1") == "C-element"


def test_a_vdd_device_without_a_consumer_fails():
    oscillator = load()
    text = osc().replace(".ends osc", "XSTRAY_1 a b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1\n.ends osc")
    with pytest.raises(RuntimeError, match="no consumer for XSTRAY_1"):
        oscillator.split(text)


# START-UP TIMES
def test_settle_time_by_hand():
    oscillator = load()
    time = np.linspace(0, 80e-6, 80001)
    wave = 0.3 * (1 - np.exp(-(time - 1e-6).clip(0) / 4e-6))
    # 0.3 (1 - exp(-t / tau)) is within 5% of 0.3 from t = tau ln 20
    assert oscillator.settle_time(time, wave, 1e-6, 0.05) == pytest.approx(4e-6 * np.log(20), rel=1e-2)
    assert oscillator.settle_time(time, wave, 1e-6, 0.01) == pytest.approx(4e-6 * np.log(100), rel=1e-2)


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_from_either_side(sign):
    oscillator = load()
    time = np.linspace(0, 30e-6, 30001)
    wave = 0.3 + sign * 0.1 * np.exp(-time / 2e-6)
    # within 5% (15 mV) once 0.1 exp(-t / 2 us) < 0.015
    assert oscillator.settle_time(time, wave, 0.0, 0.05) == pytest.approx(2e-6 * np.log(0.1 / 0.015), rel=2e-3)


def test_start_time_of_a_ring_that_starts_at_12_us():
    oscillator = load()
    time = np.linspace(0, 20e-6, 40001)
    signal = 0.4 * np.sin(2 * np.pi * 6e6 * time) * (time >= 12e-6)
    start = oscillator.start_time(time, signal, 1e-6)
    assert 10.75e-6 - 1e-12 <= start <= 11e-6


def test_start_time_of_a_ring_that_never_starts_fails():
    oscillator = load()
    time = np.linspace(0, 20e-6, 40001)
    with pytest.raises(Exception, match="never swings"):
        oscillator.start_time(time, 0.01 * np.sin(2 * np.pi * 6e6 * time), 1e-6)


# OPTIONS
@pytest.mark.parametrize("word", ["tap_pf=4", "tap_ff=", "tap_ff"])
def test_garbled_option_fails(word):
    with pytest.raises(SystemExit, match="unknown or empty option"):
        load().options([word])


def test_consumer_lines_sum_the_shares_present():
    oscillator = load()
    output = [name for name, _ in oscillator.CONSUMERS].index("output inverter")
    figures = {"consumer0_na": 300.0, f"consumer{output}_na": 200.0, "iref_na": 150.0, "idd_ua": 0.65}
    lines = oscillator.consumer_lines(figures).splitlines()
    assert [line.split()[0] for line in lines] == ["ring", "output", "iref", "sum,"]
    assert lines[-1].split()[-4:] == ["650.00", "nA", "650.00", "nA"]
