"""TLBO search of load, replica, mirror and branch sizes against the box coefficient at tt, ss and ff."""

import itertools
import json
import math
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringbench  # noqa: E402

from goolip.sizing import tlbo  # noqa: E402

# VARIABLES
# name, lower, upper
VARIABLES = [
    ("pair_width", 0.42, 4),
    ("diode_count", 10, 40),
    ("load_width", 1.5, 6),
    ("load_long", 0, 1),
    ("replica_diode_count", 2, 10),
    ("replica_load_width", 2, 8),
    ("sink_width", 1.5, 6),
    ("tail_width", 2, 5),
    ("lvt_branch_width", 1, 6),
    ("svt_branch_width", 0, 8),
]
LOWER = [row[1] for row in VARIABLES]
UPPER = [row[2] for row in VARIABLES]

# PENALTIES
FREQ_RANGE = (6.0, 9.0)  # MHz at tt and 27 C, inside the 5 to 10 MHz row
SUPPLY_MAX = 640  # nA at ff and 27 C, leaving the rest of the 1.2 uA row to the buffer
VBP_MIN = 95  # mV at ss and 0 C, 4kT/q for the replica sink
HEADROOM_MIN = 0.2  # V at every point
POINT_PENALTY = 3000  # ppm per stopped or unsettled point
PHASE_FREE = 2.0  # degrees of tap spacing error allowed before the penalty starts
PHASE_PENALTY = 60  # ppm per degree beyond that, at each point
STOP = "6u"  # shorter transients than the bench's 8 us, to keep the search within hours


def device(name, width, length, count=1):
    return {"device": name, "width": round(width, 2), "length": length, "count": count}


def sizes(x):
    values = dict(zip([row[0] for row in VARIABLES], x))
    long = 8 if values["load_long"] > 0.5 else 4
    table = {
        "pair": device("nfet_01v8_lvt", values["pair_width"], 0.5, 2),
        "diode": device("nfet_01v8_lvt", 8, 1, int(round(values["diode_count"]))),
        "load": device("pfet_01v8_lvt", values["load_width"], long, 4),
        "replica_diode": device("nfet_01v8_lvt", 8, 1, int(round(values["replica_diode_count"]))),
        "replica_load": device("pfet_01v8_lvt", values["replica_load_width"], long),
        "replica_sink": device("nfet_01v8_lvt", values["sink_width"], 4),
        "replica_cascode": device("nfet_01v8_lvt", 8, 0.5),
        "mirror_input": device("nfet_01v8_lvt", 2, 4, 8),
        "mirror_tail": device("nfet_01v8_lvt", values["tail_width"], 4, 6),
        "branch": {
            "mi1": {**device("nfet_01v8_lvt", 8, 1, 2), "drain": "iref", "gate": "vdd", "source": "vbn"},
            # four strings of four in series: the short-channel threshold of one unit, four times the area
            "mi3": {**device("nfet_01v8_lvt", values["lvt_branch_width"], 0.5, 4), "series": 4,
                    "drain": "vbn", "gate": "vbn", "source": "vss"},
        },
    }
    if values["svt_branch_width"] >= 0.42:
        table["branch"]["mi2"] = {**device("nfet_01v8", values["svt_branch_width"], 1),
                                  "drain": "vbn", "gate": "vbn", "source": "vss"}
    return table


def cost(results):
    penalty = 0.0
    boxes = {}
    for corner, by_temp in results.items():
        freqs = [by_temp[temp]["freq_mhz"] for temp in ringbench.STUDY_TEMPS]
        bad = sum(1 for value in freqs if math.isnan(value) or value == 0)
        penalty += POINT_PENALTY * bad
        boxes[corner] = 1e4 if bad else ringbench.box(by_temp)
        for row in by_temp.values():
            penalty += PHASE_PENALTY * max(0, row.get("phase_error_deg", 0) - PHASE_FREE)
    nominal = results["tt"][27]
    freq = nominal["freq_mhz"] if not math.isnan(nominal["freq_mhz"]) else 0
    low, high = FREQ_RANGE
    penalty += 1500 * max(0, low - freq) + 1500 * max(0, freq - high)
    supply = results["ff"][27].get("supply_na")
    penalty += 10 * max(0, supply - SUPPLY_MAX) if supply else 0
    vbp = results["ss"][0].get("vbp_min_mv")
    penalty += 30 * max(0, VBP_MIN - vbp) if vbp is not None else 0
    heads = [row["headroom_v"] for by_temp in results.values() for row in by_temp.values()
             if "headroom_v" in row]
    if heads:
        penalty += 1e4 * max(0, HEADROOM_MIN - min(heads))
    return max(boxes.values()) + penalty, boxes


def main(argv):
    seed = int(argv[1]) if len(argv) > 1 else 1
    budget = int(argv[2]) if len(argv) > 2 else 96
    log = ringbench.BUILD / f"search_seed{seed}.jsonl"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("")
    counter = itertools.count()
    lock = threading.Lock()
    started = time.time()

    def evaluate(x):
        with lock:
            number = next(counter)
        name = f"search{seed}_{number:03d}"
        table = sizes(x)
        results = ringbench.run(name, table, stop=STOP)
        value, boxes = cost(results)
        row = {"run": name, "cost": value, "boxes": boxes, "x": list(map(float, x)), "sizes": table,
               "freq_tt": [results["tt"][t]["freq_mhz"] for t in ringbench.STUDY_TEMPS],
               "phase": {corner: [results[corner][t].get("phase_error_deg") for t in ringbench.STUDY_TEMPS]
                         for corner in results},
               "supply_ff_27": results["ff"][27].get("supply_na"),
               "vbp_ss_0": results["ss"][0].get("vbp_min_mv")}
        with lock:
            with log.open("a") as handle:
                handle.write(json.dumps(row, default=float) + "\n")
        return value

    def progress(used, best):
        print(f"{used} evaluations, best cost {best:.0f}, {time.time() - started:.0f} s", flush=True)

    # learners seeded from hand probes after the design review: wider pairs lock the halves
    start = [[2.0, 37, 3.2, 1, 6, 5.8, 3.2, 3.3, 4.0, 4.8], [1.0, 37, 3.2, 1, 6, 5.8, 3.2, 3.3, 4.0, 4.8],
             [1.5, 37, 3.2, 1, 6, 5.8, 4.5, 3.6, 4.0, 4.8], [1.2, 30, 4.0, 1, 5, 5.8, 4.0, 3.0, 3.0, 2.0]]
    with ThreadPoolExecutor(3) as pool:
        result = tlbo.minimise(evaluate, LOWER, UPPER, population=8, evaluations=budget, seed=seed,
                               executor=pool, start=start, progress=progress)
    print(json.dumps({"seed": seed, "evaluations": result.evaluations, "cost": result.cost,
                      "sizes": sizes(result.best)}, indent=1, default=float))


if __name__ == "__main__":
    main(sys.argv)
