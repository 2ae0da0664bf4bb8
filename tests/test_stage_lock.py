import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
STUDY = ROOT / "study/stage_lock"
CASES = Path(__file__).parent / "cases"


def load(name):
    sys.path.insert(0, str(STUDY))
    try:
        spec = importlib.util.spec_from_file_location(name, STUDY / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(STUDY))
    return module


def ring(text=None):
    from goolip import netlist, table
    sizes = table.osc_sizes(text=text or (CASES / "osc_sizes_sample.toml").read_text())
    return netlist.ring(sizes, generator="test")


# THRESHOLD OFFSETS
def test_offset_moves_an_nfet_gate_down_and_a_pfet_gate_up():
    mismatch = load("mismatch")
    text = mismatch.with_probes(ring())
    tail = mismatch.offset(text, "MT1", 0.002)
    assert "voffset_mt1_0 vbn_offset_mt1 vbn -0.002" in tail
    assert all(line.split()[2] == "vbn_offset_mt1" for line in tail.splitlines()
               if line.startswith(("XMT1_", "XPROBET_")))
    assert all(line.split()[2] == "vbn" for line in tail.splitlines() if line.startswith("XMT2_"))
    load_text = mismatch.offset(text, "MP1P", 0.002)
    assert "voffset_mp1p_0 vbp_offset_mp1p vbp 0.002" in load_text


def test_offset_of_a_missing_device_fails():
    mismatch = load("mismatch")
    with pytest.raises(RuntimeError, match="MXX"):
        mismatch.offset(ring(), "MXX", 0.001)


def test_probe_copies_keep_their_own_inner_nodes():
    mismatch = load("mismatch")
    sample = (CASES / "osc_sizes_sample.toml").read_text()
    text = mismatch.with_probes(ring(sample.replace("[mirror_tail]", "[mirror_tail]\nseries = 2", 1)))
    probes = [line.split() for line in text.splitlines() if line.startswith("XPROBET_")]
    assert probes and all(node.startswith("probe_") or node in ("vbn", "vss") for line in probes
                          for node in line[1:5])
    assert "vprobe_load probe_load vss 0.3" in text


def test_sigma_follows_the_kit_slope_over_the_whole_area():
    mismatch = load("mismatch")
    text = ring()
    parts = mismatch.units(text, "MT1")
    area = sum(part["area"] for part in parts)
    assert mismatch.sigma(text, "MT1") == pytest.approx(mismatch.slopes()["nfet_01v8_lvt"] / math.sqrt(area))
    # the kit's pfet_01v8_lvt slope is about twice the nfet_01v8_lvt one
    assert 1.5 < mismatch.slopes()["pfet_01v8_lvt"] / mismatch.slopes()["nfet_01v8_lvt"] < 2.5


def test_hand_change_of_the_ratio_takes_each_device_by_its_share():
    mismatch = load("mismatch")
    figures = {"load_gmid": 10.0, "gmid_MT1": 20.0, "gmid_MRH": 15.0, "gmid_MRB": 25.0,
               "gmid_MRA": 25.0, "gmid_MRG": 15.0, "gmid_MSR": 30.0}
    # without the pull-down the mirrors return all of MPR's current
    assert mismatch.predicted("MRH", figures, 0.002) == pytest.approx(0.03)
    assert mismatch.predicted("MRA", figures, 0.002) == pytest.approx(-0.05)
    assert mismatch.predicted("MSR", figures, 0.001) == pytest.approx(-0.03)
    assert mismatch.predicted("MP1P", figures, 0.001) == pytest.approx(-0.01)
    assert mismatch.predicted("MT1", figures, 0.001) == pytest.approx(0.02)
    assert mismatch.predicted("MM1", figures, 0.001) == 0.0
    # with it the mirrors carry a quarter and the sink three quarters
    shared = {**figures, "gmid_MRP": 30.0, "id_MSR": 12e-9, "id_MRA": 4e-9, "id_MPR": 16e-9}
    assert mismatch.predicted("MRH", shared, 0.002) == pytest.approx(0.0075)
    assert mismatch.predicted("MSR", shared, 0.001) == pytest.approx(-0.0225)
    assert mismatch.predicted("MRP", shared, 0.001) == pytest.approx(-0.0075)


# WELLS
def test_sensed_wells_join_iref_through_one_source():
    corners = load("corners")
    from goolip import netlist, table
    sample = (CASES / "osc_sizes_sample.toml").read_text().replace(
        "length = 0.5\ncount = 2", 'length = 0.5\ncount = 2\nwell = "iref"', 1)
    buffer = (CASES / "buffer_sample.toml").read_text()
    text = netlist.osc(table.osc_sizes(text=sample + "\n" + buffer), generator="test")
    sensed, areas, tail_units, well = corners.sensed(text)
    assert well == "iref" and sensed.count("vwell iref pwell 0") == 1
    assert not [line for line in sensed.splitlines() if line.startswith("XMD") and " iref sky130" in line]
    pairs = [line for line in text.splitlines() if line.startswith("XMD")]
    source_area = sum(float(line.split("AS=")[1].split()[0]) for line in pairs if line.split()[3] == "tail1")
    assert areas["tail1"] == pytest.approx(source_area) and source_area > 0
    assert tail_units == len([line for line in text.splitlines() if line.startswith("XMT1_")])


def test_sensed_wells_on_vbn():
    corners = load("corners")
    from goolip import netlist, table
    sample = (CASES / "osc_sizes_sample.toml").read_text().replace(
        "length = 0.5\ncount = 2", 'length = 0.5\ncount = 2\nwell = "vbn"', 1)
    buffer = (CASES / "buffer_sample.toml").read_text()
    text = netlist.osc(table.osc_sizes(text=sample + "\n" + buffer), generator="test")
    sensed, _areas, _tail_units, well = corners.sensed(text)
    assert well == "vbn" and sensed.count("vwell vbn pwell 0") == 1


def test_wells_on_the_substrate_fail():
    corners = load("corners")
    from goolip import netlist, table
    buffer = (CASES / "buffer_sample.toml").read_text()
    text = netlist.osc(table.osc_sizes(text=(CASES / "osc_sizes_sample.toml").read_text() + "\n" + buffer),
                       generator="test")
    with pytest.raises(RuntimeError, match="well"):
        corners.sensed(text)


def test_npn_density_against_the_model_card(tmp_path):
    # Ic = IS exp(Vbe / (NF V_T)) with the card's IS of the 1 x 1 device (4.5584e-18 A times
    # dkisnpn1x1 = 0.87913), NF = 1.0394, and IS moved from TREF = 30 C to 27 C by EG = 1.188 eV
    # and XTI = 1.0713; at 0.6 V the current is far below IKF and the resistors drop nothing
    corners = load("corners")
    density, slope = corners.collector(tmp_path, "tt", 27)
    kelvin, reference, emission = 300.15, 303.15, 1.0394
    thermal = 8.617333e-5 * kelvin
    saturation = 4.5584e-18 * 0.87913 * (kelvin / reference) ** (1.0713 / emission) * math.exp(
        -1.188 / (emission * 8.617333e-5) * (1 / kelvin - 1 / reference))
    hand = saturation * math.exp(0.6 / (emission * thermal))
    assert float(density(0.6)) == pytest.approx(hand, rel=0.1)
    assert 1e3 * math.log(10) / slope == pytest.approx(1e3 * math.log(10) * emission * thermal, rel=0.05)
    assert float(density(-0.1)) == 0.0


# SEEDS
def test_seed_header_names_the_corner_and_seed():
    seeds = load("seeds")
    text = seeds.header("ss", 0, 7)
    assert ".option seed=7" in text and ".temp 0" in text
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text


def test_seed_header_of_an_unknown_corner_fails():
    seeds = load("seeds")
    with pytest.raises((RuntimeError, KeyError)):
        seeds.header("nokit", 27, 1)


def _tran_file(folder, freq, stopped=False):
    """A tran.txt of six taps 60 degrees apart at freq, with clk and the supply columns."""
    time = np.arange(0, 10e-6, 2e-9)
    columns = {"time": time, "v(clk)": 0.45 + 0.45 * np.sign(np.sin(2 * np.pi * freq * time))}
    for index, shift in enumerate((0, 4, 2, 3, 1, 5)):
        swing = 0.0 if stopped else 0.2
        columns[f"v(tap{index})"] = 0.6 + swing * np.sin(2 * np.pi * freq * time - np.pi / 3 * shift)
    columns.update({"i(vdd)": -1e-6 + 0 * time, "i(v.xreference.vsense)": 1.5e-7 + 0 * time,
                    "v(iref)": 0.55 + 0 * time})
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][row]:.9e}" for name in columns)
                                   for row in range(len(time))]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")


def test_seed_ring_frequency_against_the_drawn_one(tmp_path):
    seeds = load("seeds")
    _tran_file(tmp_path, 5e6)
    assert seeds.ring(tmp_path) == pytest.approx(5.0, rel=1e-3)
    _tran_file(tmp_path, 7e6)
    assert seeds.ring(tmp_path) == pytest.approx(7.0, rel=1e-3)


def test_seed_ring_stopped_and_missing(tmp_path):
    seeds = load("seeds")
    _tran_file(tmp_path, 5e6, stopped=True)
    assert seeds.ring(tmp_path) == 0.0
    from goolip import measure
    with pytest.raises(measure.MeasureError):
        seeds.ring(tmp_path / "nothing")


def _junction_bin(width, length):
    """jss, jsws, njs, xtis and tnom of the kit's nfet_01v8_lvt bin that holds W and L (m)."""
    from goolip import tech
    text = (tech.kit_root() / "libs.tech/combined/continuous/models_fet.spice").read_text()
    for block in text.split("\n.model ")[1:]:
        if not block.startswith("nlowvt_model."):
            continue
        block = block.split("\n.")[0]

        def value(key):
            found = re.search(rf"\b{key}\s*=\s*\{{?([-+\d.Ee]+)", block, re.I)
            return float(found.group(1)) if found else None
        # bins hold their lower bounds; the sizes come in um, so allow for rounding
        length_m, width_m = length * (1 + 1e-9), width * (1 + 1e-9)
        if value("lmin") <= length_m < value("lmax") and value("wmin") <= width_m < value("wmax"):
            return {key: value(key) for key in ("jss", "jsws", "njs", "xtis", "tnom")}
    raise AssertionError("no bin")


def test_well_current_against_the_junction_law(tmp_path):
    # BSIM4 source and drain diodes: I = (A jss + (P - W) jsws) F (exp(V / (njs V_T)) - 1),
    # with the gate edge left out of the perimeter (perMod = 1, no jswgs in the card) and
    # F = exp((Eg(Tnom)/V_T(Tnom) - Eg(T)/V_T(T) + xtis ln(T/Tnom)) / njs); the hand figure
    # ignores the kit's narrowing of the junction width, so it reads about 12% low
    corners = load("corners")
    from goolip import netlist, table
    sizes = table.osc_sizes(ROOT / "design/osc_sizes.toml")
    text, areas, _tail_units, well = corners.sensed(netlist.osc(sizes, "test"))
    assert well == "iref"
    nodes = sorted(areas)
    output = corners.ngspice(tmp_path, "op.spice", corners.op_deck(text, "ss", 0, nodes))
    sensed = corners.printed(output, "i(v.xdut.vwell)")
    base = corners.printed(output, "v(iref)")
    level = {node: corners.printed(output, f"v({node if node.startswith('tap') else 'xdut.' + node})")
             for node in nodes}
    perimeter, width = {}, {}
    for line in text.splitlines():
        if line.startswith("XMD"):
            words = line.split()
            keys = dict(word.split("=") for word in words[6:])
            for node, side in ((words[1], "D"), (words[3], "S")):
                perimeter[node] = perimeter.get(node, 0.0) + float(keys[f"P{side}"])
                width[node] = width.get(node, 0.0) + float(keys["W"])
    pair = sizes["pair"]
    card = _junction_bin(pair["width"] * 1e-6, pair["length"] * 1e-6)
    boltzmann, kelvin, nominal = 8.617333e-5, 273.15, card["tnom"] + 273.15

    def gap(kelvin):
        return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)
    factor = math.exp((gap(nominal) / (boltzmann * nominal) - gap(kelvin) / (boltzmann * kelvin)
                       + card["xtis"] * math.log(kelvin / nominal)) / card["njs"])
    hand = sum((areas[node] * 1e-12 * card["jss"] + (perimeter[node] - width[node]) * 1e-6 * card["jsws"])
               * factor * (math.exp((base - level[node]) / (card["njs"] * boltzmann * kelvin)) - 1)
               for node in nodes)
    print(f"well current at ss 0 C: {sensed:.4g} A sensed, {hand:.4g} A by hand")
    assert sensed > 0 and 0.8 < hand / sensed < 1.05
