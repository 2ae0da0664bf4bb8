"""SPICE writers for the schematics."""

from goolip import mos, tech

PORTS = ("d", "g", "s", "b")


def device(row, generator):
    """Subcircuit of one device test cell, one kit instance per finger."""
    model = f"sky130_fd_pr__{row['device']}"
    if row["device"] not in tech.DEVICES:
        raise ValueError(f"unknown device {row['device']!r}")
    lines = [
        f"* {row['name']}: written by {generator} from design/devices.toml, do not edit",
        f".subckt {row['name']} {' '.join(PORTS)}",
    ]
    for finger in range(row["fingers"]):
        # fingers alternate, so odd fingers have source and drain swapped
        drain, source = ("d", "s") if finger % 2 == 0 else ("s", "d")
        lines.append(f"XM{finger + 1} {drain} g {source} b {model} "
                     f"W={row['width']:g} L={row['length']:g}")
    lines.append(f".ends {row['name']}")
    return "\n".join(lines) + "\n"


# RING CORE
RING_PORTS = ("vdd", "vss", "iref", "tap0", "tap1", "tap2", "tap3", "tap4", "tap5", "vbn")
STAGES = (
    # inputs (positive, negative), outputs (positive, negative)
    (("tap5", "tap2"), ("tap0", "tap3")),
    (("tap0", "tap3"), ("tap1", "tap4")),
    (("tap1", "tap4"), ("tap2", "tap5")),
)
INNER_NODES = {"vbp", "xr", "sr", "rd", "rg", "st", "su"} | {f"tail{n}" for n in (1, 2, 3)} | {
    f"x{n}{side}" for n in (1, 2, 3) for side in "pn"}


def _junctions(row):
    """Source and drain junctions of one instance, close to how goolip.mos would draw its group.

    A group of several parallel devices is drawn as one multi-finger device, so each
    instance gets half of a shared inner region on either side; the two outer regions at
    the group's ends are counted as inner ones. A lone device gets two outer regions.
    """
    rule = tech.rules().nm
    width = row["width"]
    if row["count"] * row.get("series", 1) > 1:
        inner = max(2 * rule("licon.11") + rule("licon.1"), rule("poly.2")) / 1000
        area, perimeter = width * inner / 2, width + inner
    else:
        outer = mos.outer_region(rule) / 1000
        area, perimeter = width * outer, 2 * (width + outer)
    return f"AD={area:.4g} AS={area:.4g} PD={perimeter:.4g} PS={perimeter:.4g}"


def _instances(name, row, drain, gate, source, bulk):
    """`count` parallel strings of `series` devices each; a string's inner nodes are name_k_j."""
    tech.check_bin(row["device"], row["length"], row["width"])
    model = f"sky130_fd_pr__{row['device']}"
    series = row.get("series", 1)
    junctions = _junctions(row)
    lines = []
    for string in range(1, row["count"] + 1):
        nodes = [drain] + [f"{name.lower()}_{string}_{step}" for step in range(1, series)] + [source]
        for step in range(series):
            label = f"X{name}_{string}" if series == 1 else f"X{name}_{string}_{step + 1}"
            lines.append(f"{label} {nodes[step]} {gate} {nodes[step + 1]} {bulk} {model} "
                         f"W={row['width']:g} L={row['length']:g} {junctions}")
    return lines


def _bulk(row, source):
    """The row's well net: its own, its source's, or the substrate or vdd by flavour.

    An nfet with a well other than vss sits in an isolated p-well (deep n-well on vdd).
    """
    well = row.get("well")
    if well == "source":
        return source
    if well:
        return well
    return "vdd" if row["device"].startswith("pfet") else "vss"


def ring(sizes, generator, source="design/osc_sizes.toml"):
    """Ring core subcircuit: three stages, the replica, the mirror and the branch."""
    lines = [f"* ring: written by {generator} from {source}, do not edit",
             f".subckt ring {' '.join(RING_PORTS)}"]
    lines += _core(sizes)
    lines.append(".ends ring")
    return "\n".join(lines) + "\n"


def _core(sizes):
    lines = []
    for number, ((in_p, in_n), (out_p, out_n)) in enumerate(STAGES, start=1):
        tail = f"tail{number}"
        lines.append(f"* STAGE {number}")
        lines += _device(f"MD{number}P", sizes["pair"], out_n, in_p, tail)
        lines += _device(f"MD{number}N", sizes["pair"], out_p, in_n, tail)
        for side, out in (("P", out_p), ("N", out_n)):
            node = f"x{number}{side.lower()}"
            lines += _device(f"MN{number}{side}", sizes["diode"], "vdd", "vdd", node)
            lines += _device(f"MP{number}{side}", sizes["load"], out, "vbp", node)
        lines += _device(f"MT{number}", sizes["mirror_tail"], tail, "vbn", "vss")

    lines.append("* REPLICA")
    lines += _device("MNR", sizes["replica_diode"], "vdd", "vdd", "xr")
    if "replica_return" in sizes:
        # MPR's drain sits on a diode, and its current comes back into vbp through a pfet
        # mirror against the sink, so MPR stays saturated where vbp runs close to xr
        lines += _device("MPR", sizes["replica_load"], "rd", "vbp", "xr")
        lines += _device("MRA", sizes["replica_return"], "rd", "rd", "vss")
        lines += _device("MRB", sizes["replica_copy"], "rg", "rd", "vss")
        lines += _device("MRG", sizes["replica_mirror"], "rg", "rg", "vdd")
        lines += _device("MRH", sizes["replica_feed"], "vbp", "rg", "vdd")
    else:
        lines += _device("MPR", sizes["replica_load"], "vbp", "vbp", "xr")
    if "start_copy" in sizes:
        # The supply ramp lifts vbp with the x nodes, and the sink alone takes tens of
        # microseconds to bring it down. While MRH's copy of MPR's current is under half of
        # the sink, st is low, su high and MRS pulls vbp down.
        lines.append("* START-UP AID")
        lines += _device("MRJ", sizes["start_copy"], "st", "rg", "vdd")
        lines += _device("MSJ", sizes["start_reference"], "st", "vbn", "vss")
        lines += _device("MUN", sizes["start_inverter_n"], "su", "st", "vss")
        lines += _device("MUP", sizes["start_inverter_p"], "su", "st", "vdd")
        lines += _device("MRS", sizes["start_switch"], "vbp", "su", "vss")
    if "replica_cascode" in sizes:
        lines += _device("MCR", sizes["replica_cascode"], "vbp", "vbn", "sr")
        lines += _device("MSR", sizes["replica_sink"], "sr", "vbn", "vss")
    elif "replica_pull" in sizes:
        # The sink takes most of MPR's current at MPR's drain, so MRA carries only the rest,
        # and the loop holds that rest, times the mirror's ratio, against the small pull-down
        # MRP on vbp. An offset of the loop's mirrors moves MPR's current only by its share
        # of that rest.
        lines += _device("MSR", sizes["replica_sink"], "rd", "vbn", "vss")
        lines += _device("MRP", sizes["replica_pull"], "vbp", "vbn", "vss")
    else:
        lines += _device("MSR", sizes["replica_sink"], "vbp", "vbn", "vss")

    lines.append("* MIRROR AND BRANCH")
    lines += _device("MM1", sizes["mirror_input"], "vbn", "vbn", "vss")
    for name, row in sizes["branch"].items():
        nodes = [row[key] for key in ("drain", "gate", "source")] + [_bulk(row, row["source"])]
        clash = set(nodes) & INNER_NODES
        if clash:
            raise ValueError(f"branch {name} uses inner nodes {sorted(clash)}")
        lines += _instances(name.upper(), row, *nodes)
    return lines


def _device(name, row, drain, gate, source):
    """Instances of a row whose well follows the table."""
    return _instances(name, row, drain, gate, source, _bulk(row, source))


# OSCILLATOR
OSC_PORTS = RING_PORTS[:-1] + ("clk", "vbn")
BUFFER_NODES = {f"{name}{side}{number}" for name in ("o", "s", "m", "t") for side in "ab"
                for number in (1, 2, 3)} | {"pa3", "pb3", "clock_n", "clock_p"} | {
    f"gate_{node}" for node in ("up", "up_series", "down_series", "down_hold")}


def _gain_stage(buffer, number, side, positive, negative):
    """NMOS pair on a PMOS mirror, its output rising when positive rises above negative."""
    mirror, tail, output = f"m{side}{number}", f"t{side}{number}", f"o{side}{number}"
    name = f"B{side.upper()}{number}"
    lines = _device(f"{name}P", buffer["pair"], mirror, positive, tail)
    lines += _device(f"{name}N", buffer["pair"], output, negative, tail)
    lines += _device(f"{name}D", buffer["mirror_diode"], mirror, mirror, "vdd")
    lines += _device(f"{name}O", buffer["mirror_output"], output, mirror, "vdd")
    tail_row = buffer["tail"] if number == 3 else buffer.get("copy_tail", buffer["tail"])
    lines += _device(f"{name}T", tail_row, tail, "vbn", "vss")
    return lines


def _inverter(buffer, name, source, drain, kind="inverter"):
    return (_device(f"{name}N", buffer[f"{kind}_n"], drain, source, "vss")
            + _device(f"{name}P", buffer[f"{kind}_p"], drain, source, "vdd"))


def _buffer(buffer):
    lines = []
    for number, ((_, _), (positive, negative)) in enumerate(STAGES, start=1):
        lines.append(f"* BUFFER GAIN STAGES ON STAGE {number}"
                     + ("" if number == 3 else ", LOAD COPIES"))
        for side, (plus, minus) in (("a", (positive, negative)), ("b", (negative, positive))):
            lines += _gain_stage(buffer, number, side, plus, minus)
            lines += _inverter(buffer, f"BI{side.upper()}{number}", f"o{side}{number}",
                               f"s{side}{number}")

    # Both inputs of the C-element fall at the same crossing of tap2 above tap5, one through
    # gain stage a and one inverter, the other through gain stage b and two. The output moves
    # only when they agree, so each clock edge waits for the slower path of the two and a slow
    # edge of one path cannot end a phase early.
    lines.append("* SECOND INVERTERS")
    lines += _inverter(buffer, "BJA3", "sa3", "pa3")
    lines += _inverter(buffer, "BJB3", "sb3", "pb3")

    lines.append("* C-ELEMENT")
    first, second, hold = "sa3", "pb3", "clock_p"
    down = [("BC1", "clock_n", first, "gate_down_series"),
            ("BC2", "gate_down_series", second, "vss"),
            ("BC3", "clock_n", hold, "gate_down_hold"),
            ("BC4", "gate_down_hold", first, "vss"),
            ("BC5", "gate_down_hold", second, "vss")]
    up = [("BC6", "gate_up", first, "vdd"),
          ("BC7", "gate_up", second, "vdd"),
          ("BC8", "clock_n", hold, "gate_up"),
          ("BC9", "gate_up_series", first, "gate_up"),
          ("BC10", "clock_n", second, "gate_up_series")]
    for name, drain, gate, source in down:
        lines += _device(name, buffer["gate_n"], drain, gate, source)
    for name, drain, gate, source in up:
        lines += _device(name, buffer["gate_p"], drain, gate, source)
    lines += _inverter(buffer, "BC11", "clock_n", "clock_p", kind="gate")

    lines.append("* OUTPUT INVERTER")
    lines += _inverter(buffer, "BO", "clock_p", "clk", kind="driver")
    return lines


def osc(sizes, generator, source="design/osc_sizes.toml"):
    """Oscillator subcircuit: the ring core and the buffer that drives clk from stage 3."""
    if "buffer" not in sizes:
        raise ValueError("the size table has no buffer")
    clash = {node for row in sizes["branch"].values()
             for node in (row["drain"], row["gate"], row["source"])} & BUFFER_NODES
    if clash:
        raise ValueError(f"branch uses buffer nodes {sorted(clash)}")
    lines = [f"* osc: written by {generator} from {source}, do not edit",
             f".subckt osc {' '.join(OSC_PORTS)}"]
    lines += _core(sizes)
    lines += _buffer(sizes["buffer"])
    lines.append(".ends osc")
    return "\n".join(lines) + "\n"
