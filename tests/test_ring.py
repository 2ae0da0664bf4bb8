import re
from pathlib import Path

import pytest

from goolip import netlist, table, tech

CASES = Path(__file__).parent / "cases"
SAMPLE = (CASES / "osc_sizes_sample.toml").read_text()


def ring_text(text=SAMPLE):
    return netlist.ring(table.osc_sizes(text=text), generator="test")


def instances(text, prefix):
    return [line for line in text.splitlines() if re.match(rf"X{prefix}_\d+ ", line)]


def test_ports_and_header():
    text = ring_text()
    assert text.splitlines()[0].startswith("* ring: written by test")
    assert ".subckt ring vdd vss iref tap0 tap1 tap2 tap3 tap4 tap5 vbn" in text
    assert text.rstrip().endswith(".ends ring")


def test_counts_follow_the_table():
    text = ring_text()
    sizes = table.osc_sizes(text=SAMPLE)
    for stage in (1, 2, 3):
        for side in "PN":
            assert len(instances(text, f"MD{stage}{side}")) == sizes["pair"]["count"]
            assert len(instances(text, f"MN{stage}{side}")) == sizes["diode"]["count"]
            assert len(instances(text, f"MP{stage}{side}")) == sizes["load"]["count"]
        assert len(instances(text, f"MT{stage}")) == sizes["mirror_tail"]["count"]
    assert len(instances(text, "MM1")) == sizes["mirror_input"]["count"]
    assert len(instances(text, "MSR")) == sizes["replica_sink"]["count"]


def test_no_multiplier_and_no_ideal_element():
    for line in ring_text().splitlines():
        if line.startswith("*") or line.startswith("."):
            continue
        assert line[0] == "X"
        assert not re.search(r"\bm\s*=", line, re.I)


def test_stage_one_is_crossed_from_stage_three():
    text = ring_text()
    # stage 1's positive input is stage 3's negative output, so the ring inverts once
    assert instances(text, "MD1P")[0].split()[1:4] == ["tap3", "tap5", "tail1"]
    assert instances(text, "MD1N")[0].split()[1:4] == ["tap0", "tap2", "tail1"]
    assert instances(text, "MD2P")[0].split()[1:4] == ["tap4", "tap0", "tail2"]


def test_loads_sit_in_their_own_wells():
    text = ring_text()
    assert instances(text, "MN1P")[0].split()[1:5] == ["vdd", "vdd", "x1p", "x1p"]
    assert instances(text, "MP1P")[0].split()[1:5] == ["tap0", "vbp", "x1p", "x1p"]


def replace(old, new):
    assert old in SAMPLE
    return SAMPLE.replace(old, new, 1)


@pytest.mark.parametrize("text, message", [
    (replace("[replica_sink]", "[replica_sinks]"), "unknown roles"),
    (replace("count = 16", "count = 0"), "count"),
    (replace("count = 16", "count = 2.5"), "count"),
    (replace("width = 0.42", "width = -0.42"), "width"),
    (replace("length = 0.5", "length = 0.5\nfingers = 2"), "unknown keys"),
    (replace('drain = "vbn"', 'drain = "vbp"'), "inner nodes"),
    ("[pair\n", "size table"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises((table.TableError, ValueError), match=message):
        ring_text(text)


def test_size_outside_the_kit_fails():
    with pytest.raises(tech.TechError, match="no model bin"):
        ring_text(replace("width = 0.42", "width = 0.3"))


def test_junctions_follow_the_drawn_regions():
    text = ring_text()
    # MP, 4 um wide: four fingers share their regions, so half of a 0.28 um inner region each,
    # 4 x 0.14 = 0.56 um2 and 4 + 0.28 = 4.28 um
    load = instances(text, "MP1P")[0]
    assert "AD=0.56 AS=0.56 PD=4.28 PS=4.28" in load
    # MSR, 2 um wide, is drawn alone with two outer regions of 0.265 um,
    # 2 x 0.265 = 0.53 um2 and 2 x (2 + 0.265) = 4.53 um
    sink = instances(text, "MSR")[0]
    assert "AD=0.53 AS=0.53 PD=4.53 PS=4.53" in sink


def test_series_strings():
    text = ring_text(SAMPLE + "\n".join([
        "", "[branch.mi4]", 'device = "nfet_01v8_lvt"', "width = 4", "length = 0.5", "count = 2",
        "series = 3", 'drain = "vbn"', 'gate = "vbn"', 'source = "vss"', ""]))
    strings = [line.split()[:5] for line in text.splitlines() if line.startswith("XMI4_")]
    assert strings == [
        ["XMI4_1_1", "vbn", "vbn", "mi4_1_1", "vss"], ["XMI4_1_2", "mi4_1_1", "vbn", "mi4_1_2", "vss"],
        ["XMI4_1_3", "mi4_1_2", "vbn", "vss", "vss"], ["XMI4_2_1", "vbn", "vbn", "mi4_2_1", "vss"],
        ["XMI4_2_2", "mi4_2_1", "vbn", "mi4_2_2", "vss"], ["XMI4_2_3", "mi4_2_2", "vbn", "vss", "vss"]]


def test_replica_cascode():
    text = ring_text(SAMPLE + "\n[replica_cascode]\ndevice = \"nfet_01v8_lvt\"\nwidth = 8\nlength = 0.5\ncount = 1\n")
    assert instances(text, "MCR")[0].split()[1:5] == ["vbp", "vbn", "sr", "vss"]
    assert instances(text, "MSR")[0].split()[1:5] == ["sr", "vbn", "vss", "vss"]
    assert not instances(ring_text(), "MCR")


# WELLS AND REPLICA LOOP
LOOP = "".join(f"\n[{role}]\ndevice = \"{device}\"\nwidth = {width}\nlength = {length}\ncount = 1\n"
               for role, device, width, length in (
                   ("replica_return", "nfet_01v8_lvt", 2, 4), ("replica_copy", "nfet_01v8_lvt", 2, 4),
                   ("replica_mirror", "pfet_01v8_lvt", 1, 10), ("replica_feed", "pfet_01v8_lvt", 1, 10)))


def test_pair_well_on_a_named_net():
    # the pair's isolated p-well on iref; the tails and MM1 stay on the substrate
    text = ring_text(replace("length = 0.5\ncount = 2", 'length = 0.5\ncount = 2\nwell = "iref"'))
    for stage in (1, 2, 3):
        for side in "PN":
            assert {line.split()[4] for line in instances(text, f"MD{stage}{side}")} == {"iref"}
        assert {line.split()[4] for line in instances(text, f"MT{stage}")} == {"vss"}
    assert instances(ring_text(), "MD1P")[0].split()[4] == "vss"


def test_branch_well_on_its_source():
    text = ring_text(replace('source = "vbn"', 'source = "vbn"\nwell = "source"'))
    # the sample's pass device MI3 runs from iref to vbn
    passes = [line for line in text.splitlines() if line.startswith("XMI3_")]
    assert passes and {tuple(line.split()[3:5]) for line in passes} == {("vbn", "vbn")}
    assert {line.split()[4] for line in text.splitlines() if line.startswith("XMI1_")} == {"vss"}


@pytest.mark.parametrize("well", ['"Iref"', '"tap 0"', "3", '""'])
def test_garbled_well_fails(well):
    with pytest.raises(table.TableError, match="well"):
        ring_text(replace("length = 0.5\ncount = 2", f"length = 0.5\ncount = 2\nwell = {well}"))


def test_replica_loop():
    text = ring_text(SAMPLE + LOOP)
    loads = {tuple(line.split()[1:5]) for line in instances(text, "MPR")}
    assert loads == {("rd", "vbp", "xr", "xr")}
    assert instances(text, "MRA")[0].split()[1:5] == ["rd", "rd", "vss", "vss"]
    assert instances(text, "MRB")[0].split()[1:5] == ["rg", "rd", "vss", "vss"]
    assert instances(text, "MRG")[0].split()[1:5] == ["rg", "rg", "vdd", "vdd"]
    assert instances(text, "MRH")[0].split()[1:5] == ["vbp", "rg", "vdd", "vdd"]
    assert instances(text, "MSR")[0].split()[1:5] == ["vbp", "vbn", "vss", "vss"]
    # without the loop MPR is the diode on vbp
    assert instances(ring_text(), "MPR")[0].split()[1:5] == ["vbp", "vbp", "xr", "xr"]
    assert not instances(ring_text(), "MRA")


PULL = "\n[replica_pull]\ndevice = \"nfet_01v8_lvt\"\nwidth = 1.75\nlength = 4\ncount = 1\nseries = 4\n"


def test_replica_pull():
    # the sink moves onto MPR's drain and the pull-down MRP takes its place on vbp
    text = ring_text(SAMPLE + LOOP + PULL)
    assert instances(text, "MSR")[0].split()[1:5] == ["rd", "vbn", "vss", "vss"]
    pulls = [line.split()[1:5] for line in text.splitlines() if line.startswith("XMRP_")]
    assert len(pulls) == 4 and pulls[0][:2] == ["vbp", "vbn"] and pulls[-1][2] == "vss"
    assert instances(text, "MRA")[0].split()[1:5] == ["rd", "rd", "vss", "vss"]


def test_replica_pull_without_the_loop_fails():
    with pytest.raises(table.TableError, match="replica_pull"):
        ring_text(SAMPLE + PULL)


START = "".join(f"\n[{role}]\ndevice = \"{device}\"\nwidth = {width}\nlength = {length}\ncount = 1\n"
                for role, device, width, length in (
                    ("start_copy", "pfet_01v8_lvt", 1, 10), ("start_reference", "nfet_01v8_lvt", 2, 8),
                    ("start_inverter_n", "nfet_01v8", 0.42, 1), ("start_inverter_p", "pfet_01v8_lvt", 0.42, 1),
                    ("start_switch", "nfet_01v8", 0.42, 1)))


def test_start_up_aid():
    text = ring_text(SAMPLE + LOOP + START)
    assert instances(text, "MRJ")[0].split()[1:5] == ["st", "rg", "vdd", "vdd"]
    assert instances(text, "MSJ")[0].split()[1:5] == ["st", "vbn", "vss", "vss"]
    assert instances(text, "MUN")[0].split()[1:5] == ["su", "st", "vss", "vss"]
    assert instances(text, "MUP")[0].split()[1:5] == ["su", "st", "vdd", "vdd"]
    assert instances(text, "MRS")[0].split()[1:5] == ["vbp", "su", "vss", "vss"]
    assert not instances(ring_text(SAMPLE + LOOP), "MRS")


@pytest.mark.parametrize("text", [SAMPLE + START, SAMPLE + LOOP + START[:START.index("[start_switch]")]])
def test_start_up_aid_without_its_parts_fails(text):
    with pytest.raises(table.TableError, match="start-up aid"):
        ring_text(text)


def test_part_of_the_replica_loop_fails():
    part = LOOP[:LOOP.index("[replica_feed]")]
    with pytest.raises(table.TableError, match="replica loop"):
        ring_text(SAMPLE + part)


# OSCILLATOR
BUFFER = (CASES / "buffer_sample.toml").read_text()


def osc_text(text=SAMPLE + "\n" + BUFFER):
    return netlist.osc(table.osc_sizes(text=text), generator="test")


def nodes(text, label):
    line = next(line for line in text.splitlines() if line.startswith(f"X{label}_1 "))
    return line.split()[1:5]


def test_osc_ports_and_core():
    text = osc_text()
    assert ".subckt osc vdd vss iref tap0 tap1 tap2 tap3 tap4 tap5 clk vbn" in text
    assert text.rstrip().endswith(".ends osc")
    core = [line for line in ring_text().splitlines() if line.startswith("X")]
    body = [line for line in text.splitlines() if line.startswith("X")]
    assert body[:len(core)] == core


def test_every_tap_sees_the_same_buffer_input():
    text = osc_text()
    gates = {}
    for line in text.splitlines():
        if re.match(r"XB[AB]\d[PN]_1 ", line):
            gates.setdefault(line.split()[2], []).append(line.split()[5])
    assert sorted(gates) == [f"tap{index}" for index in range(6)]
    assert all(models == ["sky130_fd_pr__nfet_01v8"] * 2 for models in gates.values())


def test_clock_edges_come_from_both_gain_stages_of_stage_three():
    text = osc_text()
    assert nodes(text, "BA3P")[:2] == ["ma3", "tap2"] and nodes(text, "BA3N")[:2] == ["oa3", "tap5"]
    assert nodes(text, "BB3P")[:2] == ["mb3", "tap5"] and nodes(text, "BB3N")[:2] == ["ob3", "tap2"]
    # one path through one inverter, the other through two, into the C-element
    assert nodes(text, "BC1")[1] == "sa3" and nodes(text, "BC2")[1] == "pb3"
    assert nodes(text, "BJB3N")[:2] == ["pb3", "sb3"]
    assert nodes(text, "BC3")[1] == "clock_p" and nodes(text, "BC8")[1] == "clock_p"
    assert nodes(text, "BON")[:2] == ["clk", "clock_p"]


def test_driver_follows_the_table():
    line = next(line for line in osc_text().splitlines() if line.startswith("XBON_1 "))
    assert "W=0.84 L=0.15" in line


def test_load_copies_take_their_own_tail():
    text = SAMPLE + "\n" + BUFFER + "\n[buffer.copy_tail]\ndevice = \"nfet_01v8_lvt\"\nwidth = 0.9\nlength = 4\ncount = 1\n"
    tails = {line.split()[0]: line for line in osc_text(text).splitlines() if re.match(r"XB[AB]\dT_1 ", line)}
    assert sorted(tails) == [f"XB{side}{stage}T_1" for side in "AB" for stage in (1, 2, 3)]
    for label, line in tails.items():
        assert ("W=0.9 " in line) is (label[3] != "3")
    assert all("W=0.9 " not in line for line in osc_text().splitlines() if line.startswith("XB"))


def test_osc_has_no_multiplier():
    for line in osc_text().splitlines():
        if line.startswith("X"):
            assert not re.search(r"\bm\s*=", line, re.I)


@pytest.mark.parametrize("text, message", [
    (SAMPLE, "no buffer"),
    (SAMPLE + "\n" + BUFFER.replace("[buffer.tail]", "[buffer.tails]"), "buffer has unknown roles"),
    (SAMPLE + "\n" + BUFFER.replace("length = 4", "length = -4", 1), "length"),
])
def test_garbled_buffer_fails(text, message):
    with pytest.raises((table.TableError, ValueError), match=message):
        osc_text(text)
