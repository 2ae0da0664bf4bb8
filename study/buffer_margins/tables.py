"""Corner tables of the note from an oscillator_runs.py printout, in reStructuredText rows.

usage: python3 tables.py RUNS.txt

One row a corner with its 0, 27 and 120 C figures with the bench's kick, one line a run with
the other kick, and the extremes of clk_high, clk_low, the gain stage levels, tap error and duty.
"""

import re
import sys

FIGURES = (("freq_mhz", "{:.3f}"), ("phase_error_deg", "{:.2f}"), ("duty_pct", "{:.1f}"), ("idd_ua", "{:.3f}"))
LINE = re.compile(r"^\S+\s+(\w+?)(\d+)\s+kick([-+]1) (.*)")


def read(path):
    runs = {}
    for line in open(path):
        found = LINE.match(line)
        if found and "mV" not in found.group(4).split()[0]:
            corner, celsius, kick, rest = found.groups()
            figures = {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", rest)}
            runs[(corner, int(celsius), int(kick))] = figures
    return runs


def main(argv):
    runs = read(argv[1])
    for corner in ("tt", "ss", "ff", "sf", "fs"):
        cells = [" / ".join(form.format(runs[(corner, celsius, 1)][key]) for celsius in (0, 27, 120))
                 for key, form in FIGURES]
        print(f"   * - {corner}\n     - 0 / 27 / 120\n" + "".join(f"     - {cell}\n" for cell in cells), end="")
    for (corner, celsius, kick), figures in runs.items():
        if kick < 0:
            print(f"other kick {corner} {celsius}: " + " ".join(form.format(figures[key]) for key, form in FIGURES))

    # EXTREMES
    every = list(runs.values())
    print("least clk_high_v", min(figures["clk_high_v"] for figures in every),
          "greatest clk_low_v", max(figures["clk_low_v"] for figures in every))
    for key in ("oa3_low_v", "ob3_low_v"):
        print(f"greatest {key}", max(figures[key] for figures in every))
    for key in ("oa3_high_v", "ob3_high_v"):
        print(f"least {key}", min(figures[key] for figures in every))
    for key in ("phase_error_deg", "duty_pct"):
        print(key, min(figures[key] for figures in every), "to", max(figures[key] for figures in every))


if __name__ == "__main__":
    main(sys.argv)
