"""Buffer candidates on the oscillator: clk duty against stage 3's differential duty, and supply."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goolip import measure, netlist, table, tech  # noqa: E402

BUILD = ROOT / "build/study/buffer"
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (0, 27, 120)
KICK_END = 1e-7
WRITE = ("v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) i(vdd) i(v.xreference.vsense) v(iref) "
         "v(xdut.oa3) v(xdut.ob3)")


# CANDIDATES
# nand and nand_small_mirror: two gain stages with nfet_01v8_lvt pairs and a 1/1 or a 0.42/1
# mirror, one inverter each, a NAND latch. The celement ones are the buffer of
# design/osc_sizes.toml, as it stands or with one row changed.
CELEMENT = {
    "celement": {},
    "celement_lvt_pair": {"pair": {"device": "nfet_01v8_lvt"}},
    "celement_mirror_1x1": {"mirror_diode": {"width": 1}, "mirror_output": {"width": 1}},
    "celement_mirror_half": {"mirror_diode": {"count": 2}},
    "celement_tail_3": {"tail": {"width": 3}},
    "celement_tail_4": {"tail": {"width": 4}},
    "celement_wired_2f": {},
    "celement_strong_light_copies": {"tail": {"count": 3}},
}
# Cases of the buffer review: 2 fF of wiring on each gain stage output of stage 3, and stage 3's
# gain stages at three tail units with stages 1 and 2 carrying only the input devices on a
# 0.42/4 tail, their drains on vdd.
WIRED = {"celement_wired_2f"}
LIGHT_COPIES = {"celement_strong_light_copies"}


def wired(text):
    return text.replace(".ends osc", "Cwire_a oa3 vss 2f\nCwire_b ob3 vss 2f\n.ends osc")


def light_copies(text):
    lines = []
    for line in text.splitlines():
        found = re.match(r"X(BI?)([AB])([12])([PNDOT])_(\d+) ", line)
        if not found:
            lines.append(line)
            continue
        inverter, kind, unit = found.group(1) == "BI", found.group(4), found.group(5)
        if inverter or kind in "DO" or (kind == "T" and unit != "1"):
            continue
        words = line.split()
        if kind in "PN":
            words[1] = "vdd"
        else:
            words = words[:5] + ["sky130_fd_pr__nfet_01v8_lvt", "W=0.42", "L=4"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def device(label, drain, gate, source, bulk, model, width, length):
    return f"X{label} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} W={width:g} L={length:g}"


def nand_buffer(mirror_width, mirror_length, tail_width):
    def gain(tag, positive, negative, output):
        mirror, tail = f"m{tag}", f"t{tag}"
        return [device(f"BP{tag}", mirror, positive, tail, "vss", "nfet_01v8_lvt", 0.42, 0.5),
                device(f"BN{tag}", output, negative, tail, "vss", "nfet_01v8_lvt", 0.42, 0.5),
                device(f"BD{tag}", mirror, mirror, "vdd", "vdd", "pfet_01v8_lvt", mirror_width, mirror_length),
                device(f"BO{tag}", output, mirror, "vdd", "vdd", "pfet_01v8_lvt", mirror_width, mirror_length),
                device(f"BT{tag}", tail, "vbn", "vss", "vss", "nfet_01v8_lvt", tail_width, 4)]

    def inverter(tag, source, drain, n_width=0.42, p_width=0.42):
        return [device(f"IN{tag}", drain, source, "vss", "vss", "nfet_01v8", n_width, 0.15),
                device(f"IP{tag}", drain, source, "vdd", "vdd", "pfet_01v8", p_width, 0.15)]

    def nand(tag, first, second, output):
        return [device(f"NP1{tag}", output, first, "vdd", "vdd", "pfet_01v8", 0.42, 0.15),
                device(f"NP2{tag}", output, second, "vdd", "vdd", "pfet_01v8", 0.42, 0.15),
                device(f"NN1{tag}", output, first, f"nm{tag}", "vss", "nfet_01v8", 0.42, 0.15),
                device(f"NN2{tag}", f"nm{tag}", second, "vss", "vss", "nfet_01v8", 0.42, 0.15)]

    lines = []
    for number, (positive, negative) in enumerate((("tap0", "tap3"), ("tap1", "tap4"), ("tap2", "tap5")), 1):
        lines += gain(f"a{number}", positive, negative, f"oa{number}")
        lines += gain(f"b{number}", negative, positive, f"ob{number}")
        lines += inverter(f"a{number}", f"oa{number}", f"sa{number}")
        lines += inverter(f"b{number}", f"ob{number}", f"sb{number}")
    lines += nand("q", "sa3", "qb", "q") + nand("qb", "sb3", "q", "qb")
    lines += inverter("out", "q", "clk", 0.63, 2.52)
    return lines


def osc_text(name):
    sizes = table.osc_sizes(ROOT / "design/osc_sizes.toml")
    if name in CELEMENT:
        for role, changes in CELEMENT[name].items():
            sizes["buffer"][role].update(changes)
        text = netlist.osc(sizes, "study/buffer/probe.py", source="a study candidate")
        if name in WIRED:
            text = wired(text)
        if name in LIGHT_COPIES:
            text = light_copies(text)
        return text
    mirror = {"nand": (1, 1), "nand_small_mirror": (0.42, 1)}[name]
    core = netlist.ring(sizes, "study/buffer/probe.py").splitlines()
    core[1] = ".subckt osc " + " ".join(netlist.OSC_PORTS)
    return "\n".join(core[:-1] + nand_buffer(*mirror, sizes["buffer"]["tail"]["width"]) + [".ends osc"]) + "\n"


# DECK
def deck(name, corner):
    bench = (ROOT / "benches/mc.spice").read_text().splitlines()
    body = []
    for line in bench[1:]:
        if line.startswith("tran "):
            body += [f"foreach celsius {' '.join(str(temp) for temp in TEMPS)}", "  option temp=$celsius",
                     "  tran 1n 6u 0 1n", f"  wrdata t{{$celsius}}/tran.txt {WRITE}", "  destroy all", "end"]
        elif line.startswith("wrdata"):
            continue
        else:
            body.append(line)
    head = [f"goolip buffer study, {name} at {corner}",
            f".lib {tech.kit_root()}/libs.tech/combined/sky130.lib.spice {corner}",
            ".param vdd=0.9", f".include {ROOT / 'benches/bench_cells.spice'}", osc_text(name)]
    return "\n".join(head + body) + "\n"


# FIGURES
def differential_duty(time, difference):
    rising = measure.rising_crossings(time, difference)
    falling = measure.rising_crossings(time, -difference)
    highs = [falling[falling > start][0] - start for start in rising[:-1] if np.any(falling > start)]
    return 100 * float(np.mean(highs)) / float(np.mean(np.diff(rising)))


def figures(folder):
    names = WRITE.split()
    time, wave = measure.read_waveform(folder / "tran.txt", names)
    result = measure.tran(folder, after=KICK_END)
    window = measure.settled_window(time, wave["v(tap0)"] - wave["v(tap3)"], measure.TRAN_PERIODS, after=KICK_END)
    inside = (time >= window.start) & (time <= window.stop)
    result["stage3_duty_pct"] = differential_duty(time[inside], (wave["v(tap2)"] - wave["v(tap5)"])[inside])
    result["gain_output_low_v"] = float(wave["v(xdut.oa3)"][inside].min())
    return result


def run(job):
    name, corner = job
    folder = BUILD / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    for temp in TEMPS:
        (folder / f"t{temp}").mkdir(exist_ok=True)
    # the kit's models want ngspice's HSPICE compatibility, as signoff sets it
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "deck.spice").write_text(deck(name, corner))
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited {done.returncode}")
    lines = []
    for temp in TEMPS:
        try:
            found = figures(folder / f"t{temp}")
        except measure.MeasureError as error:
            lines.append(f"{name} {corner} {temp} error: {error}")
            continue
        lines.append(f"{name} {corner} {temp} " + " ".join(
            f"{key}={found[key]:.4g}" for key in ("freq_mhz", "duty_pct", "stage3_duty_pct", "phase_error_deg",
                                                  "clk_high_v", "clk_low_v", "gain_output_low_v", "idd_ua")))
    return lines


def main(argv):
    names = argv[1:] or ["nand", "nand_small_mirror", *CELEMENT]
    with ThreadPoolExecutor(5) as pool:
        for lines in pool.map(run, [(name, corner) for name in names for corner in CORNERS]):
            print("\n".join(lines), flush=True)


if __name__ == "__main__":
    main(sys.argv)
