"""SPICE writers for the schematics."""

from goolip import tech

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
