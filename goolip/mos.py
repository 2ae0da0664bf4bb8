"""MOS devices drawn to the SKY130 rules with klayout.db."""

import math
from dataclasses import dataclass, field
from numbers import Real

import klayout.db as kdb

from goolip import tech

TAPS = ("ring", "strip", "single", None)
GRID = 5  # nm, manufacturing grid
DBU = 0.001  # um per database unit


class DeviceError(ValueError):
    pass


@dataclass
class Device:
    cell: kdb.Cell
    layout: kdb.Layout
    device: str
    width: float
    length: float
    fingers: int
    dummies: int
    terminals: dict = field(default_factory=dict)  # name: list of (layer, Box)
    gates: list = field(default_factory=list)  # active gate boxes, nm
    dummy_gates: list = field(default_factory=list)
    finger_nets: list = field(default_factory=list)  # (gate net, left net, right net)

    def gate_area(self):
        """Drawn area of the active gates in um²."""
        return sum(box.width() * box.height() for box in self.gates) * DBU * DBU


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise DeviceError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DeviceError(f"{name} must be positive, not {value!r}")
    return float(value)


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DeviceError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise DeviceError(f"{name} must be at least {least}, not {value}")
    return value


def _on_grid(name, value):
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise DeviceError(f"{name} {value} um is off the {GRID} nm grid")
    return nm


def _snap(value):
    return (value // GRID) * GRID


def _row(start, stop, size, space):
    """Centred positions of as many squares of size and space as fit in start..stop."""
    pitch = size + space
    count = (stop - start - size) // pitch + 1
    if count < 1:
        return []
    span = count * pitch - space
    first = start + _snap((stop - start - span) // 2)
    return [first + index * pitch for index in range(count)]


def outer_region(rule, columns=1):
    """Length of an outer source or drain region beyond its gate, in nm."""
    contact_span = columns * rule("licon.1") + (columns - 1) * rule("licon.2")
    return max(rule("licon.5") + contact_span + rule("licon.11"), rule("poly.7"))


def mos(device, width, length, fingers=1, columns=1, tap="ring", dummies=0,
        name=None, layout=None, kit="sky130A"):
    """Draw a MOS device: W per finger and L in um.

    Terminals are on m1: g (gate pad), s (source strap), d (drain strap) and
    b (body, on the tap) where a tap is drawn.
    """
    # PARAMETERS
    if kit not in tech.KITS:
        raise DeviceError(f"unknown kit {kit!r}: goolip draws for {', '.join(tech.KITS)}")
    if device not in tech.DEVICES:
        raise DeviceError(f"unknown device {device!r}: goolip draws {', '.join(tech.DEVICES)}")
    width = _number("W", width)
    length = _number("L", length)
    fingers = _count("fingers", fingers, 1)
    columns = _count("contact columns", columns, 1)
    dummies = _count("dummies", dummies, 0)
    if dummies > 1:
        raise DeviceError(f"dummies is the number at each end, 0 or 1, not {dummies}")
    if tap not in TAPS:
        raise DeviceError(f"tap must be one of {TAPS}, not {tap!r}")
    try:
        tech.check_bin(device, length, width, kit)
    except tech.TechError as error:
        raise DeviceError(str(error)) from None
    w = _on_grid("W", width)
    l = _on_grid("L", length)

    rule = tech.rules(kit).nm
    pmos = device.startswith("pfet")
    lvt = device.endswith("_lvt")
    if name is None:
        name = f"{device}_w{w}_l{l}_f{fingers}"
    if layout is None:
        layout = kdb.Layout()
        layout.dbu = DBU
    cell = layout.create_cell(name)
    layers = {key: layout.layer(*value) for key, value in tech.LAYERS.items()}

    def box(layer, left, bottom, right, top):
        shape = kdb.Box(left, bottom, right, top)
        cell.shapes(layers[layer]).insert(shape)
        return shape

    # CONTACT COLUMNS
    contact = rule("licon.1")
    contact_space = rule("licon.2")
    contact_span = columns * contact + (columns - 1) * contact_space
    to_gate = rule("licon.11")
    end_region = outer_region(rule, columns)
    inner_region = max(2 * to_gate + contact_span, rule("poly.2"))
    total = fingers + 2 * dummies

    # DIFFUSION AND GATES
    regions = []  # (left, right) of every source or drain region
    x = 0
    regions.append((x, x + end_region))
    x += end_region
    gate_x = []
    for index in range(total):
        gate_x.append((x, x + l))
        x += l
        region = end_region if index == total - 1 else inner_region
        regions.append((x, x + region))
        x += region
    diff_right = x
    box("diff", 0, 0, diff_right, w)

    # Dummy regions take the net of the nearest active region, so each dummy
    # has its source and drain shorted and drops out of LVS.
    nets = []
    for index in range(total + 1):
        active = min(max(index, dummies), dummies + fingers)
        nets.append("s" if (active - dummies) % 2 == 0 else "d")

    # GATE BAR AND CONTACT
    endcap = rule("poly.8")
    poly_licon_to_diff = rule("licon.14")
    poly_over_licon = rule("licon.8a")
    bar_bottom = w + max(rule("poly.4"), poly_licon_to_diff - poly_over_licon,
                         rule("npc.4") + rule("licon.15") - poly_over_licon)
    if dummies:
        bar_bottom = max(bar_bottom, w + endcap + rule("poly.2"))
    licon_bottom = bar_bottom + poly_over_licon
    licon_top = licon_bottom + contact
    bar_top = licon_top + poly_over_licon
    npc_margin = rule("licon.15")

    m1_space = rule("m1.2")
    m1_end = rule("m1.5")
    m1_side = rule("m1.4")
    via_size = rule("ct.1")
    first_m1_left = regions[0][0] + rule("licon.5") - m1_side
    pad_size = max(via_size + 2 * m1_end,
                   math.ceil(math.sqrt(rule("m1.6")) / GRID) * GRID)
    pad_right = first_m1_left - m1_space
    pad_left = pad_right - pad_size
    pad_middle = (pad_left + pad_right) // 2
    gate_licon_left = _snap(pad_middle - contact // 2)
    gate_licon = (gate_licon_left, licon_bottom, gate_licon_left + contact, licon_top)
    bar_left = gate_licon_left - poly_over_licon

    gates, dummy_gates = [], []
    for index, (left, right) in enumerate(gate_x):
        gate = kdb.Box(left, 0, right, w)
        if dummies <= index < dummies + fingers:
            box("poly", left, -endcap, right, bar_bottom)
            gates.append(gate)
        else:
            dummy_gates.append(gate)
    box("poly", bar_left, bar_bottom, gate_x[dummies + fingers - 1][1], bar_top)
    box("licon", *gate_licon)
    box("npc", gate_licon[0] - npc_margin, licon_bottom - npc_margin,
        gate_licon[2] + npc_margin, licon_top + npc_margin)

    li_end = rule("li.5")
    gate_li = box("li", gate_licon[0] - li_end, licon_bottom - li_end,
                  gate_licon[2] + li_end, licon_top + li_end)
    pad_bottom = (licon_bottom + licon_top) // 2 - pad_size // 2
    pad_bottom = _snap(pad_bottom)
    box("mcon", gate_licon[0], licon_bottom, gate_licon[2], licon_top)
    gate_pad = box("m1", pad_left, pad_bottom, pad_right, pad_bottom + pad_size)

    # SOURCE AND DRAIN CONTACTS
    along = rule("licon.5c")
    contact_rows = _row(along, w - along, contact, contact_space)
    if not contact_rows:
        raise DeviceError(f"W {width} um leaves no room for a diffusion contact")
    li_bottom = min(contact_rows[0] - li_end, 0)
    li_top = max(contact_rows[-1] + contact + li_end, w)
    via_rows = _row(li_bottom, li_top, via_size, rule("ct.2"))

    source_strap_top = min(li_bottom - m1_end - m1_space, -m1_space - m1_end)
    source_strap_bottom = source_strap_top - max(rule("m1.1"), pad_size)
    drain_strap_bottom = max(bar_top, li_top + m1_end, pad_bottom + pad_size) + m1_space
    drain_strap_top = drain_strap_bottom + max(rule("m1.1"), pad_size)

    columns_by_net = {"s": [], "d": []}
    li_columns = []
    for index, (left, right) in enumerate(regions):
        column_left = left + (rule("licon.5") if index == 0 else to_gate)
        for column in range(columns):
            x0 = column_left + column * (contact + contact_space)
            for y in contact_rows:
                box("licon", x0, y, x0 + contact, y + contact)
        li_columns.append(box("li", column_left, li_bottom,
                              column_left + contact_span, li_top))
        via_columns = _row(column_left, column_left + contact_span, via_size, rule("ct.2"))
        for x0 in via_columns:
            for y in via_rows:
                box("mcon", x0, y, x0 + via_size, y + via_size)
        m1_left = via_columns[0] - m1_side
        m1_right = via_columns[-1] + via_size + m1_side
        net = nets[index]
        if net == "s":
            box("m1", m1_left, source_strap_bottom, m1_right, via_rows[-1] + via_size + m1_end)
        else:
            box("m1", m1_left, via_rows[0] - m1_end, m1_right, drain_strap_top)
        columns_by_net[net].append((m1_left, m1_right))

    terminals = {"g": [("m1", gate_pad)]}
    source = columns_by_net["s"]
    terminals["s"] = [("m1", box("m1", source[0][0], source_strap_bottom,
                                 source[-1][1], source_strap_top))]
    drain = columns_by_net["d"]
    terminals["d"] = [("m1", box("m1", drain[0][0], drain_strap_bottom,
                                 drain[-1][1], drain_strap_top))]

    # DUMMY GATE TIES
    # Each dummy gate is tied on li to its outer region, so the dummy is off and
    # all three of its terminals share one net.
    lowest = {"m1": source_strap_bottom}
    if dummies:
        tie_top = min(-poly_licon_to_diff, li_bottom - rule("li.3") - li_end)
        tie_bottom = tie_top - contact
        lowest["li"] = tie_bottom - li_end
        lowest["poly"] = tie_bottom - poly_over_licon
        lowest["npc"] = tie_bottom - npc_margin
        for side, gate in ((0, dummy_gates[0]), (total, dummy_gates[-1])):
            middle = (gate.left + gate.right) // 2
            tie_left = _snap(middle - contact // 2)
            tie = (tie_left, tie_bottom, tie_left + contact, tie_top)
            reach = rule("licon.8")
            box("poly", gate.left, tie_bottom - poly_over_licon, gate.right, w + endcap)
            box("poly", min(gate.left, tie[0] - reach), tie_bottom - poly_over_licon,
                max(gate.right, tie[2] + reach), tie_top + poly_over_licon)
            box("licon", *tie)
            box("npc", tie[0] - npc_margin, tie[1] - npc_margin,
                tie[2] + npc_margin, tie[3] + npc_margin)
            column = li_columns[side]
            box("li", min(column.left, tie[0]), tie_bottom - li_end,
                max(column.right, tie[2]), tie_top + li_end)
            box("li", column.left, tie_bottom - li_end, column.right, column.top)

    # IMPLANT AND THRESHOLD LAYERS
    implant = rule("n/psdm.5a")
    device_implant = "psdm" if pmos else "nsdm"
    tap_implant = "nsdm" if pmos else "psdm"
    box(device_implant, -implant, -implant, diff_right + implant, w + implant)
    if lvt:
        margin = rule("lvtn.4b")
        box("lvtn", -margin, -margin, diff_right + margin, w + margin)

    # BODY TAP
    # The decks set no tap enclosure across a strip, so the diffusion one is used.
    tap_width = contact + 2 * rule("licon.5c")
    inner_bottom = lowest["m1"] - m1_space
    if dummies:
        inner_bottom = min(inner_bottom, lowest["li"] - rule("li.3"),
                           lowest["poly"] - rule("poly.5"),
                           lowest["npc"] - rule("licon.13") + rule("licon.5c"))
    inner_left = min(gate_li.left - rule("li.3"),
                     gate_licon[0] - npc_margin - rule("licon.13"),
                     -rule("difftap.3"),
                     -rule("poly.6"))
    inner_left = min(inner_left, bar_left - rule("poly.5"))
    inner_right = diff_right + max(rule("difftap.3"), rule("poly.6"))
    inner_top = drain_strap_top + m1_space
    outline = kdb.Box(0, 0, diff_right, w)
    tap_boxes = []
    if tap == "ring":
        outer = kdb.Box(inner_left - tap_width, inner_bottom - tap_width,
                        inner_right + tap_width, inner_top + tap_width)
        tap_boxes = [
            kdb.Box(outer.left, outer.bottom, outer.right, inner_bottom),
            kdb.Box(outer.left, inner_top, outer.right, outer.top),
            kdb.Box(outer.left, inner_bottom, inner_left, inner_top),
            kdb.Box(inner_right, inner_bottom, outer.right, inner_top),
        ]
    elif tap == "strip":
        tap_boxes = [kdb.Box(inner_left - tap_width, inner_bottom - tap_width,
                             inner_right + tap_width, inner_bottom)]
    elif tap == "single":
        length_along = contact + 2 * rule("licon.7")
        tap_boxes = [kdb.Box(0, inner_bottom - tap_width, length_along, inner_bottom)]
    if tap_boxes:
        region = kdb.Region()
        for item in tap_boxes:
            region.insert(item)
        region.merge()
        for polygon in region.each():
            cell.shapes(layers["tap"]).insert(polygon)
            cell.shapes(layers["li"]).insert(polygon)
        enclosure = rule("n/psdm.5b")
        cell.shapes(layers[tap_implant]).insert(region.sized(enclosure))
        for item in tap_boxes:
            horizontal = item.width() >= item.height()
            if horizontal:
                xs = _row(item.left + rule("licon.7"), item.right - rule("licon.7"),
                          contact, contact_space)
                y = item.bottom + (item.height() - contact) // 2
                spots = [(x0, _snap(y)) for x0 in xs]
            else:
                ys = _row(item.bottom + rule("licon.7"), item.top - rule("licon.7"),
                          contact, contact_space)
                x0 = item.left + (item.width() - contact) // 2
                spots = [(_snap(x0), y0) for y0 in ys]
            for x0, y0 in spots:
                box("licon", x0, y0, x0 + contact, y0 + contact)
        body = tap_boxes[0]
        xs = _row(body.left + m1_end, body.right - m1_end, via_size, rule("ct.2"))
        y = _snap(body.bottom + (body.height() - via_size) // 2)
        for x0 in xs:
            box("mcon", x0, y, x0 + via_size, y + via_size)
        body_m1 = box("m1", xs[0] - m1_end, body.bottom, xs[-1] + via_size + m1_end, body.top)
        terminals["b"] = [("m1", body_m1)]
        outline += region.bbox()

    # NWELL
    if pmos:
        well = outline.enlarged(rule("difftap.8"), rule("difftap.8"))
        if tap_boxes:
            well = well + region.bbox().enlarged(rule("difftap.10"), rule("difftap.10"))
        box("nwell", well.left, well.bottom, well.right, well.top)

    finger_nets = []
    for index in range(dummies, dummies + fingers):
        finger_nets.append(("g", nets[index], nets[index + 1]))

    return Device(cell=cell, layout=layout, device=device, width=width, length=length,
                  fingers=fingers, dummies=dummies, terminals=terminals,
                  gates=gates, dummy_gates=dummy_gates, finger_nets=finger_nets)


def label(device, names=None):
    """Put a label and a pin shape on m1 for each terminal."""
    cell = device.cell
    layout = cell.layout()
    text_layer = layout.layer(*tech.LAYERS["m1_label"])
    pin_layer = layout.layer(*tech.LAYERS["m1_pin"])
    for terminal, shapes in device.terminals.items():
        port = (names or {}).get(terminal, terminal)
        _, shape = shapes[0]
        cell.shapes(pin_layer).insert(shape)
        centre = shape.center()
        cell.shapes(text_layer).insert(kdb.Text(port, kdb.Trans(centre.x, centre.y)))
