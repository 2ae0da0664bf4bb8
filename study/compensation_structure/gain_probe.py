"""Small-signal gain of stage 1 at the balanced point, at five corners and three temperatures.

The differential gain must exceed 2 for the ring to start. The common-mode gain tells whether the
two halves of the ring are held in antiphase: where it also exceeds 2, each half can ring on its
own and the tails do not tie them.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goolip import netlist, table, tech  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 120)


def run(lines):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.spice").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited {done.returncode}: {done.stderr[-300:]}")
    return done.stdout


def value(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"no {name} in the ngspice output")


def main(argv):
    sizes = table.osc_sizes(argv[1] if len(argv) > 1 else ROOT / "design/osc_sizes.toml")
    corners = argv[2].split(",") if len(argv) > 2 else CORNERS
    ring = netlist.ring(sizes, "study/compensation_structure/gain_probe.py", source="the size table")
    kit = tech.kit_root()
    for corner in corners:
        for celsius in TEMPS:
            bench = [f"goolip stage gain at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
                     f".include {ROOT / 'benches/bench_cells.spice'}", ring,
                     "vdd vdd 0 0.9", "vreference reference 0 0.9", "vload load 0 0.9",
                     "xreference iref reference reference_mirror",
                     "xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 vbn ring",
                     "xload1 tap0 tap3 load vbn tap_load", "xload2 tap1 tap4 load vbn tap_load",
                     "xload3 tap2 tap5 load vbn tap_load"]

            # BALANCED LEVEL
            # The closed ring's operating point is its balanced, not yet oscillating, state.
            level = value(run(bench + [".control", f"option temp={celsius}", "op",
                                       "print v(tap0)", ".endc", ".end"]), "v(tap0)")

            # OPEN LOOP
            # Stage 1's inputs are held at the balanced level with a differential AC source.
            output = run(bench + [f"vplus tap5 0 dc {level} ac 0.5", f"vminus tap2 0 dc {level} ac -0.5",
                                  ".control", f"option temp={celsius}", "ac dec 5 100 1meg",
                                  "let gain = abs(v(tap0) - v(tap3))", "print gain[0]", ".endc", ".end"])
            common = run(bench + [f"vplus tap5 0 dc {level} ac 1", f"vminus tap2 0 dc {level} ac 1",
                                  ".control", f"option temp={celsius}", "ac dec 5 100 1meg",
                                  "let gain = abs(v(tap0) + v(tap3)) / 2", "print gain[0]", ".endc", ".end"])

            # SECOND SIMULATION
            # The common-mode gain again, from two operating points with both inputs 1 mV above and
            # below the balanced level. It checks the AC figure for a factor of 2, and its sign
            # (positive where the stage inverts the common mode, as the ring needs for it to ring).
            shifted = []
            for step in (0.001, -0.001):
                point = run(bench + [f"vplus tap5 0 dc {level + step}", f"vminus tap2 0 dc {level + step}",
                                     ".control", f"option temp={celsius}", "op",
                                     "let level = (v(tap0) + v(tap3)) / 2", "print level",
                                     ".endc", ".end"])
                shifted.append(value(point, "level"))
            print(f"stage_gain_{corner}_{celsius}c = {value(output, 'gain[0]'):.4g}")
            print(f"common_mode_gain_{corner}_{celsius}c = {value(common, 'gain[0]'):.4g}")
            print(f"common_mode_gain_dc_{corner}_{celsius}c = {(shifted[1] - shifted[0]) / 0.002:.4g}")
            print(f"balanced_level_{corner}_{celsius}c = {level:.4g}")


if __name__ == "__main__":
    main(sys.argv)
