import math

import klayout.db as kdb
import pytest

from goolip import mos, tech


def region(device, layer):
    cell = device.cell
    index = device.layout.layer(*tech.LAYERS[layer])
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def area_um2(shapes):
    return shapes.area() * mos.DBU * mos.DBU


# SIZE LIMITS OF THE MODEL BINS
LIMITS = [
    # device, (width, length) just past a limit, the same at the limit
    ("nfet_01v8_lvt", (0.415, 0.5), (0.42, 0.5)),
    ("nfet_01v8_lvt", (1.0, 0.145), (1.0, 0.15)),
    ("pfet_01v8_lvt", (0.84, 0.345), (0.84, 0.35)),
    ("pfet_01v8_lvt", (0.415, 0.35), (0.42, 0.35)),
    ("nfet_01v8", (0.42, 0.145), (0.42, 0.15)),
    ("nfet_01v8", (0.415, 0.15), (0.42, 0.15)),
    ("pfet_01v8", (0.42, 0.145), (0.42, 0.15)),
    ("pfet_01v8", (0.415, 0.15), (0.42, 0.15)),
    ("nfet_01v8_lvt", (1.0, 20.205), (1.0, 20.2)),
    ("pfet_01v8", (1010.005, 0.15), (1010.0, 0.15)),
]


@pytest.mark.parametrize("device, outside, inside", LIMITS)
def test_size_limit(device, outside, inside):
    with pytest.raises(mos.DeviceError, match="no model bin"):
        mos.mos(device, *outside)
    built = mos.mos(device, *inside, tap=None)
    assert len(built.gates) == 1


def test_unknown_device_fails():
    with pytest.raises(mos.DeviceError, match="unknown device"):
        mos.mos("nfet_03v3", 1.0, 0.5)


def test_wrong_kit_name_fails():
    with pytest.raises(mos.DeviceError, match="nokit"):
        mos.mos("nfet_01v8", 1.0, 0.5, kit="nokit")


@pytest.mark.parametrize("arguments", [
    {"width": "0.84"},
    {"width": None},
    {"width": True},
    {"width": math.nan},
    {"width": -0.84},
    {"width": 0},
    {"length": "half"},
    {"length": 0.0},
    {"fingers": 2.0},
    {"fingers": 0},
    {"fingers": "2"},
    {"columns": 0},
    {"dummies": -1},
    {"dummies": 2},
    {"tap": "donut"},
    {"width": 0.8401},
])
def test_garbled_parameter_fails(arguments):
    values = {"width": 0.84, "length": 0.5}
    values.update(arguments)
    with pytest.raises(mos.DeviceError):
        mos.mos("nfet_01v8_lvt", values.pop("width"), values.pop("length"), **values)


# GEOMETRY AGAINST A COUNT BY HAND
# W 0.84 fits two contacts of 0.17 at 0.17 spacing with 0.06 to each edge,
# W 0.42 and W 0.55 fit one, W 1 fits three. Gate area is fingers x W x L.
HAND = [
    ("nfet_01v8_lvt", 0.84, 0.5, 2, 0, 2, 2, 0.84),
    ("nfet_01v8", 1.0, 0.5, 4, 1, 6, 3, 2.0),
    ("pfet_01v8_lvt", 0.84, 0.35, 1, 0, 1, 2, 0.294),
    ("pfet_01v8", 0.42, 0.15, 1, 0, 1, 1, 0.063),
    ("pfet_01v8", 0.55, 0.18, 3, 0, 3, 1, 0.297),
]


@pytest.mark.parametrize("device, width, length, fingers, dummies, gates, per_column, area", HAND)
def test_geometry_by_hand(device, width, length, fingers, dummies, gates, per_column, area):
    built = mos.mos(device, width, length, fingers=fingers, dummies=dummies)
    diff = region(built, "diff")
    poly = region(built, "poly")
    gate_region = diff & poly
    assert gate_region.count() == gates
    assert len(built.gates) == fingers
    assert built.gate_area() == pytest.approx(area)
    active = kdb.Region()
    for gate in built.gates:
        active.insert(gate)
    assert area_um2(active & gate_region) == pytest.approx(area)

    contacts = region(built, "licon") & diff
    regions = fingers + 2 * dummies + 1
    assert contacts.count() == per_column * regions


def test_pmos_sits_in_nwell_with_its_tap():
    built = mos.mos("pfet_01v8_lvt", 0.84, 0.35)
    well = region(built, "nwell")
    assert (region(built, "diff") - well).is_empty()
    assert (region(built, "tap") - well).is_empty()
    assert region(built, "nsdm").covering(region(built, "tap")).count() == 1


def test_nmos_has_no_nwell():
    built = mos.mos("nfet_01v8", 0.42, 0.15)
    assert region(built, "nwell").is_empty()
    assert region(built, "lvtn").is_empty()


def test_lvt_flavours_carry_lvtn():
    assert not region(mos.mos("nfet_01v8_lvt", 0.84, 0.5), "lvtn").is_empty()
    assert not region(mos.mos("pfet_01v8_lvt", 0.84, 0.35), "lvtn").is_empty()


def test_tap_forms():
    ring = region(mos.mos("nfet_01v8", 1.0, 0.5, tap="ring"), "tap")
    assert ring.count() == 1 and not ring.holes().is_empty()
    strip = region(mos.mos("nfet_01v8", 1.0, 0.5, tap="strip"), "tap")
    assert strip.count() == 1 and strip.holes().is_empty()
    single = mos.mos("nfet_01v8", 1.0, 0.5, fingers=4, dummies=1, tap="single")
    tap = region(single, "tap")
    assert tap.count() == 1
    assert (region(single, "licon") & tap).count() == 1
    assert set(mos.mos("nfet_01v8", 1.0, 0.5, tap=None).terminals) == {"g", "s", "d"}


def test_terminals_lie_on_m1():
    built = mos.mos("nfet_01v8_lvt", 0.84, 0.5, fingers=2)
    metal = region(built, "m1")
    assert set(built.terminals) == {"g", "s", "d", "b"}
    for name, shapes in built.terminals.items():
        for layer, shape in shapes:
            assert layer == "m1"
            assert (kdb.Region(shape) - metal).is_empty(), name


def test_dummies_are_shorted_and_off():
    built = mos.mos("nfet_01v8", 1.0, 0.5, fingers=4, dummies=1)
    assert len(built.dummy_gates) == 2
    assert [nets for nets in built.finger_nets] == [
        ("g", "s", "d"), ("g", "d", "s"), ("g", "s", "d"), ("g", "d", "s")]
