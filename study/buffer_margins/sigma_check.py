"""The kit's threshold mismatch against sigma.py: many diode devices on equal currents.

usage: python3 sigma_check.py DEVICE W L [count]

Each of COUNT diode-connected devices carries 10 nA at tt and 27 C with the kit's mismatch
alone (the header of study/stage_lock/seeds.py, seed 1); in weak inversion the spread of
their gate voltages is the spread of their thresholds.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study/stage_lock"))

from probe import ngspice  # noqa: E402
from seeds import header  # noqa: E402

BUILD = ROOT / "build/study/buffer_margins/sigma_check"


def main(argv):
    device, width, length = argv[1], float(argv[2]), float(argv[3])
    count = int(argv[4]) if len(argv) > 4 else 200
    pfet = device.startswith("pfet")
    lines = ["goolip threshold mismatch check", header("tt", 27, 1), "vdd vdd 0 0.9"]
    for index in range(count):
        if pfet:
            lines += [f"x{index} g{index} g{index} vdd vdd sky130_fd_pr__{device} W={width:g} L={length:g}",
                      f"i{index} g{index} 0 10n"]
        else:
            lines += [f"x{index} g{index} g{index} 0 0 sky130_fd_pr__{device} W={width:g} L={length:g}",
                      f"i{index} vdd g{index} 10n"]
    lines += [".control", "set num_threads=1", "op",
              "print " + " ".join(f"v(g{index})" for index in range(count)), ".endc", ".end"]
    folder = BUILD / f"{device}_{width:g}_{length:g}"
    output = ngspice(folder, "check.spice", "\n".join(lines) + "\n")
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.strip().startswith("v(g")]
    print(f"{device} {width:g}/{length:g}: {len(values)} devices, gate spread sigma_mv={1e3 * np.std(values, ddof=1):.2f}")


if __name__ == "__main__":
    main(sys.argv)
