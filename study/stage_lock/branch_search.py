"""Branch sizings scored by the box coefficient that the runs at fixed tails predict.

usage: python3 branch_search.py FIXED_TAILS.txt coarse|fine|scaled [workers] [scale]

FIXED_TAILS.txt is probe.py's printout of candidates/fixed_tails.toml: the ring's frequency
at each corner and temperature for fixed reference currents through MM1. Each branch sizing
of the grid below is swept in temperature by branch.py at tt, ss and ff; its MM1 current at
0, 27, 60 and 120 C is turned into a frequency by interpolating the fixed-tail frequencies
(log-log in the current), and the box coefficient over those four temperatures is printed,
worst corner first. scale is the design's tail width over the 2.9 um of the fixed-tail runs
(default 1), by which MM1's current is multiplied before the look-up. A prediction only: the
chosen sizing is run on the tempco bench.
"""

import itertools
import re
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import branch  # noqa: E402
from probe import ROOT, table, tomllib, variant, _dump  # noqa: E402

TEMPS = (0, 27, 60, 80, 100, 120)
CORNERS = ("tt", "ss", "ff")
GRIDS = {
    "coarse": dict(mi1_count=(16, 64), mi2_width=(1.2, 2.4, 3.6, 4.8), mi2_length=(1, 2, 4),
                   mi3_count=(4, 5, 6, 8), mi3_width=(2,)),
    "fine": dict(mi1_count=(32, 64, 128), mi2_width=(0.84, 1.2, 1.6), mi2_length=(3, 4, 6, 8),
                 mi3_count=(4,), mi3_width=(1.8, 2.0, 2.2, 2.4)),
    "scaled": dict(mi1_count=(64,), mi2_width=(0.6, 0.84, 1.2), mi2_length=(4, 6, 8, 12),
                   mi3_count=(4,), mi3_width=(1.4, 1.6, 1.8, 2.0, 2.2)),
    "two_paths": dict(mi1_count=(64,), mi2_width=(0.42, 0.6, 0.84), mi2_length=(4, 6),
                      mi3_count=(4,), mi3_width=(1.8, 2.2, 2.6), mi4_length=(4, 8, 16, 20)),
}
LINE = re.compile(r"fixed_(\d+)\s+(\w\w)(\d+)\s+kick\S+ freq_mhz=(\S+)")


def fixed(path):
    table_ = defaultdict(dict)
    for line in Path(path).read_text().splitlines():
        found = LINE.match(line)
        if found:
            table_[(found[2], int(found[3]))][int(found[1])] = float(found[4])
    if not table_:
        raise SystemExit(f"{path}: no fixed-tail lines")
    return table_


def predicted(frequencies, corner, celsius, current):
    points = frequencies[(corner, celsius)]
    currents = sorted(points)
    if not currents[0] <= current <= currents[-1]:
        return np.nan
    return float(np.exp(np.interp(np.log(current), np.log(currents),
                                  np.log([points[value] for value in currents]))))


def sizing(mi1_count, mi2_width, mi2_length, mi3_count, mi3_width, mi4_length=None):
    rows = {
        "branch.mi1": {"device": "nfet_01v8_lvt", "width": 80, "length": 1, "count": mi1_count // 4,
                       "drain": "iref", "gate": "iref", "source": "vbn", "well": "source", "series": 1},
        "branch.mi2": {"device": "nfet_01v8", "width": mi2_width, "length": mi2_length, "count": 1,
                       "drain": "vbn", "gate": "iref", "source": "nb", "series": 1},
        "branch.mi3": {"device": "nfet_01v8_lvt", "width": mi3_width, "length": 4, "count": mi3_count,
                       "drain": "nb", "gate": "vbn", "source": "vss", "series": 1},
    }
    if mi4_length:
        # a low-threshold path beside MI2 whose share lasts to the hot end
        rows["branch.mi4"] = {"device": "nfet_01v8_lvt", "width": 0.42, "length": mi4_length, "count": 1,
                              "drain": "vbn", "gate": "iref", "source": "nb", "series": 1}
    return rows


def score(job, frequencies, base, scale):
    name, changes = job
    sizes = table.osc_sizes(text=_dump(variant(base, changes)))
    boxes, currents = {}, {}
    for corner in CORNERS:
        temps, wave = branch.sweep(name, sizes, None, corner)
        current = {t: float(np.interp(t, temps, 1e9 * wave["i(vmirror)"])) for t in TEMPS}
        freqs = [predicted(frequencies, corner, t, scale * current[t]) for t in TEMPS]
        boxes[corner] = 1e6 * (max(freqs) - min(freqs)) / (freqs[1] * 120)
        currents[corner] = current
    return name, boxes, currents


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    frequencies = fixed(argv[1])
    base = tomllib.loads((ROOT / "study/stage_lock/candidates/base_cc0ceae.toml").read_text())
    jobs = []
    grid = GRIDS[argv[2]]
    for values in itertools.product(*grid.values()):
        keys = dict(zip(grid, values))
        name = "_".join(f"{key}{value:g}" for key, value in keys.items())
        jobs.append((name, sizing(**keys)))
    workers = int(argv[3]) if len(argv) > 3 else 4
    scale = float(argv[4]) if len(argv) > 4 else 1.0
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: score(job, frequencies, base, scale), jobs))
    results.sort(key=lambda result: max(result[1].values()) if all(
        np.isfinite(list(result[1].values()))) else np.inf)
    for name, boxes, currents in results:
        shown = " ".join(f"{corner} {boxes[corner]:6.0f}" for corner in CORNERS)
        level = " ".join(f"{currents['tt'][t]:.1f}" for t in TEMPS)
        print(f"{name:40s} {shown}  tt mm1_na {level}")


if __name__ == "__main__":
    main(sys.argv)
