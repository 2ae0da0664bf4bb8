"""study/margins/oscillator.py with its run folders here, the gain stage levels and gate offsets.

usage: python3 oscillator_runs.py CANDIDATES.toml POINTS [key=value ...]

Arguments and printout are those of study/margins/oscillator.py, with two more keys:

  offsets=LIST  runs each point once for every NAME:MV in the comma-separated list, with a
                voltage source of MV millivolts in series with the gate of instance XNAME_1 of
                the osc cell (for example BA3N:-48), so that the gate sees its net plus MV; for
                an nfet a positive MV acts as a lower threshold, for a pfet as a higher one
  workers=4     ngspice runs at once (default 4 here)

Each line also gives the least and the greatest level of oa3 and ob3 over the bench's window.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study/margins"))

import oscillator  # noqa: E402
from probe import candidates, points  # noqa: E402

from goolip import measure  # noqa: E402

LEVELS = ("v(xdut.oa3)", "v(xdut.ob3)")
SHOWN = oscillator.SHOWN + ("oa3_low_v", "ob3_low_v", "oa3_high_v", "ob3_high_v")
oscillator.BUILD = ROOT / "build/study/buffer_margins/oscillator"
oscillator.DEFAULTS["workers"] = 4


# DECK
def deck(sizes, corner, celsius, kick, chosen, bench_cells=oscillator.CELLS):
    text = bench_deck(sizes, corner, celsius, kick, chosen, bench_cells)
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip().startswith(oscillator.WRITE):
            lines[index] = line + " " + " ".join(LEVELS)
    if chosen.get("offset"):
        lines = offset(lines, *chosen["offset"])
    return "\n".join(lines) + "\n"


def offset(lines, name, millivolts):
    """The instance's gate moved onto a node that sits MV above its net."""
    label = f"X{name}_1 "
    found = [index for index, line in enumerate(lines) if line.startswith(label)]
    if len(found) != 1:
        raise RuntimeError(f"no single instance {label.strip()} in the osc cell")
    words = lines[found[0]].split()
    gate = words[2]
    words[2] = "offset_gate"
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"voffset offset_gate {gate} {millivolts:g}m")
    return lines


bench_deck = oscillator.deck
oscillator.deck = deck


# LEVELS
def one(job):
    name, sizes, corner, celsius, kick, chosen, tag = job
    name, corner, celsius, kick, figures = oscillator.one(job)
    if "error" in figures:
        return name, corner, celsius, kick, figures
    folder = oscillator.BUILD / tag / name / f"{corner}{celsius}_kick{'+' if kick > 0 else '-'}"
    time, wave = measure.read_waveform(folder / "tran.txt", measure.TRAN_COLUMNS + LEVELS)
    window, start, stop = measure.tran_window(time, wave, oscillator.kick_end(chosen))
    figures.update(levels(time, wave, start, stop, window.freq))
    return name, corner, celsius, kick, figures



def levels(time, wave, start, stop, frequency):
    """Worst levels of oa3 and ob3 over the window's ring periods.

    low_v is the highest of the lowest levels reached in each period, high_v the lowest of the
    highest; with a stopped ring they are read over the whole span.
    """
    period = 1 / frequency if frequency else stop - start
    edges = np.arange(start, stop - 0.5 * period, period)
    found = {}
    for probe, key in zip(LEVELS, ("oa3", "ob3")):
        lows, highs = [], []
        for edge in edges:
            inside = (time >= edge) & (time <= edge + period)
            lows.append(float(wave[probe][inside].min()))
            highs.append(float(wave[probe][inside].max()))
        found[f"{key}_low_v"], found[f"{key}_high_v"] = max(lows), min(highs)
    return found


# RUNS
def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    words = [word for word in argv[3:] if not word.startswith("offsets=")]
    listed = [word.partition("=")[2] for word in argv[3:] if word.startswith("offsets=")]
    shifts = [(item.split(":")[0], float(item.split(":")[1])) for text in listed for item in text.split(",")]
    chosen = oscillator.options(words)
    table = candidates(argv[1])
    tag = "_".join(f"{key}{value:g}" for key, value in chosen.items()
                   if key != "workers" and value is not None) or "bench"
    jobs = []
    for shift in shifts or [None]:
        setting = dict(chosen, offset=shift)
        label = tag + (f"_offset_{shift[0]}_{shift[1]:+g}mV" if shift else "")
        jobs += [(name, sizes, corner, celsius, kick, setting, label)
                 for name, sizes in table.items() for corner, celsius, kick in points(argv[2])]
    print(f"# {Path(argv[1]).name} {argv[2]} {' '.join(argv[3:])}", flush=True)
    with ThreadPoolExecutor(chosen["workers"]) as pool:
        for job, (name, corner, celsius, kick, figures) in zip(jobs, pool.map(one, jobs)):
            shift = job[5]["offset"]
            shown = " ".join(f"{key}={figures[key]:.4g}" for key in SHOWN if key in figures)
            moved = f" {shift[0]}:{shift[1]:+g}mV" if shift else ""
            print(f"{name:20s} {corner}{celsius:<4d}kick{kick:+d}{moved} {shown} {figures.get('error', '')}",
                  flush=True)
            if chosen["consumers"] and "error" not in figures:
                print(oscillator.consumer_lines(figures), flush=True)

if __name__ == "__main__":
    main(sys.argv)
