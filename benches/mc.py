"""Monte Carlo sample of the oscillator: mismatch from signoff's header, global thresholds drawn here."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from goolip import measure  # noqa: E402

# GLOBAL THRESHOLD TERMS
# The kit's mc section holds these at zero; the sigmas are those of its statistics block in
# continuous/models_global.spice. The kit adds the pfet_01v8_lvt term twice in delvto, so its
# shift in the model is about twice the drawn value.
THRESHOLD_SIGMAS = {
    "nfet_01v8": 0.006,
    "nfet_01v8_lvt": 0.006,
    "pfet_01v8": 0.009,
    "pfet_01v8_lvt": 0.023,
}
KICK_END = 1e-7
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


def draw(seed):
    """Global threshold shifts in V for one sample, the same for the same seed."""
    generator = np.random.default_rng(seed)
    return {flavour: float(sigma * generator.standard_normal())
            for flavour, sigma in THRESHOLD_SIGMAS.items()}


def deck(header, netlist, shifts, body):
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param sw_vth0_sky130_fd_pr__{flavour}_mc = {shift:.6g}"
              for flavour, shift in shifts.items()]
    return "\n".join(lines + body[1:]) + "\n"


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder, seed = Path(os.environ["SIGNOFF_DIR"]), int(os.environ["SIGNOFF_SEED"])
    except (KeyError, ValueError) as error:
        print(f"mc: the environment lacks {error}", file=sys.stderr)
        return 1
    body = (ROOT / "benches/mc.spice").read_text().splitlines()
    shifts = draw(seed)
    (folder / "mc.spice").write_text(deck(header, netlist, shifts, body))
    done = subprocess.run(["ngspice", "-b", "mc.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        print(f"mc: ngspice failed in {folder} (see ngspice.log)", file=sys.stderr)
        return 1
    try:
        figures = measure.tran(folder, after=KICK_END, vdd=float(os.environ.get("SIGNOFF_VDD", 0.9)))
    except measure.MeasureError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    for flavour, shift in shifts.items():
        print(f"vth_shift_{flavour}_mv = {1e3 * shift:.6g}")
    print(f"freq_mhz = {figures['freq_mhz']:.6g}")
    print(f"duty_pct = {figures['duty_pct']:.6g}")
    print(f"phase_error_deg = {figures['phase_error_deg']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
