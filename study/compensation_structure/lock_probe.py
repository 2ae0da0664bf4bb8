"""Probe of the lock between the two halves of the ring: tail and pair sizes at three points.

Each variant changes some keys of the size table, and may add a cross-coupled latch per stage
(a probe of an architecture change, never written into the design). It runs on the committed
tempco bench with a 6 us transient at tt 27 C, ss 0 C and ff 120 C, and prints the frequency,
the worst tap spacing error against 60 degrees, tap0's swing and the mean voltage of stage 1's
tail node over the last 2000 samples.
usage: python3 lock_probe.py VARIANTS.toml [workers]
"""

import copy
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ringbench  # noqa: E402
from ringbench import measure, table  # noqa: E402

POINTS = (("tt", 27), ("ss", 0), ("ff", 120))
EXTRAS = ("latch", "native", "pair_well")
ringbench.PROBES = ringbench.PROBES + " v(xdut.tail1)"
WRITER = ringbench.netlist.ring


# CROSS-COUPLED LATCH, A PROBE ONLY
def latch_lines(latch):
    """Per stage a cross-coupled nfet pair between the two outputs on its own tail from vbn."""
    pair = latch["pair"]
    tail = latch["tail"]
    lines = ["* CROSS-COUPLED LATCH (lock probe, not in the design)"]
    for stage in range(1, 4):
        positive, negative = f"tap{stage - 1}", f"tap{stage + 2}"
        for side, drain, gate in (("A", positive, negative), ("B", negative, positive)):
            for unit in range(1, pair["count"] + 1):
                lines.append(f"XMX{stage}{side}_{unit} {drain} {gate} latch{stage} vss "
                             f"sky130_fd_pr__{pair['device']} W={pair['width']} L={pair['length']}")
        for unit in range(1, tail["count"] + 1):
            lines.append(f"XMXT{stage}_{unit} latch{stage} vbn vss vss "
                         f"sky130_fd_pr__{tail['device']} W={tail['width']} L={tail['length']}")
    return lines


def _native(line, prefixes):
    """An nfet_01v8_lvt instance whose name starts with one of prefixes, as a native nfet_03v3_nvt.

    goolip draws only the 1.8 V devices, so the probe writes them and renames the model here. A
    native device has no p-well of its own: its body is the substrate.
    """
    words = line.split()
    if (len(words) > 5 and any(words[0].startswith(prefix) for prefix in prefixes)
            and words[5] == "sky130_fd_pr__nfet_01v8_lvt"):
        words[4] = "vss"
        words[5] = "sky130_fd_pr__nfet_03v3_nvt"
        return " ".join(words)
    return line


def _pair_well(line):
    """A pair device with its body on its source, as in an isolated p-well tied to the tail."""
    words = line.split()
    if len(words) > 5 and words[0].startswith("XMD"):
        words[4] = words[3]
        return " ".join(words)
    return line


def write_with_latch(sizes, *args, **kwargs):
    """The ring writer, with the probe's latch appended when the sizes carry one."""
    latch = sizes.get("latch")
    native = sizes.get("native", {}).get("prefixes", [])
    pair_well = sizes.get("pair_well", {}).get("tied", False)
    text = WRITER({key: value for key, value in sizes.items() if key not in EXTRAS},
                  *args, **kwargs)
    text = "\n".join(_native(line, native) for line in text.splitlines())
    if pair_well:
        text = "\n".join(_pair_well(line) for line in text.splitlines())
    if not latch:
        return text
    return text.replace(".ends ring", "\n".join(latch_lines(latch)) + "\n.ends ring")


ringbench.netlist.ring = write_with_latch


# VARIANTS
def variant(base, changes):
    """The base size table with the named sections' keys replaced."""
    sizes = copy.deepcopy(base)
    for section, keys in changes.items():
        target = sizes
        for part in section.split("."):
            target = target[part]
        target.update(keys)
    return sizes


def one(job):
    name, sizes, corner, temp = job
    tag = f"{corner}{temp}"
    results = ringbench.run_corner(f"lock_{name}", sizes, corner, (temp,), tag=tag, stop="6u")
    figures = results[temp]
    path = ringbench.BUILD / f"lock_{name}" / tag / f"tempco_{temp}.txt"
    if figures.get("freq_mhz", 0) and not math.isnan(figures["freq_mhz"]):
        _, wave = measure.read_waveform(path, ["v(xdut.tail1)"])
        figures["tail_mv"] = 1e3 * float(np.mean(wave["v(xdut.tail1)"][-2000:]))
    return name, tag, figures


def main(argv):
    spec = tomllib.loads(Path(argv[1]).read_text())
    workers = int(argv[2]) if len(argv) > 2 else 4
    base = table.osc_sizes(ringbench.ROOT / spec.pop("base", "design/osc_sizes.toml"))
    extras = EXTRAS
    jobs = [(name, dict(variant(base, {key: value for key, value in changes.items() if key not in extras}),
                        **{key: changes[key] for key in extras if key in changes}), corner, temp)
            for name, changes in spec.items() for corner, temp in POINTS]
    with ThreadPoolExecutor(workers) as pool:
        for name, tag, figures in pool.map(one, jobs):
            shown = " ".join(f"{key}={value:.4g}" for key, value in figures.items()
                             if key in ("freq_mhz", "phase_error_deg", "swing_mv", "tail_mv", "tail_na",
                                        "supply_na", "vbp_min_mv"))
            print(f"{name:24s} {tag:6s} {shown} {figures.get('error', '')}", flush=True)


if __name__ == "__main__":
    main(sys.argv)
