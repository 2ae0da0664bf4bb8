"""Size tables shared by the layout and schematic writers."""

import re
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


# OSCILLATOR SIZE TABLE
LOOP_ROLES = ("replica_return", "replica_copy", "replica_mirror", "replica_feed")
ROLES = ("pair", "diode", "load", "replica_diode", "replica_load", "replica_sink",
         "mirror_input", "mirror_tail")
START_ROLES = ("start_copy", "start_reference", "start_inverter_n", "start_inverter_p", "start_switch")
OPTIONAL_ROLES = ("replica_cascode", "replica_pull") + LOOP_ROLES + START_ROLES
BUFFER_ROLES = ("pair", "mirror_diode", "mirror_output", "tail", "inverter_n", "inverter_p",
                "gate_n", "gate_p", "driver_n", "driver_p")
OPTIONAL_BUFFER_ROLES = ("copy_tail",)  # tail of the load copies on stages 1 and 2, else tail
DEVICE_KEYS = {"device", "width", "length", "count"}
BRANCH_KEYS = DEVICE_KEYS | {"drain", "gate", "source"}
OPTIONAL_KEYS = {"series", "well"}  # well: a net, or "source" for the string's own source
NET = re.compile(r"[a-z][a-z0-9_]*")


def _device_row(path, name, row, keys):
    if not isinstance(row, dict):
        raise TableError(f"{path}: {name} is not a table")
    unknown, missing = set(row) - keys - OPTIONAL_KEYS, keys - set(row)
    if unknown or missing:
        raise TableError(f"{path}: {name} has unknown keys {sorted(unknown)} "
                         f"or lacks {sorted(missing)}")
    for key in ("width", "length"):
        if not isinstance(row[key], (int, float)) or row[key] <= 0:
            raise TableError(f"{path}: {name}.{key} is {row[key]!r}")
    for key in ("count", "series"):
        value = row.get(key, 1)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise TableError(f"{path}: {name}.{key} is {value!r}")
    if "well" in row and not (isinstance(row["well"], str) and NET.fullmatch(row["well"])):
        raise TableError(f"{path}: {name}.well is {row['well']!r}")
    return {"series": 1, **row}


def osc_sizes(path=None, text=None):
    """The oscillator's size table, from a file or from its text."""
    label = str(path) if path is not None else "size table"
    try:
        data = tomllib.loads(text if text is not None else Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{label}: {error}") from None
    unknown = set(data) - set(ROLES) - set(OPTIONAL_ROLES) - {"branch", "buffer"}
    missing = set(ROLES) - set(data)
    if unknown or missing:
        raise TableError(f"{label}: unknown roles {sorted(unknown)} or missing {sorted(missing)}")
    loop = [role for role in LOOP_ROLES if role in data]
    if loop and len(loop) != len(LOOP_ROLES):
        raise TableError(f"{label}: the replica loop needs all of {list(LOOP_ROLES)}, not only {loop}")
    if "replica_pull" in data and (not loop or "replica_cascode" in data):
        raise TableError(f"{label}: the pull-down replica_pull needs the replica loop and no cascode")
    start = [role for role in START_ROLES if role in data]
    if start and (len(start) != len(START_ROLES) or not loop):
        raise TableError(f"{label}: the start-up aid needs the replica loop and all of "
                         f"{list(START_ROLES)}, not only {start}")
    sizes = {role: _device_row(label, role, data[role], DEVICE_KEYS)
             for role in ROLES + tuple(role for role in OPTIONAL_ROLES if role in data)}
    branch = data.get("branch", {})
    if not isinstance(branch, dict):
        raise TableError(f"{label}: branch is not a table")
    sizes["branch"] = {name: _device_row(label, f"branch.{name}", row, BRANCH_KEYS)
                       for name, row in branch.items()}
    if "buffer" in data:
        buffer = data["buffer"]
        if not isinstance(buffer, dict):
            raise TableError(f"{label}: buffer is not a table")
        unknown = set(buffer) - set(BUFFER_ROLES) - set(OPTIONAL_BUFFER_ROLES)
        missing = set(BUFFER_ROLES) - set(buffer)
        if unknown or missing:
            raise TableError(f"{label}: buffer has unknown roles {sorted(unknown)} "
                             f"or lacks {sorted(missing)}")
        sizes["buffer"] = {role: _device_row(label, f"buffer.{role}", buffer[role], DEVICE_KEYS)
                           for role in BUFFER_ROLES + OPTIONAL_BUFFER_ROLES if role in buffer}
    return sizes
