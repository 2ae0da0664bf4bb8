"""Whole oscillator with the kit's mismatch alone, seed by seed, on the committed mc bench.

usage: python3 seeds_runs.py CANDIDATES.toml POINTS SEEDS [workers]

As study/stage_lock/seeds.py, whose mismatch header this script uses: POINTS is a list of
corner:celsius (for example ss:0,fs:120), SEEDS a count run as seeds 1 to SEEDS or a list of
seeds with commas (4,7), and each run
is the run of benches/mc.spice from the operating point with the kick at 50 ns. One line a seed:
the ring's frequency, clk's frequency, tap error, duty and supply over the settled window, and
the worst levels of the gain stage outputs oa3 and ob3 over the same window's periods
(oscillator_runs.levels).
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study/stage_lock"))

from probe import CELLS, candidates, ngspice  # noqa: E402
from seeds import BENCH, KICK_END, header  # noqa: E402

from goolip import measure, netlist  # noqa: E402
from oscillator_runs import LEVELS, levels  # noqa: E402

BUILD = ROOT / "build/study/buffer_margins/seeds"
WRITE = "wrdata tran.txt"


def one(job):
    name, sizes, corner, celsius, seed = job
    folder = BUILD / name / f"{corner}{celsius}_seed{seed}"
    body = []
    for line in BENCH.read_text().splitlines():
        if line.strip().startswith(WRITE):
            line = f"{line} {' '.join(LEVELS)}"
        body.append(line)
    text = "\n".join([body[0], header(corner, celsius, seed), f".include {CELLS}",
                      netlist.osc(sizes, "study/buffer_margins/seeds_runs.py", source="a candidate")]
                     + body[1:]) + "\n"
    ngspice(folder, "seed.spice", text)
    try:
        figures = measure.tran(folder, after=KICK_END)
        time, wave = measure.read_waveform(folder / "tran.txt", measure.TRAN_COLUMNS + LEVELS)
        window, start, stop = measure.tran_window(time, wave, after=KICK_END)
    except measure.MeasureError as error:
        return name, corner, celsius, seed, {"error": str(error)}
    figures["ring_mhz"] = window.freq / 1e6
    figures.update(levels(time, wave, start, stop, window.freq))
    return name, corner, celsius, seed, figures



def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__.split("\n\n")[1])
    chosen = candidates(argv[1])
    workers = int(argv[4]) if len(argv) > 4 else 4
    places = [(item.split(":")[0], int(item.split(":")[1])) for item in argv[2].split(",")]
    seeds = [int(word) for word in argv[3].split(",") if word] if "," in argv[3] else range(1, int(argv[3]) + 1)
    jobs = [(name, sizes, corner, celsius, seed) for name, (sizes, _reference) in chosen.items()
            for corner, celsius in places for seed in seeds]
    print(f"# {Path(argv[1]).name} {argv[2]} seeds {', '.join(str(seed) for seed in seeds)}", flush=True)
    keys = ("ring_mhz", "freq_mhz", "phase_error_deg", "duty_pct", "idd_ua", "clk_high_v", "clk_low_v",
            "oa3_low_v", "ob3_low_v", "oa3_high_v", "ob3_high_v")
    with ThreadPoolExecutor(workers) as pool:
        for name, corner, celsius, seed, figures in pool.map(one, jobs):
            shown = " ".join(f"{key}={figures[key]:.4g}" for key in keys if key in figures
                             and not (isinstance(figures[key], float) and math.isnan(figures[key])))
            print(f"{name:24s} {corner}{celsius:<4d}seed{seed:<3d} {shown} {figures.get('error', '')}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
