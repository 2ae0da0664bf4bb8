"""Run the tempco bench on a candidate ring core and measure the study's figures."""

import json
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goolip import measure, netlist, table, tech  # noqa: E402

BENCH = ROOT / "benches/tempco.spice"
CELLS = ROOT / "benches/bench_cells.spice"
BUILD = ROOT / "build/study/compensation_structure"
STUDY_TEMPS = (0, 27, 60, 90, 120)
KICK_END = 1e-7
FLAVOURS = {"nl": "nfet_01v8_lvt", "n": "nfet_01v8", "pl": "pfet_01v8_lvt", "p": "pfet_01v8"}
SWEEP = "foreach celsius 0 20 27 40 60 80 100 120"
WRITE = ("wrdata tempco_{$celsius}.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) "
         "i(v.xreference.vsense) v(iref)")
TRAN = "tran 1n 8u 0 1n"
PROBES = "v(xdut.vbp) @m.xdut.xmt1_1.msky130_fd_pr__{tail}[id] @m.xdut.xmm1_1.msky130_fd_pr__{mirror}[id]"


# DECK
def deck(sizes, corner, temps=STUDY_TEMPS, shifts=None, stop=None, seed=None):
    """The committed tempco bench around a candidate core, with the study's probes added.

    shifts maps a flavour key (nl, n, pl, p) to a threshold shift in V that raises |Vth|.
    """
    bench = BENCH.read_text().splitlines()
    stripped_lines = [line.strip() for line in bench]
    if SWEEP not in stripped_lines or WRITE not in stripped_lines or TRAN not in stripped_lines:
        raise RuntimeError(f"{BENCH} no longer has the sweep and wrdata lines this study edits")
    probes = PROBES.format(tail=sizes["mirror_tail"]["device"], mirror=sizes["mirror_input"]["device"])
    body = []
    for line in bench[1:]:
        stripped = line.strip()
        if stripped == SWEEP:
            line = f"save all {' '.join(probes.split()[1:])}\nforeach celsius {' '.join(str(t) for t in temps)}"
        elif stripped == WRITE:
            line = f"  {WRITE} {probes}"
        elif stop and stripped == TRAN:
            line = f"  tran 1n {stop} 0 1n"
        body.append(line)
    kit = tech.kit_root()
    lines = [f"goolip compensation structure study at {corner}",
             f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
             ".param vdd=0.9"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    for key, shift in (shifts or {}).items():
        sign = -1 if key.startswith("p") else 1
        lines.append(f".param sw_vth0_sky130_fd_pr__{FLAVOURS[key]} = {sign * shift}")
    lines += [f".include {CELLS}", netlist.ring(sizes, "study/compensation_structure/ringbench.py",
                                                 source="a study candidate")]
    return "\n".join(lines + body) + "\n"


# FIGURES
def figures(path, tail_count, mirror_count=1):
    taps = [f"v(tap{index})" for index in range(6)]
    time, wave = measure.read_waveform(path, taps + ["i(vdd)",
                                              "i(v.xreference.vsense)", "v(iref)", "v(xdut.vbp)"])
    currents = [name for name in open(path).readline().split() if name.endswith("[id]")]
    _, current_wave = measure.read_waveform(path, currents)
    window = measure.settled_window(time, wave["v(tap0)"] - wave["v(tap3)"],
                                    measure.TEMPCO_PERIODS, after=KICK_END)
    result = {"freq_mhz": window.freq / 1e6}
    if window.freq == 0:
        return result
    inside = (time >= window.start) & (time <= window.stop)
    span = window.stop - window.start

    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / span)

    result.update(
        swing_mv=1e3 * float(wave["v(tap0)"][inside].max() - wave["v(tap0)"][inside].min()),
        idd_na=-1e9 * mean(wave["i(vdd)"]),
        iref_na=1e9 * mean(wave["i(v.xreference.vsense)"]),
        headroom_v=0.9 - float(wave["v(iref)"][inside].max()),
        vbp_min_mv=1e3 * float(wave["v(xdut.vbp)"][inside].min()),
        tail_na=1e9 * tail_count * mean(current_wave[currents[0]]),
        phase_error_deg=measure.phase_error(time, [wave[tap] for tap in taps], window.start, window.stop),
    )
    if len(currents) > 1:
        result["mirror_na"] = 1e9 * mirror_count * mean(current_wave[currents[1]])
    result["supply_na"] = result["idd_na"] + result["iref_na"]
    return result


def run_corner(name, sizes, corner, temps=STUDY_TEMPS, shifts=None, tag=None, stop=None, seed=None):
    folder = BUILD / name / (tag or corner)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("tempco_*.txt"):
        old.unlink()
    (folder / "deck.spice").write_text(deck(sizes, corner, temps, shifts, stop, seed))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited {done.returncode}")
    results = {}
    for temp in temps:
        try:
            results[temp] = figures(folder / f"tempco_{temp}.txt", sizes["mirror_tail"]["count"],
                                    sizes["mirror_input"]["count"])
        except measure.MeasureError as error:
            results[temp] = {"freq_mhz": math.nan, "error": str(error)}
    return results


def box(results, temps=STUDY_TEMPS):
    freqs = {temp: results[temp]["freq_mhz"] for temp in temps}
    if any(math.isnan(value) for value in freqs.values()):
        return math.nan
    return measure.box_coefficient(freqs, temps)


def run(name, sizes, corners=("tt", "ss", "ff"), temps=STUDY_TEMPS, workers=3, stop=None):
    with ThreadPoolExecutor(workers) as pool:
        done = pool.map(lambda corner: (corner, run_corner(name, sizes, corner, temps, stop=stop)), corners)
        return dict(done)


def sensitivity(name, sizes, keys, shift=0.010, workers=3):
    """Frequency change at tt and 27 C for a shift of each flavour's |Vth|, in percent."""
    jobs = [("reference", None)] + [(key, {key: shift}) for key in keys]
    with ThreadPoolExecutor(workers) as pool:
        found = dict(pool.map(lambda job: (job[0], run_corner(
            name, sizes, "tt", (27,), job[1], tag=f"vth_{job[0]}")[27]["freq_mhz"]), jobs))
    return {key: 100 * (found[key] / found["reference"] - 1) for key in keys}


def mismatch(name, sizes, seeds, workers=3):
    """Frequency at tt and 27 C with the kit's mismatch on (tt_mm), one run per seed."""
    def one(seed):
        return run_corner(name, sizes, "tt_mm", (27,), tag=f"seed{seed}", seed=seed)[27]["freq_mhz"]
    with ThreadPoolExecutor(workers) as pool:
        return dict(zip(seeds, pool.map(one, seeds)))


# REPORT
def report(name, results, temps=STUDY_TEMPS):
    lines = []
    for corner, by_temp in results.items():
        for temp in temps:
            for figure, value in by_temp[temp].items():
                if figure != "error":
                    lines.append(f"{name}_{corner}_{figure}_{temp}c = {value:.6g}")
        lines.append(f"{name}_{corner}_box_ppm = {box(by_temp, temps):.6g}")
    return lines


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: ringbench.py CANDIDATE.toml [flavour ...]")
    path = Path(argv[1])
    name = path.stem
    sizes = table.osc_sizes(path)
    results = run(name, sizes)
    lines = report(name, results)
    if len(argv) > 2:
        for key, value in sensitivity(name, sizes, argv[2:]).items():
            lines.append(f"{name}_tt_vth_{key}_pct_per_10mv = {value:.4g}")
    (BUILD / f"{name}.json").write_text(json.dumps(results, indent=1, default=str))
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
