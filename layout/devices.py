"""Write the GDS of every device test cell in design/devices.toml."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from goolip import mos, table  # noqa: E402


def main(source, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for row in table.devices(source):
        device = mos.mos(row["device"], row["width"], row["length"],
                         fingers=row["fingers"], columns=row["columns"],
                         tap=row["tap"], dummies=row["dummies"], name=row["name"])
        mos.label(device)
        device.layout.write(str(folder / f"{row['name']}.gds"))


if __name__ == "__main__":
    main(*sys.argv[1:3])
