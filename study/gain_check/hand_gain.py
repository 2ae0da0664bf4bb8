"""Stage gain of the gain bench against gm / g_out from the operating point at one corner."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goolip import measure, table, tech  # noqa: E402

# Stage 2 drives tap4 through MD2P; tap4 is loaded by MP2N on MN2N at node x2n.
PROBES = {"pair": "md2p", "load": "mp2n", "diode": "mn2n"}
KEYS = ("gm", "gds")


def deck(corner, temp, control):
    bench = (ROOT / "benches/gain.spice").read_text().splitlines()
    start = bench.index(".control")
    head = [f"goolip gain check at {corner} {temp} C",
            f".lib {tech.kit_root()}/libs.tech/combined/sky130.lib.spice {corner}",
            f".temp {temp}", ".param vdd=0.9",
            f".include {ROOT / 'benches/bench_cells.spice'}", f".include {ROOT / 'cells/osc.spice'}"]
    return "\n".join(head + bench[1:start] + [".control"] + control + [".endc", ".end"]) + "\n"


def parameter(name, role, number, key, sizes):
    device = sizes[role]["device"]
    return f"@m.xdut.x{name}_{number}.msky130_fd_pr__{device}[{key}]"


def run(text, folder):
    # the kit's models want ngspice's HSPICE compatibility, as signoff sets it for the bench
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.spice").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def hand_gain(corner="tt", temp=27):
    """gm of the pair over the conductance at its drain, and the bench's AC gain."""
    sizes = table.osc_sizes(ROOT / "design/osc_sizes.toml")
    names = [parameter(PROBES[role], role, number, key, sizes)
             for role in PROBES for number in range(1, sizes[role]["count"] + 1) for key in KEYS]
    with tempfile.TemporaryDirectory() as work:
        folder = Path(work)
        output = run(deck(corner, temp, ["set num_threads=1", "save all " + " ".join(names), "op",
                                         "print " + " ".join(names)]), folder)
        values = {}
        for name in names:
            found = re.search(re.escape(name) + r"\s*=\s*(\S+)", output)
            if not found:
                raise RuntimeError(f"no {name} in the operating point")
            values[name] = float(found.group(1))
        bench = (ROOT / "benches/gain.spice").read_text().splitlines()
        control = bench[bench.index(".control") + 1:bench.index(".endc")]
        run(deck(corner, temp, control), folder)
        ac = measure.gain(folder)["stage_gain"]

    def total(role, key):
        return sum(values[parameter(PROBES[role], role, number, key, sizes)]
                   for number in range(1, sizes[role]["count"] + 1))

    # MP's source sits on MN's diode, whose conductance degenerates MP's output conductance.
    diode = total("diode", "gm") + total("diode", "gds")
    load = total("load", "gds") / (1 + (total("load", "gm") + total("load", "gds")) / diode)
    hand = total("pair", "gm") / (total("pair", "gds") + load)
    return {"gm_pair_ns": 1e9 * total("pair", "gm"), "gds_pair_ns": 1e9 * total("pair", "gds"),
            "g_load_ns": 1e9 * load, "hand_gain": hand, "ac_gain": ac, "ratio": ac / hand}


def main(argv):
    corner = argv[1] if len(argv) > 1 else "tt"
    temp = float(argv[2]) if len(argv) > 2 else 27
    for name, value in hand_gain(corner, temp).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main(sys.argv)
