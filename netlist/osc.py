"""Write the oscillator's schematics from design/osc_sizes.toml."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goolip import netlist, table  # noqa: E402


def main(source, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = table.osc_sizes(source)
    (folder / "ring.spice").write_text(netlist.ring(sizes, generator="netlist/osc.py"))
    (folder / "osc.spice").write_text(netlist.osc(sizes, generator="netlist/osc.py"))


if __name__ == "__main__":
    main(*sys.argv[1:3])
