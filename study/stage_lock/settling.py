"""Settling of the tempco bench's frequency, and its dependence on the time step.

usage: python3 settling.py CANDIDATES.toml NAME box|step [workers]

box: the candidate at tt, ss and ff over the bench's eight temperatures, 24 us from the
operating point at a 2 ns step; prints the frequency of the bench's first settled window
and of the last eight periods, and both box coefficients.
step: tt at 27 C, 16 us at 0.5, 1, 2 and 4 ns, read over the first settled window after
10 us.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import probe  # noqa: E402
from probe import measure  # noqa: E402

TEMPS = (0, 20, 27, 40, 60, 80, 100, 120)
TAPS = [f"v(tap{index})" for index in range(6)]


def run(sizes, name, corner, celsius, stop, step):
    folder = probe.BUILD / "settling" / name / f"{corner}{celsius}_{step}"
    text = probe.deck(sizes, corner, celsius, 1, stop).replace(f"tran 1n {stop} 0 1n", f"tran 1n {stop} 0 {step}")
    probe.ngspice(folder, "lock.spice", text)
    time, wave = measure.read_waveform(folder / f"tempco_{celsius}.txt", TAPS)
    return time, wave["v(tap0)"] - wave["v(tap3)"], [wave[tap] for tap in TAPS]


def box(job):
    sizes, name, corner, celsius = job
    time, signal, taps = run(sizes, name, corner, celsius, "24u", "2n")
    first = measure.settled_window(time, signal, 8, after=probe.KICK_END, taps=taps).freq
    crossings = measure.rising_crossings(time, signal)
    last = 8 / (crossings[-1] - crossings[-9])
    return corner, celsius, first / 1e6, last / 1e6


def step(job):
    sizes, name, size = job
    time, signal, taps = run(sizes, name, "tt", 27, "16u", size)
    window = measure.settled_window(time, signal, 8, after=1e-5, taps=taps)
    return size, window.freq / 1e6, measure.phase_error(time, taps, window.start, window.stop)


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__.split("\n\n")[1])
    sizes, _ = probe.candidates(argv[1])[argv[2]]
    workers = int(argv[4]) if len(argv) > 4 else 4
    with ThreadPoolExecutor(workers) as pool:
        if argv[3] == "step":
            for size, freq, phase in pool.map(step, [(sizes, argv[2], size) for size in ("0.5n", "1n", "2n", "4n")]):
                print(f"tt27 step {size} freq_mhz={freq:.4f} phase_deg={phase:.3f}")
            return
        found = {}
        jobs = [(sizes, argv[2], corner, celsius) for corner in ("tt", "ss", "ff") for celsius in TEMPS]
        for corner, celsius, first, last in pool.map(box, jobs):
            found[(corner, celsius)] = (first, last)
            print(f"{corner}{celsius} first_mhz={first:.4f} last_mhz={last:.4f}", flush=True)
    for corner in ("tt", "ss", "ff"):
        for index, label in ((0, "first"), (1, "last")):
            freqs = [found[(corner, celsius)][index] for celsius in TEMPS]
            print(f"{corner} box_{label}={measure.box_coefficient(dict(zip(TEMPS, freqs)), TEMPS):.1f}")


if __name__ == "__main__":
    main(sys.argv)
