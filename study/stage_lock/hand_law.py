"""Hand laws of the ring core at tt against ngspice: the tail-limited frequency and the branch.

Frequency law: a stage's tail steers wholly to one side in a transition, so f = I_T / (6 C V_sw).
Branch law: weak-inversion laws of MI1, MM1 and MI2 with parameters from the 26 to 28 C
operating points, held constant, give MI1's drop, the takeover temperature and MM1's current.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from goolip import measure, netlist, table, tech  # noqa: E402
from probe import CELLS, lock, ngspice, printed  # noqa: E402

BUILD = ROOT / "build/study/stage_lock/hand_law"
BOLTZMANN_OVER_Q = 8.617333e-5
NOMINAL = 27
TEMPS = (0, 26, 27, 28, 120)
DEVICES = {"mi1": "MI1", "mm1": "MM1", "mi2": "MI2", "mi3": "MI3", "mt1": "MT1"}
PARAMETERS = ("id", "vth", "vgs", "gm", "gmbs")
NODES = ("vbn", "iref", "xdut.nb", "tap0")
SATURATED = 3  # MI3's drain in thermal voltages at the edge of saturation


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_Q * (celsius + 273.15)


def squares(row):
    return row["width"] * row["count"] / (row["length"] * row.get("series", 1))


def rows(sizes):
    found = {"mm1": sizes["mirror_input"], "mt1": sizes["mirror_tail"]}
    found.update(sizes["branch"])
    return found


def bench(prefix="", holds=()):
    """The tempco bench's ring core, reference and tap loads, its nodes prefixed."""
    taps = " ".join(f"{prefix}tap{index}" for index in range(6))
    lines = [f"xreference{prefix} {prefix}iref reference reference_mirror",
             f"xdut{prefix} vdd 0 {prefix}iref {taps} {prefix}vbn ring"]
    for stage in range(3):
        lines.append(f"xload{prefix}{stage} {prefix}tap{stage} {prefix}tap{stage + 3} load {prefix}vbn tap_load")
    return lines + [f"vhold{prefix}{tap} {prefix}tap{tap} 0 {value}" for tap, value in holds]


def head(sizes, title):
    return [title, f".lib {tech.kit_root()}/libs.tech/combined/sky130.lib.spice tt", f".include {CELLS}",
            netlist.ring(sizes, "study/stage_lock/hand_law.py", source="design/osc_sizes.toml"),
            "vdd vdd 0 0.9", "vreference reference 0 0.9", "vload load 0 0.9"]


# OPERATING POINTS
def operating_points(sizes):
    """Device figures and node voltages per temperature, and nb against temperature."""
    lines = head(sizes, "goolip hand-law operating points") + bench()
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for celsius in TEMPS:
        lines += [f"option temp={celsius}", "op"]
        for key, name in DEVICES.items():
            device = f"@m.xdut.x{name.lower()}_1.msky130_fd_pr__{rows(sizes)[key]['device']}"
            lines += [f'echo "{celsius} {key}_{parameter} $&{device}[{parameter}]"' for parameter in PARAMETERS]
        lines += [f'echo "{celsius} {node} $&v({node})"' for node in NODES]
        lines.append(f'echo "{celsius} reference $&i(v.xreference.vsense)"')
    lines += ["dc temp -60 120 1", "wrdata sweep.txt v(xdut.nb)", ".endc", ".end"]
    output = ngspice(BUILD / "points", "points.spice", "\n".join(lines) + "\n")
    points = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lstrip("-").isdigit():
            points.setdefault(int(words[0]), {})[words[1]] = float(words[2])
    temps, wave = measure.read_waveform(BUILD / "points/sweep.txt", ["v(xdut.nb)"])
    return points, temps, wave["v(xdut.nb)"]


# TAP CAPACITANCE
def capacitances(sizes, level, frequency):
    """C of tap0 from the admittance of a 1 V AC source on it, every other tap held at the level.

    Two copies: in one tap0 is driven alone, in the other tap3 is driven in antiphase as in a
    transition, so that capacitance between the two taps of a stage counts twice.
    """
    alone = [(0, f"dc {level} ac 1")] + [(tap, level) for tap in range(1, 6)]
    pair = [(0, f"dc {level} ac 1"), (3, f"dc {level} ac -1")] + [(tap, level) for tap in (1, 2, 4, 5)]
    lines = head(sizes, "goolip tap capacitance") + bench("a", alone) + bench("b", pair)
    lines += [".control", "set num_threads=1", f"option temp={NOMINAL}", f"ac lin 1 {frequency} {frequency}",
              "let alone = real(-imag(i(vholda0)) / (2 * pi * frequency))",
              "let pair = real(-imag(i(vholdb0)) / (2 * pi * frequency))", "print alone pair", ".endc", ".end"]
    output = ngspice(BUILD / "capacitance", "capacitance.spice", "\n".join(lines) + "\n")
    return printed(output, "alone"), printed(output, "pair")


# WEAK-INVERSION LAW
def parameters(points, key):
    """V_th, its slope, n, I_0 and its exponent m of one unit, from the 26 to 28 C points."""
    at = {celsius: {name: points[celsius][f"{key}_{name}"] for name in PARAMETERS} for celsius in (26, 27, 28)}
    nominal, kelvin, thermal = at[NOMINAL], NOMINAL + 273.15, thermal_voltage(NOMINAL)
    slope_factor = nominal["id"] / (nominal["gm"] * thermal)
    threshold_slope = (at[28]["vth"] - at[26]["vth"]) / 2
    # gate slope at constant current, then the exponent of I_0 that the log term needs
    gate_slope = (at[28]["vgs"] - at[26]["vgs"]) / 2 - slope_factor * thermal * math.log(
        at[28]["id"] / at[26]["id"]) / 2
    overdrive = nominal["vgs"] - nominal["vth"]
    return {"threshold": nominal["vth"], "threshold_slope": threshold_slope, "slope_factor": slope_factor,
            "log_i0": math.log(nominal["id"]) - overdrive / (slope_factor * thermal),
            "exponent": (threshold_slope * kelvin + overdrive - kelvin * gate_slope) / (slope_factor * thermal),
            "body": nominal["gmbs"] / nominal["gm"]}


def threshold(device, celsius, source_bulk=0.0, nominal_source_bulk=0.0):
    return (device["threshold"] + device["threshold_slope"] * (celsius - NOMINAL)
            + device["body"] * (source_bulk - nominal_source_bulk))


def log_i0(device, celsius, exponent=True):
    scale = math.log((celsius + 273.15) / (NOMINAL + 273.15))
    return device["log_i0"] + (device["exponent"] * scale if exponent else 0.0)


def gate_voltage(device, current, celsius, exponent=True):
    return threshold(device, celsius) + device["slope_factor"] * thermal_voltage(celsius) * (
        math.log(current) - log_i0(device, celsius, exponent))


def drain_current(device, gate_source, source_bulk, nominal_source_bulk, celsius):
    overdrive = gate_source - threshold(device, celsius, source_bulk, nominal_source_bulk)
    return math.exp(log_i0(device, celsius) + overdrive / (device["slope_factor"] * thermal_voltage(celsius)))


def bisect(function, low, high, steps=60):
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# BRANCH LAW
class Branch:
    def __init__(self, sizes, points):
        self.rows = rows(sizes)
        self.reference = points[NOMINAL]["reference"]
        self.nominal_nb = points[NOMINAL]["xdut.nb"]
        self.laws = {key: parameters(points, key) for key in ("mi1", "mm1", "mi2")}
        self.ratio = squares(self.rows["mi3"]) / squares(self.rows["mm1"])
        self.cold_share = self.reference / (1 + self.ratio)

    def unit(self, key, current):
        return current / self.rows[key]["count"]

    def drop(self, celsius, exponent=True):
        return gate_voltage(self.laws["mi1"], self.unit("mi1", self.reference), celsius, exponent)

    def limit(self, celsius, mirror, nb):
        """MI2's current with MM1 at `mirror` and nb at `nb`."""
        gate = self.drop(celsius) + gate_voltage(self.laws["mm1"], self.unit("mm1", mirror), celsius)
        unit = drain_current(self.laws["mi2"], gate - nb, nb, self.nominal_nb, celsius)
        return unit * self.rows["mi2"]["count"]

    def takeover(self):
        """Where MI2, its source at MI3's saturation edge, passes just MI3's mirror share."""
        def excess(celsius):
            edge = SATURATED * thermal_voltage(celsius)
            return self.limit(celsius, self.cold_share, edge) - self.ratio * self.cold_share
        return bisect(excess, -100.0, 200.0)

    def mirror(self, celsius):
        """MM1's current where MI3 in weak inversion and MI2 carry the same branch current."""
        def excess(current):
            branch = self.reference - current
            nb = -thermal_voltage(celsius) * math.log(1 - branch / (self.ratio * current))
            return self.limit(celsius, current, nb) - branch
        return bisect(excess, self.cold_share * (1 + 1e-9), self.reference)


# REPORT
def main(argv):
    sizes = table.osc_sizes(argv[1] if len(argv) > 1 else ROOT / "design/osc_sizes.toml")
    with ThreadPoolExecutor(2) as pool:
        running = pool.submit(lock, sizes, BUILD / "lock", "tt", NOMINAL, 1, "10u")
        points, temps, nb = operating_points(sizes)
        locked = running.result()
    nominal = points[NOMINAL]
    frequency = locked["freq_mhz"] * 1e6
    alone, pair = capacitances(sizes, nominal["tap0"], frequency)
    tail = nominal["mt1_id"] * sizes["mirror_tail"]["count"]
    swing = locked["swing_mv"] / 1e3

    branch = Branch(sizes, points)
    # nb falls with temperature, so the margin over MI3's saturation edge does too
    margin = nb - SATURATED * thermal_voltage(temps)
    simulated_takeover = float(np.interp(0, margin[::-1], temps[::-1]))

    def drop(celsius):
        return points[celsius]["iref"] - points[celsius]["vbn"]

    def current(celsius):
        return points[celsius]["mm1_id"] * sizes["mirror_input"]["count"]

    print(f"tail current I_T {1e9 * tail:.4g} nA, tap swing V_sw {1e3 * swing:.4g} mV")
    print(f"tap capacitance {1e15 * alone:.4g} fF with tap3 held, {1e15 * pair:.4g} fF with tap3 in antiphase\n")
    results = [
        ("frequency, C with tap3 held (MHz)", tail / (6 * alone * swing) / 1e6, frequency / 1e6),
        ("frequency, C with tap3 in antiphase (MHz)", tail / (6 * pair * swing) / 1e6, frequency / 1e6),
        ("MM1 current at 0 C, mirror share (nA)", 1e9 * branch.cold_share, 1e9 * current(0)),
    ]
    for celsius in (0, 120):
        results.append((f"MI1 drop at {celsius} C (mV)", 1e3 * branch.drop(celsius), 1e3 * drop(celsius)))
    results.append(("MI1 drop at 120 C, I_0 held (mV)", 1e3 * branch.drop(120, exponent=False), 1e3 * drop(120)))
    results.append(("takeover, nb at 3 V_T (C)", branch.takeover(), simulated_takeover))
    for celsius in (0, 120):
        results.append((f"MM1 current at {celsius} C, branch law (nA)", 1e9 * branch.mirror(celsius),
                        1e9 * current(celsius)))

    print(f"{'figure':44s} {'hand':>9s} {'ngspice':>9s} {'ratio':>7s}")
    for name, hand, simulated in results:
        ratio = "" if name.endswith("(C)") else f"{hand / simulated:7.3f}"
        print(f"{name:44s} {hand:9.4g} {simulated:9.4g} {ratio:>7s}")
    print(f"\nreference current held at {1e9 * branch.reference:.4g} nA, "
          f"nb at 27 C {1e3 * branch.nominal_nb:.3g} mV")
    print(f"{'device':8s} {'V_th (mV)':>10s} {'slope (mV/K)':>13s} {'n':>6s} {'m':>6s} {'body':>6s}")
    for key, device in branch.laws.items():
        print(f"{key:8s} {1e3 * device['threshold']:10.1f} {1e3 * device['threshold_slope']:13.3f} "
              f"{device['slope_factor']:6.3f} {device['exponent']:6.2f} {device['body']:6.3f}")


if __name__ == "__main__":
    main(sys.argv)
