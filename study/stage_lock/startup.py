"""Whole oscillator from the supply ramp on the committed tran bench, with a longer run.

usage: python3 startup.py CANDIDATES.toml POINTS STOP [workers] [max_step]

CANDIDATES.toml and POINTS are as in probe.py (corner:celsius:kick). STOP is the run's end in
microseconds and max_step the largest time step (the bench's 2n unless given); the bench's
kick at 25 us stays. Prints the time at which vbp and vbn come
within 1% of their level at the end of the run, the start of the settled window after the
kick, and the tran bench's figures over that window.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from probe import BUILD, ROOT, candidates, cells, ngspice, points  # noqa: E402

from goolip import measure, netlist, tech  # noqa: E402

BENCH = ROOT / "benches/tran.spice"
TRAN = "tran 1n 32u 0 2n"
WRITE = ("wrdata tran.txt v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) "
         "i(v.xreference.vsense) v(iref)")
KICK_END = 2.503e-5
MAX_STEP = "2n"


def deck(sizes, corner, celsius, kick, stop, bench_cells, max_step=MAX_STEP):
    bench = BENCH.read_text().splitlines()
    stripped = [line.strip() for line in bench]
    for needed in (TRAN, WRITE):
        if needed not in stripped:
            raise RuntimeError(f"{BENCH} no longer has the line {needed!r} that this study edits")
    body = []
    for line in bench[1:]:
        if line.strip() == TRAN:
            line = f"option temp={celsius}\ntran 1n {stop}u 0 {max_step}"
        elif line.strip() == WRITE:
            line = f"{WRITE} v(xdut.vbp) v(vbn)"
        elif line.strip() == ".end":
            line = f".param vdd=0.9 kick={kick}\n.end"
        body.append(line)
    kit = tech.kit_root()
    head = [f"goolip start-up study at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
            f".include {bench_cells}", netlist.osc(sizes, "study/stage_lock/startup.py", source="a candidate")]
    return "\n".join(head + body) + "\n"


def settle_time(time, wave):
    final = wave[-1]
    outside = np.nonzero(np.abs(wave - final) > 0.01 * max(abs(final), 1e-3))[0]
    return float(time[outside[-1]]) if len(outside) else 0.0


def one(job):
    name, (sizes, reference), corner, celsius, kick, stop, max_step = job
    folder = BUILD / "startup" / f"{name}_{max_step}" / f"{corner}{celsius}_kick{'+' if kick > 0 else '-'}"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, "startup.spice",
            deck(sizes, corner, celsius, kick, stop, cells(folder, reference), max_step))
    time, wave = measure.read_waveform(folder / "tran.txt", ("v(xdut.vbp)", "v(vbn)"))
    figures = {"vbp_us": 1e6 * settle_time(time, wave["v(xdut.vbp)"]),
               "vbn_us": 1e6 * settle_time(time, wave["v(vbn)"])}
    try:
        figures.update(measure.tran(folder, after=KICK_END))
    except measure.MeasureError as error:
        figures["error"] = str(error)
    return name, corner, celsius, kick, figures


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__.split("\n\n")[1])
    chosen = candidates(argv[1])
    workers = int(argv[4]) if len(argv) > 4 else 4
    max_step = argv[5] if len(argv) > 5 else MAX_STEP
    jobs = [(name, sizes, corner, celsius, kick, argv[3], max_step)
            for name, sizes in chosen.items() for corner, celsius, kick in points(argv[2])]
    with ThreadPoolExecutor(workers) as pool:
        for name, corner, celsius, kick, figures in pool.map(one, jobs):
            shown = " ".join(f"{key}={value:.4g}" for key, value in figures.items()
                             if key != "error" and not (isinstance(value, float) and math.isnan(value)))
            print(f"{name:20s} {corner}{celsius:<4d}kick{kick:+d} {shown} {figures.get('error', '')}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
