"""Tail capacity against the load limit of the committed design at seven corner and temperature points.

The load limit is the current that tap0's load gives with tap0 held at 0.1 V and tap3 at 0.6 V
(hand_law.operating_points). The tail capacity is one stage's tail devices scaled from the
replica sink by width, which assumes both saturated at equal drain voltage.
usage: python3 tail_ratio.py
"""

import hand_law
from hand_law import ROOT, table

POINTS = (("tt", 27), ("ss", 0), ("ff", 120), ("tt", 0), ("tt", 120), ("ss", 120), ("ff", 0))


def main():
    sizes = table.osc_sizes(ROOT / "design/osc_sizes.toml")
    sink = sizes["replica_sink"]
    scale = hand_law.square_ratio(sizes["mirror_tail"], sink)
    for corner, temp in POINTS:
        point = hand_law.operating_points(sizes, (temp,), hold_low=True, corner=corner)[temp]
        # operating_points gives one unit's drain current; the replica current is all units'
        replica, load = point["sink"] * sink["count"], point["load"]
        print(f"{corner}_{temp}c replica_na = {1e9 * replica:.2f} load_limit_na = {1e9 * load:.2f} "
              f"limit_per_replica = {load / replica:.3f} tail_per_limit = {scale * replica / load:.3f} "
              f"vbp_v = {point['xdut.vbp']:.3f}")


if __name__ == "__main__":
    main()
