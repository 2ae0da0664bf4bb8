"""Per device, the duty of the sign that moves it furthest from 50%, from oscillator_runs.py output.

usage: python3 summary.py OFFSETS.txt [OFFSETS.txt ...]
"""

import re
import sys

LINE = re.compile(r"^\S+\s+(\w+?)(\d+)\s+kick\S+ (\w+):([-+][\d.]+)mV .*duty_pct=([\d.]+)")


def main(argv):
    worst = {}
    for path in argv[1:]:
        for line in open(path):
            found = LINE.match(line)
            if not found:
                continue
            corner, celsius, device, millivolts, duty = found.groups()
            key = (device, f"{corner}{celsius}")
            if key not in worst or abs(float(duty) - 50) > abs(worst[key][1] - 50):
                worst[key] = (float(millivolts), float(duty))
    if not worst:
        raise SystemExit(f"summary: no offset runs in {' '.join(argv[1:])}")
    points = sorted({point for _, point in worst}, key=lambda point: ("tt27", "ss0", "fs120").index(point))
    for device in dict.fromkeys(device for device, _ in worst):
        cells = [f"{worst[(device, point)][1]:.1f} ({worst[(device, point)][0]:+g} mV)" for point in points]
        print(f"{device:6s} " + "  ".join(f"{point} {cell}" for point, cell in zip(points, cells)))


if __name__ == "__main__":
    main(sys.argv)
