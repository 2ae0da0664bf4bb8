"""Whole oscillator on the committed tran bench, with wiring on the taps and a chosen kick time.

usage: python3 oscillator.py CANDIDATES.toml POINTS [key=value ...]

CANDIDATES.toml and POINTS are as in study/stage_lock/probe.py (POINTS is corner:celsius:kick).
Keys, each with the bench's own value where it is not given:

  tap_ff=4        capacitance added from every tap to vss, in fF (the wiring of part 3)
  output_ff=2     capacitance added from each gain stage output of stage 3 (oa3, ob3) to vss
  kick_us=1       start of the 20 ns kick, in us
  stop_us=45      end of the run, in us
  consumers=1     split the supply by consumer (see CONSUMERS)
  startup=1       times from the end of the ramp until vbp stays within 5% and 1% of its level
                  over the run's last microsecond, and until tap0 - tap3 first swings 50 mV
  workers=8       ngspice runs at once, one thread each

One line a point: the tran bench's figures over its first settled window after the kick, with
lock_us, and the least level of vbp over that window.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study/stage_lock"))

from probe import CELLS, candidates, cells, ngspice, points  # noqa: E402

from goolip import measure, netlist, tech  # noqa: E402

BENCH = ROOT / "benches/tran.spice"
BUILD = ROOT / "build/study/margins"
KICK = re.compile(r"^(ikick|iother) (\S+) (\S+) pwl\(0 0 ([0-9.]+)u 0 ([0-9.]+)u (.*) ([0-9.]+)u (.*) ([0-9.]+)u 0\)$")
TRAN = re.compile(r"^tran 1n ([0-9.]+)u 0 2n$")
RAMP = re.compile(r"^vdd vdd 0 pwl\(0 0 ([0-9.]+)u \{vdd\}\)$")
WRITE = "wrdata tran.txt"
START_AMPLITUDE = 0.05  # V of tap0 - tap3 that counts as a running ring
START_SPAN = 0.5e-6
DEFAULTS = {"tap_ff": 0.0, "output_ff": 0.0, "kick_us": None, "stop_us": None, "consumers": 0.0,
            "startup": 0.0, "workers": 8}

# CONSUMERS
# Each device that connects to vdd draws from its consumer's own vdd node, joined to vdd by a 0 V
# source; the mean of each source's current over the window is that consumer's share. The
# current that the bench delivers into iref is the last share.
CONSUMERS = (
    ("ring stages", r"XMN[123][PN]_"),
    ("replica", r"XMNR_"),
    ("replica loop", r"XMR[GH]_"),
    ("start-up aid", r"XMRJ_|XMUP_"),
    ("compensation branch", r"XMI\d_"),
    ("buffer gain stages on stages 1 and 2", r"XB[AB][12][DO]_"),
    ("buffer gain stages on stage 3", r"XB[AB]3[DO]_"),
    ("first inverters on stages 1 and 2", r"XBI[AB][12]P_"),
    ("first inverters on stage 3", r"XBI[AB]3P_"),
    ("second inverters", r"XBJ[AB]3P_"),
    ("C-element", r"XBC\d+P?_"),
    ("output inverter", r"XBOP_"),
)


def options(words):
    found = dict(DEFAULTS)
    for word in words:
        key, _, value = word.partition("=")
        if key not in DEFAULTS or not value:
            raise SystemExit(f"unknown or empty option {word!r}; keys: {', '.join(DEFAULTS)}")
        found[key] = int(value) if key == "workers" else float(value)
    return found


def split(text):
    """The osc netlist with each consumer on its own vdd node; every vdd device must belong to one."""
    lines, used = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "vdd" in words[1:5]:
            index = next((index for index, (_, pattern) in enumerate(CONSUMERS)
                          if re.match(pattern, words[0])), None)
            if index is None:
                raise RuntimeError(f"no consumer for {words[0]}")
            used.add(index)
            words[1:5] = [f"vdd_{index}" if node == "vdd" else node for node in words[1:5]]
            line = " ".join(words)
        elif line.startswith(".ends"):
            lines += [f"vconsumer{index} vdd vdd_{index} 0" for index in sorted(used)]
        lines.append(line)
    return "\n".join(lines) + "\n", sorted(used)


def ramp_end():
    for line in BENCH.read_text().splitlines():
        match = RAMP.match(line.strip())
        if match:
            return float(match.group(1)) * 1e-6
    raise RuntimeError(f"{BENCH} has no supply ramp of the form this study reads")


def deck(sizes, corner, celsius, kick, chosen, bench_cells=CELLS):
    """The tran bench for a candidate, with its kick moved, its run lengthened and wiring added."""
    text = netlist.osc(sizes, "study/margins/oscillator.py", source="a candidate")
    used = []
    if chosen["consumers"]:
        text, used = split(text)
    if chosen["output_ff"]:
        wiring = [f"cwire_{node} {node} vss {chosen['output_ff']:g}f" for node in ("oa3", "ob3")]
        text = text.replace(".ends osc", "\n".join(wiring) + "\n.ends osc")
    body, edited = [], set()
    for line in BENCH.read_text().splitlines()[1:]:
        stripped = line.strip()
        kick_line, tran_line = KICK.match(stripped), TRAN.match(stripped)
        if kick_line and chosen["kick_us"] is not None:
            name, plus, minus, start, rise, level, fall, _, end = kick_line.groups()
            shift = chosen["kick_us"] - float(start)
            times = [float(value) + shift for value in (start, rise, fall, end)]
            line = (f"{name} {plus} {minus} pwl(0 0 {times[0]:.6g}u 0 {times[1]:.6g}u {level} "
                    f"{times[2]:.6g}u {level} {times[3]:.6g}u 0)")
            edited.add(name)
        elif tran_line:
            stop = chosen["stop_us"] if chosen["stop_us"] is not None else float(tran_line.group(1))
            line = f"option temp={celsius}\ntran 1n {stop:g}u 0 2n"
            edited.add("tran")
        elif stripped.startswith(WRITE):
            line = f"{stripped} v(xdut.vbp)" + "".join(f" i(v.xdut.vconsumer{index})" for index in used)
            edited.add("write")
        elif stripped == ".end":
            taps = [f"cwire_tap{index} tap{index} 0 {chosen['tap_ff']:g}f" for index in range(6)]
            line = "\n".join((taps if chosen["tap_ff"] else []) + [f".param vdd=0.9 kick={kick}", ".end"])
        body.append(line)
    needed = {"tran", "write"} | ({"ikick", "iother"} if chosen["kick_us"] is not None else set())
    if needed - edited:
        raise RuntimeError(f"{BENCH} no longer has the lines {sorted(needed - edited)} that this study edits")
    kit = tech.kit_root()
    head = [f"goolip margin study at {corner}", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
            f".include {bench_cells}", text]
    return "\n".join(head + body) + "\n"


def settle_time(time, wave, start, tolerance):
    """Seconds from start until wave stays within tolerance of its mean over the last microsecond."""
    final = float(np.mean(wave[time >= time[-1] - 1e-6]))
    outside = np.nonzero((time >= start) & (np.abs(wave - final) > tolerance * abs(final)))[0]
    return float(time[outside[-1]]) - start if len(outside) else 0.0


def start_time(time, signal, start, threshold=START_AMPLITUDE, span=START_SPAN):
    """Seconds from start to the first span of the run over which signal swings more than threshold."""
    for begin in np.arange(start, float(time[-1]) - span, span / 2):
        inside = (time >= begin) & (time < begin + span)
        if np.ptp(signal[inside]) > threshold:
            return float(begin) - start
    raise measure.MeasureError(f"the signal never swings {threshold:g} V over {span:g} s")


def kick_end(chosen):
    """End of the kick in s: the bench's 25.03 us, or the moved kick's start plus 30 ns."""
    return 2.503e-5 if chosen["kick_us"] is None else (chosen["kick_us"] + 0.03) * 1e-6


def one(job):
    name, (sizes, reference), corner, celsius, kick, chosen, tag = job
    folder = BUILD / tag / name / f"{corner}{celsius}_kick{'+' if kick > 0 else '-'}"
    folder.mkdir(parents=True, exist_ok=True)
    ngspice(folder, "tran.spice", deck(sizes, corner, celsius, kick, chosen, cells(folder, reference)))
    used = split(netlist.osc(sizes, "study/margins/oscillator.py"))[1] if chosen["consumers"] else ()
    columns = measure.TRAN_COLUMNS + ("v(xdut.vbp)",) + tuple(f"i(v.xdut.vconsumer{index})" for index in used)
    time, wave = measure.read_waveform(folder / "tran.txt", columns)
    try:
        figures = measure.tran(folder, after=kick_end(chosen), ramp=ramp_end())
        window, start, stop = measure.tran_window(time, wave, kick_end(chosen))
    except measure.MeasureError as error:
        return name, corner, celsius, kick, {"error": str(error)}
    thermal = 8.617333e-5 * (celsius + 273.15)
    inside = (time >= start) & (time <= stop)
    figures["vbp_min_kt"] = float(wave["v(xdut.vbp)"][inside].min()) / thermal
    if chosen["startup"]:
        ramp = ramp_end()
        figures["vbp_5pct_us"] = 1e6 * settle_time(time, wave["v(xdut.vbp)"], ramp, 0.05)
        figures["vbp_1pct_us"] = 1e6 * settle_time(time, wave["v(xdut.vbp)"], ramp, 0.01)
        figures["start_us"] = 1e6 * start_time(time, wave["v(tap0)"] - wave["v(tap3)"], ramp)
    for index in used:
        figures[f"consumer{index}_na"] = 1e9 * measure.time_mean(time, wave[f"i(v.xdut.vconsumer{index})"], start, stop)
    if used:
        figures["iref_na"] = 1e9 * measure.time_mean(time, wave["i(v.xreference.vsense)"], start, stop)
    return name, corner, celsius, kick, figures


def consumer_lines(figures):
    """Each consumer's share, the reference current and their sum against the bench's supply."""
    shares = {index: figures[f"consumer{index}_na"] for index in range(len(CONSUMERS))
              if f"consumer{index}_na" in figures}
    lines = [f"    {CONSUMERS[index][0]:40s} {share:8.2f} nA" for index, share in shares.items()]
    lines.append(f"    {'iref':40s} {figures['iref_na']:8.2f} nA")
    total = sum(shares.values()) + figures["iref_na"]
    lines.append(f"    {'sum, against the bench':40s} {total:8.2f} nA  {1e3 * figures['idd_ua']:8.2f} nA")
    return "\n".join(lines)


SHOWN = ("freq_mhz", "phase_error_deg", "duty_pct", "idd_ua", "lock_us", "clk_high_v", "clk_low_v",
         "iref_headroom_v", "vbp_min_kt", "vbp_5pct_us", "vbp_1pct_us", "start_us")


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    chosen = options(argv[3:])
    tag = "_".join(f"{key}{value:g}" for key, value in chosen.items()
                   if key != "workers" and value is not None) or "bench"
    jobs = [(name, sizes, corner, celsius, kick, chosen, tag)
            for name, sizes in candidates(argv[1]).items() for corner, celsius, kick in points(argv[2])]
    print(f"# Written by study/margins/oscillator.py: {Path(argv[1]).name} {argv[2]} {' '.join(argv[3:])}",
          flush=True)
    with ThreadPoolExecutor(chosen["workers"]) as pool:
        for name, corner, celsius, kick, figures in pool.map(one, jobs):
            shown = " ".join(f"{key}={figures[key]:.4g}" for key in SHOWN if key in figures)
            print(f"{name:20s} {corner}{celsius:<4d}kick{kick:+d} {shown} {figures.get('error', '')}",
                  flush=True)
            if chosen["consumers"] and "error" not in figures:
                print(consumer_lines(figures), flush=True)

if __name__ == "__main__":
    main(sys.argv)
