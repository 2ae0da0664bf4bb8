"""Switching threshold of the buffer's first inverter, alone, from a dc sweep.

usage: python3 thresholds.py CANDIDATES.toml POINTS

CANDIDATES.toml is as in study/stage_lock/probe.py; POINTS is a list of corner:celsius. The
inverter of the candidate's [buffer.inverter_n] and [buffer.inverter_p] rows, unloaded on
0.9 V, is swept at its input; its threshold is the input at which the output equals the input.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study/stage_lock"))

from probe import candidates, ngspice  # noqa: E402

from goolip import netlist, tech  # noqa: E402

BUILD = ROOT / "build/study/buffer_margins/thresholds"


def threshold(name, sizes, corner, celsius):
    kit = tech.kit_root()
    lines = [f"goolip first inverter threshold at {corner}",
             f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
             "vdd vdd 0 0.9", "vss vss 0 0", "vin input 0 0"]
    lines += netlist._inverter(sizes["buffer"], "BI", "input", "output")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"option temp={celsius}", "dc vin 0 0.9 1m", "wrdata dc.txt v(output)", ".endc", ".end"]
    folder = BUILD / name / f"{corner}{celsius}"
    ngspice(folder, "dc.spice", "\n".join(lines) + "\n")
    text = (folder / "dc.txt").read_text().splitlines()
    data = np.array([[float(word) for word in line.split()] for line in text[1:]])
    vin, vout = data[:, 0], data[:, 1]
    index = int(np.argmax(vout - vin < 0))
    fraction = (vout[index - 1] - vin[index - 1]) / ((vout[index - 1] - vin[index - 1]) - (vout[index] - vin[index]))
    return vin[index - 1] + fraction * (vin[index] - vin[index - 1])


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    places = [(item.split(":")[0], int(item.split(":")[1])) for item in argv[2].split(",")]
    for name, (sizes, _reference) in candidates(argv[1]).items():
        for corner, celsius in places:
            print(f"{name:28s} {corner}{celsius:<4d} threshold_v={threshold(name, sizes, corner, celsius):.4f}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
