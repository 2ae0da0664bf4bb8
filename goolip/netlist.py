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
INNER_NODES = {"vbp", "xr", "sr"} | {f"tail{n}" for n in (1, 2, 3)} | {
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


def _bulk(row, default_n="vss", default_p="vdd"):
    return default_p if row["device"].startswith("pfet") else default_n


def ring(sizes, generator, source="design/osc_sizes.toml"):
    """Ring core subcircuit: three stages, the replica, the mirror and the branch."""
    lines = [f"* ring: written by {generator} from {source}, do not edit",
             f".subckt ring {' '.join(RING_PORTS)}"]

    for number, ((in_p, in_n), (out_p, out_n)) in enumerate(STAGES, start=1):
        tail = f"tail{number}"
        lines.append(f"* STAGE {number}")
        lines += _instances(f"MD{number}P", sizes["pair"], out_n, in_p, tail, "vss")
        lines += _instances(f"MD{number}N", sizes["pair"], out_p, in_n, tail, "vss")
        for side, out in (("P", out_p), ("N", out_n)):
            node = f"x{number}{side.lower()}"
            lines += _instances(f"MN{number}{side}", sizes["diode"], "vdd", "vdd", node, node)
            lines += _instances(f"MP{number}{side}", sizes["load"], out, "vbp", node, node)
        lines += _instances(f"MT{number}", sizes["mirror_tail"], tail, "vbn", "vss", "vss")

    lines.append("* REPLICA")
    lines += _instances("MNR", sizes["replica_diode"], "vdd", "vdd", "xr", "xr")
    lines += _instances("MPR", sizes["replica_load"], "vbp", "vbp", "xr", "xr")
    if "replica_cascode" in sizes:
        lines += _instances("MCR", sizes["replica_cascode"], "vbp", "vbn", "sr", "vss")
        lines += _instances("MSR", sizes["replica_sink"], "sr", "vbn", "vss", "vss")
    else:
        lines += _instances("MSR", sizes["replica_sink"], "vbp", "vbn", "vss", "vss")

    lines.append("* MIRROR AND BRANCH")
    lines += _instances("MM1", sizes["mirror_input"], "vbn", "vbn", "vss", "vss")
    for name, row in sizes["branch"].items():
        nodes = [row[key] for key in ("drain", "gate", "source")]
        clash = set(nodes) & INNER_NODES
        if clash:
            raise ValueError(f"branch {name} uses inner nodes {sorted(clash)}")
        lines += _instances(name.upper(), row, *nodes, _bulk(row))
    lines.append(".ends ring")
    return "\n".join(lines) + "\n"
