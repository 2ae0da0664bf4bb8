"""Size tables shared by the layout and schematic writers."""

import tomllib
from pathlib import Path

DEFAULTS = {"fingers": 1, "columns": 1, "dummies": 0, "tap": "ring"}
KEYS = {"name", "device", "width", "length"} | set(DEFAULTS)


class TableError(ValueError):
    pass


def devices(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows = data.get("device")
    if not isinstance(rows, list) or not rows:
        raise TableError(f"{path}: no [[device]] rows")
    table = []
    for row in rows:
        unknown = set(row) - KEYS
        missing = {"name", "device", "width", "length"} - set(row)
        if unknown or missing:
            raise TableError(f"{path}: row {row.get('name')!r} has unknown keys "
                             f"{sorted(unknown)} or lacks {sorted(missing)}")
        table.append({**DEFAULTS, **row})
    names = [row["name"] for row in table]
    if len(set(names)) != len(names):
        raise TableError(f"{path}: a cell name is used twice")
    return table
