"""Whole oscillator on the tran bench at every corner and temperature, with the pair wells.

usage: python3 corners.py CANDIDATES.toml POINTS [workers]

CANDIDATES.toml and POINTS are as in probe.py (corner:celsius:kick). Each point runs twice:
an operating point at full supply, and the committed tran bench from its supply ramp with
the bench's 32 us run and its kick at 25 us. The pair wells, which the ring ties to the
iref pin, are joined to it through a 0 V source in this study's copy of the netlist, so
that their forward current is read directly. One line a point:

* the tran bench's figures over its settled window (frequency, tap phase, duty, supply);
* vbp, least over the window, in kT/q;
* the wells' forward current at the operating point, as a mean over the window, and its
  peak over the whole run (the start-up);
* the collector current of the vertical npn that each well forms (n+ source and drain as
  emitter, p-well as base, deep n-well on vdd as collector), estimated from the kit's
  sky130_fd_pr__npn_05v5_W1p00L1p00 at the same corner and temperature: its collector
  current per square micron of emitter above its value at zero bias, swept against the
  base-emitter voltage, times each
  n+ region's area (AS, AD) at that region's base-emitter voltage; at the operating point,
  as a mean over the window and as a peak;
* one tail's current at the operating point, against which the npn estimate is held (1%).
"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from probe import BUILD, CELLS, ROOT, candidates, ngspice, points, printed  # noqa: E402

from goolip import measure, netlist, tech  # noqa: E402

BENCH = ROOT / "benches/tran.spice"
TRAN = "tran 1n 32u 0 2n"
WRITE = ("wrdata tran.txt v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) "
         "i(v.xreference.vsense) v(iref)")
KICK_END = 2.503e-5
BOLTZMANN_OVER_Q = 8.617333e-5
NPN = "sky130_fd_pr__npn_05v5_W1p00L1p00"
NPN_AREA = 1.0  # um2 of emitter of the kit's device
PAIR = re.compile(r"^(XMD\d[PN]_\d+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$")
PORTS = ("iref", "vbn")  # well nets that this study can sense, both pins of the osc cell
TAIL_UNIT = re.compile(r"^XMT1_\d+ ")


# NETLIST
def sensed(text):
    """The osc netlist with the pair wells on node pwell, joined to their own net through vwell.

    Returns the text, the n+ area (um2) that each node puts into the wells, the number of
    tail units and the wells' net.
    """
    lines, areas, wells = [], {}, set()
    for line in text.splitlines():
        match = PAIR.match(line)
        if match:
            name, drain, gate, source, well, model, rest = match.groups()
            sizes = dict(item.split("=") for item in rest.split())
            areas[drain] = areas.get(drain, 0.0) + float(sizes["AD"])
            areas[source] = areas.get(source, 0.0) + float(sizes["AS"])
            wells.add(well)
            line = f"{name} {drain} {gate} {source} pwell {model} {rest}"
        lines.append(line)
    if not areas:
        raise RuntimeError("the osc netlist has no pair device XMD*")
    if len(wells) != 1 or not wells <= set(PORTS):
        raise RuntimeError(f"the pair wells sit on {sorted(wells)}, not on one of {list(PORTS)}")
    well = wells.pop()
    start = [index for index, line in enumerate(lines) if line.startswith(".subckt osc ")]
    if len(start) != 1:
        raise RuntimeError("the osc netlist has no .subckt osc line")
    lines.insert(start[0] + 1, f"vwell {well} pwell 0")
    tail_units = sum(1 for line in lines if TAIL_UNIT.match(line))
    if not tail_units:
        raise RuntimeError("the osc netlist has no tail unit XMT1_*")
    return "\n".join(lines) + "\n", areas, tail_units, well


# DECKS
def tran_deck(osc_text, corner, celsius, kick, nodes):
    bench = BENCH.read_text().splitlines()
    stripped = [line.strip() for line in bench]
    for needed in (TRAN, WRITE):
        if needed not in stripped:
            raise RuntimeError(f"{BENCH} no longer has the line {needed!r} that this study edits")
    extra = " ".join(["v(xdut.vbp)", "i(v.xdut.vwell)", "v(vbn)"] + [f"v(xdut.{node})" for node in nodes
                                                            if not node.startswith("tap")])
    body = []
    for line in bench[1:]:
        if line.strip() == TRAN:
            line = f"option temp={celsius}\n{TRAN}"
        elif line.strip() == WRITE:
            line = f"{WRITE} {extra}"
        elif line.strip() == ".end":
            line = f".param vdd=0.9 kick={kick}\n.end"
        body.append(line)
    kit = tech.kit_root()
    head = [f"goolip corner study at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
            f".include {CELLS}", osc_text]
    return "\n".join(head + body) + "\n"


def op_deck(osc_text, corner, celsius, nodes):
    kit = tech.kit_root()
    shown = " ".join(f"v({node if node.startswith('tap') else 'xdut.' + node})" for node in nodes)
    return "\n".join([
        f"goolip corner operating point at {corner}",
        f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}", f".include {CELLS}", osc_text,
        "vdd vdd 0 0.9", "vreference reference 0 0.9", "vload load 0 0.9",
        "xreference iref reference reference_mirror",
        "xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 clk vbn osc", "cclk clk 0 40f",
        "xslices1 tap0 tap3 load vbn slice_load", "xslices2 tap1 tap4 load vbn slice_load",
        "xslices3 tap2 tap5 load vbn slice_load",
        ".control", "set num_threads=1", f"option temp={celsius}", "op",
        "print i(v.xdut.vwell) v(iref) v(vbn) v(xdut.vbp)",
        "print @m.xdut.xmt1_1.msky130_fd_pr__nfet_01v8_lvt[id]",
        f"print {shown}", ".endc", ".end"]) + "\n"


def npn_deck(corner, celsius):
    """Collector current of the kit's npn against its base-emitter voltage, collector at vdd."""
    kit = tech.kit_root()
    return "\n".join([
        f"goolip npn at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
        f"xnpn collector base 0 0 {NPN}", "vcollector collector 0 0.9", "vbase base 0 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"option temp={celsius}", "dc vbase 0 0.8 0.005", "wrdata npn.txt -i(vcollector)",
        ".endc", ".end"]) + "\n"


def collector(folder, corner, celsius):
    """Function from base-emitter voltage (V) to collector current per um2 of emitter (A)."""
    ngspice(folder, "npn.spice", npn_deck(corner, celsius))
    rows = np.loadtxt(folder / "npn.txt", skiprows=1)
    if rows.ndim != 2 or rows.shape[0] < 100:
        raise RuntimeError(f"{folder / 'npn.txt'}: no sweep")
    volts = rows[:, 0]
    # At zero bias the collector already carries the reverse current of its junctions; only
    # the rise above it is forward transport.
    current = np.maximum(rows[:, 1] - rows[0, 1], 1e-30) / NPN_AREA
    upper = (volts >= 0.5) & (volts <= 0.7)
    slope, _offset = np.polyfit(volts[upper], np.log(current[upper]), 1)

    def density(vbe):
        vbe = np.asarray(vbe, dtype=float)
        table = np.exp(np.interp(vbe, volts, np.log(current)))
        return np.where(vbe <= 0.0, 0.0, table)

    return density, slope


# ONE POINT
def one(job):
    name, (sizes, _reference), corner, celsius, kick = job
    folder = BUILD / "corners" / name / f"{corner}{celsius}_kick{'+' if kick > 0 else '-'}"
    folder.mkdir(parents=True, exist_ok=True)
    text, areas, tail_units, well_net = sensed(netlist.osc(sizes, "study/stage_lock/corners.py", source="a candidate"))
    nodes = sorted(areas)
    density, slope = collector(folder, corner, celsius)
    thermal = BOLTZMANN_OVER_Q * (celsius + 273.15)
    figures = {}

    # OPERATING POINT
    output = ngspice(folder, "op.spice", op_deck(text, corner, celsius, nodes))
    base = printed(output, f"v({well_net})")
    level = {node: printed(output, f"v({node if node.startswith('tap') else 'xdut.' + node})")
             for node in nodes}
    tail = tail_units * printed(output, "@m.xdut.xmt1_1.msky130_fd_pr__nfet_01v8_lvt[id]")
    figures["tail_na"] = 1e9 * tail
    figures["well_op_na"] = 1e9 * printed(output, "i(v.xdut.vwell)")
    figures["npn_op_na"] = 1e9 * sum(areas[node] * float(density(base - level[node])) for node in nodes)
    figures["vbp_op_kt"] = printed(output, "v(xdut.vbp)") / thermal
    figures["forward_op_mv"] = 1e3 * max(base - level[node] for node in nodes)

    # TRAN BENCH
    ngspice(folder, "corners.spice", tran_deck(text, corner, celsius, kick, nodes))
    columns = list(measure.TRAN_COLUMNS) + ["v(xdut.vbp)", "i(v.xdut.vwell)", "v(vbn)"] + [
        f"v(xdut.{node})" for node in nodes if not node.startswith("tap")]
    time, wave = measure.read_waveform(folder / "tran.txt", columns)
    try:
        figures.update(measure.tran(folder, after=KICK_END))
    except measure.MeasureError as error:
        figures["error"] = str(error)
        return name, corner, celsius, kick, figures
    _window, start, stop = measure.tran_window(time, wave, after=KICK_END)
    inside = (time >= start) & (time <= stop)
    pin = wave["v(iref)"] if well_net == "iref" else wave["v(vbn)"]
    npn = sum(areas[node] * density(pin - wave[f"v({node})" if node.startswith("tap") else f"v(xdut.{node})"])
              for node in nodes)
    well = wave["i(v.xdut.vwell)"]
    figures["vbp_min_kt"] = float(wave["v(xdut.vbp)"][inside].min()) / thermal
    figures["well_mean_na"] = 1e9 * measure.time_mean(time, well, start, stop)
    figures["well_peak_na"] = 1e9 * float(well.max())
    figures["well_peak_us"] = 1e6 * float(time[int(np.argmax(well))])
    figures["npn_mean_na"] = 1e9 * measure.time_mean(time, npn, start, stop)
    figures["npn_peak_na"] = 1e9 * float(np.max(npn))
    figures["npn_peak_over_tail_pct"] = 100 * float(np.max(npn[inside])) / tail
    figures["npn_slope_mv_per_decade"] = 1e3 * math.log(10) / slope
    return name, corner, celsius, kick, figures


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    chosen = candidates(argv[1])
    workers = int(argv[3]) if len(argv) > 3 else 4
    jobs = [(name, sizes, corner, celsius, kick)
            for name, sizes in chosen.items() for corner, celsius, kick in points(argv[2])]
    with ThreadPoolExecutor(workers) as pool:
        for name, corner, celsius, kick, figures in pool.map(one, jobs):
            shown = " ".join(f"{key}={value:.4g}" for key, value in figures.items()
                             if key != "error" and not (isinstance(value, float) and math.isnan(value)))
            print(f"{name:12s} {corner}{celsius:<4d}kick{kick:+d} {shown} {figures.get('error', '')}",
                  flush=True)


if __name__ == "__main__":
    main(sys.argv)
