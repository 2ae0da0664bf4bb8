"""Summary of probe.txt: one line a candidate."""

import sys
from pathlib import Path

LOCKED = {("tt", "120"), ("ff", "120"), ("fs", "120")}


def main(path):
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or "=" not in words[3]:
            continue
        name, corner, temp = words[:3]
        figures = dict(word.split("=") for word in words[3:])
        rows.setdefault(name, []).append((corner, temp, {key: float(value) for key, value in figures.items()}))
    print("candidate stopped duty_min duty_max locked_duty supply_27c_max gain_low_max")
    for name, points in rows.items():
        stopped = [f"{corner}{temp}" for corner, temp, figures in points if figures["freq_mhz"] == 0]
        running = [figures for _, _, figures in points if figures["freq_mhz"] > 0]
        locked = [f"{figures['duty_pct']:.1f}" for corner, temp, figures in points
                  if (corner, temp) in LOCKED and figures["freq_mhz"] > 0]
        supply = max(figures["idd_ua"] for _, temp, figures in points if temp == "27")
        print(name, ",".join(stopped) or "none",
              f"{min(f['duty_pct'] for f in running):.1f}", f"{max(f['duty_pct'] for f in running):.1f}",
              "/".join(locked) or "none", f"{supply:.3f}",
              f"{max(f['gain_output_low_v'] for _, _, f in points):.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "../../build/study/buffer/probe.txt")
