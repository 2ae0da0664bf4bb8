"""Write the schematic of every device test cell in design/devices.toml."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goolip import netlist, table  # noqa: E402


def main(source, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for row in table.devices(source):
        text = netlist.device(row, generator="netlist/devices.py")
        (folder / f"{row['name']}.spice").write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:3])
