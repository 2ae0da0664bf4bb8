"""Threshold mismatch of each buffer row, one device, as the kit's mismatch draws it.

usage: python3 sigma.py [CANDIDATES.toml]

The kit's models add to vth0 a draw of A / sqrt(W L mult) with A the row's matching constant
of libs.tech/combined/continuous/models_global.spice (W and L in um, mult 1 in our netlists).
For nfet_01v8 that draw sits inside swx_vth and is scaled with the process shift by the
geometry factors of its delvto; for the other three flavours it is added outside them. The
device's other parameters are not drawn.
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study/stage_lock"))

from probe import candidates  # noqa: E402

# MATCHING CONSTANTS
# V um, with the geometry factors of delvto where they scale the draw (models_fet.spice)
MATCHING = {
    "nfet_01v8": (3.356e-3, lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
                  * (0.001 * 56 / (w * l) + 0.999)),
    "nfet_01v8_lvt": (5.456e-3, lambda w, l: 1.0),
    "pfet_01v8": (5.856e-3, lambda w, l: 1.0),
    "pfet_01v8_lvt": (1.089e-2, lambda w, l: 1.0),
}


def sigma_mv(row):
    constant, factor = MATCHING[row["device"]]
    width, length = row["width"], row["length"]
    return 1e3 * constant / math.sqrt(width * length) * factor(width, length)


def main(argv):
    path = argv[1] if len(argv) > 1 else str(Path(__file__).parent / "candidates/chosen.toml")
    for name, (sizes, _reference) in candidates(path).items():
        for role, row in sizes["buffer"].items():
            print(f"{name:24s} {role:14s} {row['device']:14s} {row['width']:g}/{row['length']:g} "
                  f"sigma_mv={sigma_mv(row):.2f} three_sigma_mv={3 * sigma_mv(row):.1f}")


if __name__ == "__main__":
    main(sys.argv)
