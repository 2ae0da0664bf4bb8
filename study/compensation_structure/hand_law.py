"""Hand laws of the ring core against ngspice operating points of the same schematic.

Branch law: each diverting diode shares vbn with MM1, so in weak inversion its current over
I_MM1 is its size ratio times exp(-dVth/(n VT)). dVth and n are taken from the 27 C operating
point and held constant, and the law then gives I_MM1 at 0 and 120 C.

Load law: the replica fixes I_cap x I = rhoN x rhoP x I_R^2, so the most current one load can
give is sqrt(rhoN x rhoP) x I_R, whatever the thresholds.
"""

import math
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from goolip import netlist, table, tech  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333e-5
IREF = 150e-9


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def squares(row):
    return row["width"] * row["count"] / (row["length"] * row.get("series", 1))


def square_ratio(row, reference):
    return squares(row) / squares(reference)


def device_name(instance, row):
    first = "_1_1" if row.get("series", 1) > 1 else "_1"
    return f"@m.xdut.x{instance.lower()}{first}.msky130_fd_pr__{row['device']}"


# OPERATING POINTS
def operating_points(sizes, temps=(0, 27, 120), hold_low=False, corner="tt"):
    """Currents (A) of one unit of each named device and node voltages, per temperature."""
    kit = tech.kit_root()
    devices = {"mm1": ("MM1", sizes["mirror_input"]), "sink": ("MSR", sizes["replica_sink"])}
    devices.update({name: (name.upper(), row) for name, row in sizes["branch"].items()})
    lines = ["goolip hand-law operating points",
             f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
             f".include {ROOT / 'benches/bench_cells.spice'}",
             netlist.ring(sizes, "study/compensation_structure/hand_law.py", source="the size table"),
             "vdd vdd 0 0.9", "vreference reference 0 0.9",
             "xreference iref reference reference_mirror",
             "xdut vdd 0 iref tap0 tap1 tap2 tap3 tap4 tap5 vbn ring"]
    if hold_low:
        # tap0 held low and its partner high, so tap0's load gives all it can
        lines += ["vlow tap0 0 0.1", "vhigh tap3 0 0.6"]
    lines += [".control", "set num_threads=1"]
    for celsius in temps:
        lines += [f"option temp={celsius}", "op"]
        for key, (instance, row) in devices.items():
            lines.append(f'echo "{celsius} {key} $&{device_name(instance, row)}[id]"')
        for node in ("vbn", "iref", "xdut.vbp", "xdut.x1p", "xdut.tail1", "tap0"):
            lines.append(f'echo "{celsius} {node} $&v({node})"')
        if hold_low:
            lines.append(f'echo "{celsius} load $&i(vlow)"')
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "hand_law.spice"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited {done.returncode}: {done.stderr[-400:]}")
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lstrip("-").isdigit():
            found.setdefault(int(words[0]), {})[words[1]] = float(words[2])
    for celsius in temps:
        expected = set(devices) | {"vbn", "iref", "xdut.vbp", "xdut.x1p", "xdut.tail1", "tap0"} | (
            {"load"} if hold_low else set())
        if set(found.get(celsius, {})) != expected:
            raise RuntimeError(f"operating point at {celsius} C is missing figures")
    return found


# BRANCH LAW
def branch_law(sizes, points, slope):
    """I_MM1 at each temperature from the 27 C shares, for a subthreshold slope factor n."""
    mirror = sizes["mirror_input"]
    diverters = {name: row for name, row in sizes["branch"].items()
                 if row["drain"] == "vbn" and row["gate"] == "vbn" and row["source"] == "vss"}
    nominal = points[27]
    mm1_total = nominal["mm1"] * mirror["count"]
    offsets = {}
    for name, row in diverters.items():
        share = nominal[name] * row["count"] / mm1_total
        offsets[name] = (square_ratio(row, mirror), slope * thermal_voltage(27) * math.log(
            square_ratio(row, mirror) / share))
    predicted = {}
    for celsius in points:
        vt = thermal_voltage(celsius)
        shares = sum(ratio * math.exp(-offset / (slope * vt)) for ratio, offset in offsets.values())
        predicted[celsius] = IREF / (1 + shares)
    return predicted, offsets


def slope_factor(sizes, corner="tt"):
    """n of an MM1 unit at its 27 C operating current, from a 1 mV gate step."""
    kit = tech.kit_root()
    mirror = sizes["mirror_input"]
    model = f"sky130_fd_pr__{mirror['device']}"
    # two copies 1 mV apart in one operating point
    lines = ["goolip slope factor", f".lib {kit}/libs.tech/combined/sky130.lib.spice {corner}",
             "vlow glow 0 0.35", "vhigh ghigh 0 0.351", "vdlow dlow 0 0.35", "vdhigh dhigh 0 0.35",
             f"xlow dlow glow 0 0 {model} w={mirror['width']} l={mirror['length']}",
             f"xhigh dhigh ghigh 0 0 {model} w={mirror['width']} l={mirror['length']}",
             ".control", "set num_threads=1", "option temp=27", "op",
             'echo "slope $&i(vdlow) $&i(vdhigh)"', ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "slope.spice"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    words = [line.split() for line in done.stdout.splitlines() if line.startswith("slope ")]
    if done.returncode != 0 or len(words) != 1:
        raise RuntimeError("slope factor run failed")
    low, high = float(words[0][1]), float(words[0][2])
    return 1e-3 / (thermal_voltage(27) * math.log(high / low))


def balance(sizes):
    """Currents and node voltages at the balanced operating point, tt 27 C and ss 0 C."""
    counts = {"mm1": sizes["mirror_input"]["count"], "sink": sizes["replica_sink"]["count"]}
    counts.update({name: row["count"] for name, row in sizes["branch"].items()})
    for corner, celsius in (("tt", 27), ("ss", 0)):
        point = operating_points(sizes, temps=(celsius,), corner=corner)[celsius]
        for key, value in point.items():
            if key in counts:
                print(f"balance_{corner}_{celsius}c_{key}_na = {1e9 * value * counts[key]:.4g}")
            else:
                print(f"balance_{corner}_{celsius}c_{key.replace('xdut.', '')}_v = {value:.4g}")


def main(argv):
    sizes = table.osc_sizes(argv[1] if len(argv) > 1 else ROOT / "design/osc_sizes.toml")
    balance(sizes)
    slope = slope_factor(sizes)
    points = operating_points(sizes)
    predicted, offsets = branch_law(sizes, points, slope)
    print(f"hand_slope_factor = {slope:.4g}")
    for name, (ratio, offset) in offsets.items():
        print(f"hand_{name}_square_ratio = {ratio:.4g}")
        print(f"hand_{name}_threshold_offset_mv = {1e3 * offset:.4g}")
    for celsius in sorted(points):
        simulated = points[celsius]["mm1"] * sizes["mirror_input"]["count"]
        print(f"hand_mm1_na_{celsius}c = {1e9 * predicted[celsius]:.4g}")
        print(f"ngspice_mm1_na_{celsius}c = {1e9 * simulated:.4g}")
    for celsius in (0, 120):
        hand = predicted[celsius] / predicted[27]
        simulated = points[celsius]["mm1"] / points[27]["mm1"]
        print(f"hand_mm1_change_pct_27_to_{celsius}c = {100 * (hand - 1):.4g}")
        print(f"ngspice_mm1_change_pct_27_to_{celsius}c = {100 * (simulated - 1):.4g}")

    held = operating_points(sizes, temps=(27,), hold_low=True)[27]
    rho_n = square_ratio(sizes["diode"], sizes["replica_diode"])
    rho_p = square_ratio(sizes["load"], sizes["replica_load"])
    replica = held["sink"] * sizes["replica_sink"]["count"]
    print(f"hand_load_limit_na_27c = {1e9 * math.sqrt(rho_n * rho_p) * replica:.4g}")
    # i(vlow) is the current that tap0's load pushes through the holding source
    print(f"ngspice_load_limit_na_27c = {1e9 * held['load']:.4g}")


if __name__ == "__main__":
    main(sys.argv)
