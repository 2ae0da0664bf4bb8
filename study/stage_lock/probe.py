"""Stage candidates on the committed tempco bench: lock, tail, swing, supply and gains at chosen points.

usage: python3 probe.py CANDIDATES.toml POINTS [workers]

CANDIDATES.toml holds one section per candidate, each a set of changes to a base size table
(key base, default design/osc_sizes.toml); a candidate's key reference (nA) sets the bench's
reference current in place of its 150 nA, for runs at fixed tails. POINTS is a comma-separated list of
corner:celsius:kick, for example tt:27:1,ss:0:-1; kick 1 is the bench's and -1 the opposite
kick into tap1. Each point runs the ring core from its operating point and prints one line.
"""

import copy
import math
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goolip import measure, netlist, table, tech  # noqa: E402

BENCH = ROOT / "benches/tempco.spice"
CELLS = ROOT / "benches/bench_cells.spice"
BUILD = ROOT / "build/study/stage_lock"
SWEEP = "foreach celsius 0 20 27 40 60 80 100 120"
TRAN = "tran 1n 8u 0 1n"
WRITE = ("wrdata tempco_{$celsius}.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) "
         "i(v.xreference.vsense) v(iref)")
PROBES = "v(xdut.tail1) v(xdut.tail2) v(xdut.tail3) v(xdut.vbp) v(vbn) v(xdut.x1p)"
KICK_END = 1e-7
BOLTZMANN_OVER_Q = 8.617333e-5


# CANDIDATES
def variant(base, changes):
    """The base size table with the named sections' keys replaced; a section may be new."""
    sizes = copy.deepcopy(base)
    for section, keys in changes.items():
        target = sizes
        parts = section.split(".")
        for part in parts[:-1]:
            target = target[part]
        if keys == "remove":
            target.pop(parts[-1])
        else:
            target.setdefault(parts[-1], {}).update(keys)
    return sizes


def candidates(path):
    spec = tomllib.loads(Path(path).read_text())
    base_path = ROOT / spec.pop("base", "design/osc_sizes.toml")
    base = tomllib.loads(base_path.read_text())
    found = {}
    for name, changes in spec.items():
        reference = changes.pop("reference", None)
        text = variant(base, changes)
        found[name] = (table.osc_sizes(text=_dump(text)), reference)
    return found


def _dump(data, prefix=""):
    """TOML text of a nested table of scalars, enough for the size tables."""
    lines, tables = [], []
    for key, value in data.items():
        if isinstance(value, dict):
            tables.append((key, value))
        elif isinstance(value, str):
            lines.append(f'{key} = "{value}"')
        else:
            lines.append(f"{key} = {value!r}")
    text = ""
    if prefix and lines:
        text += f"[{prefix}]\n"
    text += "".join(line + "\n" for line in lines)
    for key, value in tables:
        text += _dump(value, f"{prefix}.{key}" if prefix else key)
    return text


# DECK
def cells(folder, reference):
    """The bench cells, with the reference current set to `reference` nA where given."""
    text = CELLS.read_text()
    if reference is None:
        return CELLS
    if text.count("iset gate 0 150n") != 1:
        raise RuntimeError(f"{CELLS} no longer holds the line 'iset gate 0 150n' that this study edits")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bench_cells.spice"
    path.write_text(text.replace("iset gate 0 150n", f"iset gate 0 {reference}n"))
    return path


def deck(sizes, corner, celsius, kick, stop, bench_cells=CELLS, ring_text=None):
    bench = BENCH.read_text().splitlines()
    stripped = [line.strip() for line in bench]
    for needed in (SWEEP, TRAN, WRITE):
        if needed not in stripped:
            raise RuntimeError(f"{BENCH} no longer has the line {needed!r} that this study edits")
    body = []
    for line in bench[1:]:
        if line.strip() == SWEEP:
            line = f"foreach celsius {celsius}"
        elif line.strip() == TRAN:
            line = f"  tran 1n {stop} 0 1n"
        elif line.strip() == WRITE:
            line = f"  {WRITE} {PROBES}"
        elif line.strip() == ".end":
            line = f".param kick={kick}\n.end"
        body.append(line)
    kit = tech.kit_root()
    head = [f"goolip stage lock study at {corner}",
            f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}", ".param vdd=0.9",
            f".include {bench_cells}",
            ring_text or netlist.ring(sizes, "study/stage_lock/probe.py", source="a candidate")]
    return "\n".join(head + body) + "\n"


def gain_deck(sizes, corner, celsius, level, mode):
    """Stage 1 with its inputs held at the balanced level, driven differentially or in common."""
    kit = tech.kit_root()
    plus, minus = ("0.5", "-0.5") if mode == "differential" else ("1", "1")
    measured = "(v(tap0) - v(tap3))" if mode == "differential" else "(v(tap0) + v(tap3)) / 2"
    return "\n".join([
        f"goolip stage gain at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
        f".include {CELLS}", netlist.ring(sizes, "study/stage_lock/probe.py", source="a candidate"),
        "vdd vdd 0 0.9", "vreference reference 0 0.9", "vload load 0 0.9",
        "xreference iref reference reference_mirror",
        "xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 vbn ring",
        "xload1 tap0 tap3 load vbn tap_load", "xload2 tap1 tap4 load vbn tap_load",
        "xload3 tap2 tap5 load vbn tap_load",
        f"vplus tap5 0 dc {level} ac {plus}", f"vminus tap2 0 dc {level} ac {minus}",
        ".control", "set num_threads=1", f"option temp={celsius}", "ac dec 1 100 1k",
        f"let gain = real({measured})", "print gain[0]", ".endc", ".end"]) + "\n"


def level_deck(sizes, corner, celsius):
    kit = tech.kit_root()
    return "\n".join([
        f"goolip balanced level at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
        f".include {CELLS}", netlist.ring(sizes, "study/stage_lock/probe.py", source="a candidate"),
        "vdd vdd 0 0.9", "vreference reference 0 0.9", "vload load 0 0.9",
        "xreference iref reference reference_mirror",
        "xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 vbn ring",
        "xload1 tap0 tap3 load vbn tap_load", "xload2 tap1 tap4 load vbn tap_load",
        "xload3 tap2 tap5 load vbn tap_load",
        ".control", "set num_threads=1", f"option temp={celsius}", "op",
        "print v(tap0) v(xdut.x1p) v(xdut.tail1) v(xdut.vbp) v(iref) v(vbn)", ".endc", ".end"]) + "\n"


# RUNS
def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (Path(name).stem + ".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout.lower().replace("reltol", ""):
        raise RuntimeError(f"{folder / name}: ngspice failed (see the log beside it)")
    return done.stdout


def printed(output, name):
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == name.lower() and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"no {name} in the ngspice output")


def lock(sizes, folder, corner, celsius, kick, stop, bench_cells=CELLS, ring_text=None, after=KICK_END):
    """The ring core's figures over its first settled window after `after` (s)."""
    ngspice(folder, "lock.spice", deck(sizes, corner, celsius, kick, stop, bench_cells, ring_text))
    taps = [f"v(tap{index})" for index in range(6)]
    names = taps + ["i(vdd)", "i(v.xreference.vsense)", "v(iref)"] + PROBES.split()
    time, wave = measure.read_waveform(folder / f"tempco_{celsius}.txt", names)
    try:
        window = measure.settled_window(time, wave["v(tap0)"] - wave["v(tap3)"], measure.TEMPCO_PERIODS,
                                        after=after, taps=[wave[tap] for tap in taps])
    except measure.MeasureError as error:
        return {"freq_mhz": math.nan, "error": str(error)}
    if not window.freq:
        return {"freq_mhz": 0.0, "phase_deg": measure.STOPPED_PHASE_DEG}
    inside = (time >= window.start) & (time <= window.stop)
    span = window.stop - window.start

    def mean(values):
        return float(np.trapezoid(values[inside], time[inside]) / span)

    thermal = BOLTZMANN_OVER_Q * (celsius + 273.15)
    tail = min(float(wave[f"v(xdut.tail{stage})"][inside].min()) for stage in (1, 2, 3))
    swing = min(float(wave[tap][inside].max() - wave[tap][inside].min()) for tap in taps)
    return {
        "freq_mhz": window.freq / 1e6,
        "phase_deg": measure.phase_error(time, [wave[tap] for tap in taps], window.start, window.stop),
        "tail_min_mv": 1e3 * tail,
        "tail_min_kt": tail / thermal,
        "swing_mv": 1e3 * swing,
        "supply_na": 1e9 * (mean(-wave["i(vdd)"]) + mean(wave["i(v.xreference.vsense)"])),
        "vbp_mv": 1e3 * mean(wave["v(xdut.vbp)"]),
        "vbp_min_kt": float(wave["v(xdut.vbp)"][inside].min()) / thermal,
        "iref_v": mean(wave["v(iref)"]),
    }


def gains(sizes, folder, corner, celsius):
    level = printed(ngspice(folder, "level.spice", level_deck(sizes, corner, celsius)), "v(tap0)")
    figures = {"level_v": level}
    for mode in ("differential", "common"):
        output = ngspice(folder, f"{mode}.spice", gain_deck(sizes, corner, celsius, level, mode))
        figures[f"{mode}_gain"] = printed(output, "gain[0]")
    return figures


def one(job):
    name, (sizes, reference), corner, celsius, kick, stop = job
    folder = BUILD / name / f"{corner}{celsius}_kick{'+' if kick > 0 else '-'}"
    figures = lock(sizes, folder, corner, celsius, kick, stop, cells(folder, reference))
    if kick > 0 and reference is None:
        figures.update(gains(sizes, folder, corner, celsius))
    return name, corner, celsius, kick, figures


def points(text):
    found = []
    for item in text.split(","):
        corner, celsius, kick = item.split(":")
        found.append((corner, int(celsius), int(kick)))
    return found


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    stop = "10u"
    chosen = candidates(argv[1])
    workers = int(argv[3]) if len(argv) > 3 else 4
    jobs = [(name, sizes, corner, celsius, kick, stop)
            for name, sizes in chosen.items() for corner, celsius, kick in points(argv[2])]
    with ThreadPoolExecutor(workers) as pool:
        for name, corner, celsius, kick, figures in pool.map(one, jobs):
            shown = " ".join(f"{key}={value:.4g}" for key, value in figures.items() if key != "error")
            print(f"{name:20s} {corner}{celsius:<4d}kick{kick:+d} {shown} {figures.get('error', '')}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
