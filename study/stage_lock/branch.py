"""Mirror current of the compensation branch against temperature, from a dc temperature sweep.

usage: python3 branch.py CANDIDATES.toml [corners]

CANDIDATES.toml is in probe.py's layout. Each candidate's reference mirror (the bench's
150 nA) feeds its branch and MM1, with a 0 V source in series with MM1's drain; the ring's
gates draw no current from vbn, so MM1's current here is the one its tails copy. Prints
MM1's current and the node voltages at 0, 27, 60, 90 and 120 C, and MM1's current over
its value at 27 C.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from goolip import measure, netlist, tech  # noqa: E402
from probe import candidates, cells  # noqa: E402

BUILD = ROOT / "build/study/stage_lock/branch"
SHOWN = (0, 27, 60, 90, 120)


def deck(sizes, corner, bench_cells):
    kit = tech.kit_root()
    lines = [f"goolip branch sweep at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
             f".include {bench_cells}", "vdd vdd 0 0.9", "vss vss 0 0", "vreference reference 0 0.9",
             "xreference iref reference reference_mirror", "vmirror vbn mirror 0"]
    lines += netlist._device("MM1", sizes["mirror_input"], "mirror", "vbn", "vss")
    for name, row in sizes["branch"].items():
        nodes = [row[key] for key in ("drain", "gate", "source")]
        lines += netlist._instances(name.upper(), row, *nodes, netlist._bulk(row, row["source"]))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "dc temp 0 120 1",
              "wrdata branch.txt i(vmirror) v(iref) v(vbn) v(nb)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(name, sizes, reference, corner):
    folder = BUILD / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "branch.spice").write_text(deck(sizes, corner, cells(folder, reference)))
    done = subprocess.run(["ngspice", "-b", "branch.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "branch.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice failed")
    names = ("i(vmirror)", "v(iref)", "v(vbn)", "v(nb)")
    temps, wave = measure.read_waveform(folder / "branch.txt", names)
    return temps, wave


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__.split("\n\n")[1])
    corners = argv[2].split(",") if len(argv) > 2 else ["tt", "ss", "ff", "sf", "fs"]
    for name, (sizes, reference) in candidates(argv[1]).items():
        for corner in corners:
            temps, wave = sweep(name, sizes, reference, corner)
            current = 1e9 * wave["i(vmirror)"]
            at = {t: float(np.interp(t, temps, current)) for t in SHOWN}
            shown = " ".join(f"{at[t]:6.1f}" for t in SHOWN)
            ratio = " ".join(f"{at[t] / at[27]:.3f}" for t in SHOWN)
            drop = 1e3 * (np.interp(0, temps, wave["v(iref)"] - wave["v(vbn)"]))
            drop_hot = 1e3 * (np.interp(120, temps, wave["v(iref)"] - wave["v(vbn)"]))
            print(f"{name:18s} {corner} mm1_na {shown} ratio {ratio} mi1_drop_mv {drop:.0f} {drop_hot:.0f}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
