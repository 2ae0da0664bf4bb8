"""Whole oscillator with the kit's mismatch alone, seed by seed, on the committed mc bench.

usage: python3 seeds.py CANDIDATES.toml POINTS SEEDS [workers]

CANDIDATES.toml is as in probe.py; POINTS is a comma-separated list of corner:celsius
(for example tt:27,ss:0) and SEEDS a count, run as seeds 1 to SEEDS. Each run takes the
kit's continuous models at the corner with the mismatch switch on and the process switch
off (MC_MM_SWITCH=1, MC_PR_SWITCH=0, as signoff's mc header does at tt), ngspice's seed set
to the seed, and the body of benches/mc.spice: its run from the operating point with the
kick at 50 ns. The global threshold draws of benches/mc.py are left out, so the spread is
the mismatch's alone. One line a seed: the ring's frequency, clk's frequency, worst tap
phase error, duty and supply over the bench's settled window.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from probe import BUILD, CELLS, ROOT, candidates, ngspice  # noqa: E402

from goolip import measure, netlist, tech  # noqa: E402

BENCH = ROOT / "benches/mc.spice"
KICK_END = 1e-7
MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
          "models_capacitors")


def header(corner, celsius, seed):
    base = tech.kit_root() / "libs.tech/combined"
    resistors = {"tt": "nom", "ss": "nom", "ff": "nom", "sf": "nom", "fs": "nom"}[corner]
    lines = [f"* {corner} seed {seed}, mismatch only", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {base}/continuous/parameters_fet_{corner}.spice",
             f".include {base}/continuous/parameters_res_{resistors}.spice",
             f".include {base}/continuous/parameters_cap_nom.spice"]
    lines += [f".include {base}/continuous/{name}.spice" for name in MODELS]
    lines += [f".include {base}/corners/{corner}.spice",
              f".include {base}/corners/{corner}/specialized_cells.spice",
              f".include {base}/rescap/res_typical__cap_typical.spice",
              f".include {base}/rescap/res_typical__cap_typical__lin.spice",
              f".option seed={seed}", f".temp {celsius}", ".param vdd=0.9"]
    for path in lines:
        if path.startswith(".include") and not Path(path.split()[1]).exists():
            raise RuntimeError(f"the kit has no {path.split()[1]}")
    return "\n".join(lines) + "\n"


def one(job):
    name, sizes, corner, celsius, seed = job
    folder = BUILD / "seeds" / name / f"{corner}{celsius}_seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    body = BENCH.read_text().splitlines()
    text = "\n".join([body[0], header(corner, celsius, seed), f".include {CELLS}",
                      netlist.osc(sizes, "study/stage_lock/seeds.py", source="a candidate")] + body[1:]) + "\n"
    ngspice(folder, "seed.spice", text)
    try:
        figures = measure.tran(folder, after=KICK_END)
        figures["ring_mhz"] = ring(folder)
    except measure.MeasureError as error:
        return name, corner, celsius, seed, {"error": str(error)}
    return name, corner, celsius, seed, figures


def ring(folder):
    """The ring's own frequency (tap0 against tap3), which runs on where clk may stop."""
    time, wave = measure.read_waveform(folder / "tran.txt", measure.TRAN_COLUMNS)
    return measure.tran_window(time, wave, after=KICK_END)[0].freq / 1e6


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__.split("\n\n")[1])
    chosen = candidates(argv[1])
    workers = int(argv[4]) if len(argv) > 4 else 4
    places = [(item.split(":")[0], int(item.split(":")[1])) for item in argv[2].split(",")]
    jobs = [(name, sizes, corner, celsius, seed) for name, (sizes, _reference) in chosen.items()
            for corner, celsius in places for seed in range(1, int(argv[3]) + 1)]
    with ThreadPoolExecutor(workers) as pool:
        for name, corner, celsius, seed, figures in pool.map(one, jobs):
            keys = ("ring_mhz", "freq_mhz", "phase_error_deg", "duty_pct", "idd_ua")
            shown = " ".join(f"{key}={figures[key]:.4g}" for key in keys if key in figures
                             and not (isinstance(figures[key], float) and math.isnan(figures[key])))
            print(f"{name:12s} {corner}{celsius:<4d}seed{seed:<3d} {shown} {figures.get('error', '')}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
