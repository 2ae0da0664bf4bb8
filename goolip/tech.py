"""SKY130 layers and the design rules that goolip draws to."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A",)

# LAYERS (gds layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "m1_label": (68, 5),
    "m1_pin": (68, 16),
    "via": (68, 44),
    "m2": (69, 20),
    "m2_label": (69, 5),
    "m2_pin": (69, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}

# RULES THE GENERATORS USE
# name: (deck, meaning); values come from the kit's decks, never from this table
USED = {
    "difftap.1": ("klayout", "diff and tap width"),
    "difftap.3": ("klayout", "diff and tap spacing"),
    "difftap.8": ("klayout", "nwell enclosure of p+ diff"),
    "difftap.9": ("klayout", "n+ diff spacing to nwell"),
    "difftap.10": ("klayout", "nwell enclosure of n+ tap"),
    "difftap.11": ("klayout", "p+ tap spacing to nwell"),
    "nwell.1": ("klayout", "nwell width"),
    "poly.1a": ("klayout", "poly width"),
    "poly.2": ("klayout", "poly spacing"),
    "poly.4": ("klayout", "field poly spacing to diff"),
    "poly.5": ("klayout", "field poly spacing to tap"),
    "poly.6": ("klayout", "gate spacing to tap"),
    "poly.7": ("klayout", "source and drain length"),
    "poly.8": ("klayout", "poly endcap over gate"),
    "licon.1": ("klayout", "licon size"),
    "licon.2": ("klayout", "licon spacing"),
    "licon.5": ("klayout", "diff enclosure of licon"),
    "licon.5c": ("magic", "diff enclosure of licon on two opposite sides"),
    "licon.7": ("klayout", "tap enclosure of licon on two opposite sides"),
    "licon.8": ("klayout", "poly enclosure of licon"),
    "licon.8a": ("klayout", "poly enclosure of licon on two opposite sides"),
    "licon.11": ("klayout", "diff licon spacing to gate"),
    "licon.13": ("klayout", "diff licon spacing to npc"),
    "licon.14": ("klayout", "poly licon spacing to diff and tap"),
    "licon.15": ("klayout", "npc enclosure of poly licon"),
    "npc.1": ("klayout", "npc width"),
    "npc.4": ("klayout", "npc spacing to gate"),
    "n/psdm.5a": ("klayout", "implant enclosure of diff"),
    "n/psdm.5b": ("klayout", "implant enclosure of tap"),
    "nsdm.1": ("klayout", "implant width"),
    "psd.10b": ("magic", "p+ tap area"),
    "nsd.10b": ("magic", "n+ tap area"),
    "lvtn.1a": ("klayout", "lvtn width"),
    "lvtn.4b": ("klayout", "lvtn enclosure of gate"),
    "li.1": ("klayout", "li width"),
    "li.3": ("klayout", "li spacing"),
    "li.5": ("klayout", "li enclosure of licon on two opposite sides"),
    "li.6": ("klayout", "li area"),
    "ct.1": ("klayout", "mcon size"),
    "ct.2": ("klayout", "mcon spacing"),
    "m1.1": ("klayout", "m1 width"),
    "m1.2": ("klayout", "m1 spacing"),
    "m1.4": ("klayout", "m1 enclosure of mcon"),
    "m1.5": ("klayout", "m1 enclosure of mcon on two opposite sides"),
    "m1.6": ("klayout", "m1 area"),
}


class TechError(ValueError):
    pass


@dataclass
class Rules:
    kit: str
    values: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)

    def __getitem__(self, name):
        if name not in self.values:
            raise TechError(f"rule {name} is not read from the {self.kit} decks")
        return self.values[name]

    def nm(self, name):
        """Rule value in nm, or nm² for an area rule."""
        value = self[name]
        scale = 1e6 if name in AREA_RULES else 1e3
        return int(round(value * scale))


AREA_RULES = {"li.6", "m1.6", "psd.10b", "nsd.10b"}

KLAYOUT_OUTPUT = re.compile(
    r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
KLAYOUT_VALUE = re.compile(r":\s*([0-9]*\.?[0-9]+)\s*um(²|2)?\s*$")
MAGIC_MESSAGE = re.compile(r'"[^"]*\(([a-z0-9./]+)\)"\s*$')


def kit_root(kit="sky130A", pdk_root=None):
    if kit not in KITS:
        raise TechError(f"unknown kit {kit!r}: goolip draws for {', '.join(KITS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise TechError(f"kit {kit} not found under {root}")
    return path


def deck_paths(kit="sky130A", pdk_root=None):
    root = kit_root(kit, pdk_root)
    paths = {
        "klayout_mr": root / "libs.tech/klayout/drc" / f"{kit}_mr.drc",
        "klayout_full": root / "libs.tech/klayout/drc" / f"{kit}.lydrc",
        "magic": root / "libs.tech/magic" / f"{kit}.tech",
    }
    for path in paths.values():
        if not path.is_file():
            raise TechError(f"deck {path} is missing")
    return paths


def read_klayout_deck(text):
    """Rule name to the values in um (um² for areas) of its output messages."""
    found = {}
    for name, message in KLAYOUT_OUTPUT.findall(text):
        match = KLAYOUT_VALUE.search(message)
        if match:
            found.setdefault(name, set()).add(float(match.group(1)))
    return found


def read_magic_deck(text):
    """Rule name to value, from the drc section of a Magic tech file."""
    found = {}
    statement = ""
    for line in text.splitlines():
        statement += " " + line.strip()
        if statement.endswith("\\"):
            statement = statement[:-1]
            continue
        match = MAGIC_MESSAGE.search(statement)
        if match:
            name = match.group(1)
            body = statement[:statement.index('"')].split()
            numbers = [token for token in body[1:] if re.fullmatch(r"\d+", token)]
            if body and numbers:
                keyword = body[0]
                if keyword == "area":
                    value = round(int(numbers[0]) * 1e-6, 9)
                elif keyword in ("width", "spacing", "surround", "overhang", "extend"):
                    value = round(int(numbers[0]) * 1e-3, 6)
                else:
                    value = None
                if value is not None:
                    found.setdefault(name, set()).add(value)
        statement = ""
    return found


def load(kit="sky130A", pdk_root=None):
    paths = deck_paths(kit, pdk_root)
    mr = read_klayout_deck(paths["klayout_mr"].read_text())
    full = read_klayout_deck(paths["klayout_full"].read_text())
    magic = read_magic_deck(paths["magic"].read_text(errors="replace"))
    rules = Rules(kit)
    for name, (deck, _) in USED.items():
        if deck == "klayout":
            candidates = [("klayout_mr", mr), ("klayout_full", full)]
        else:
            candidates = [("magic", magic)]
        values = set()
        for source, table in candidates:
            if name in table:
                values |= table[name]
                rules.sources.setdefault(name, paths[source].name)
        if not values:
            raise TechError(f"rule {name} not found in the {kit} decks")
        if len(values) > 1:
            raise TechError(f"rule {name} has more than one value in the "
                            f"{kit} decks: {sorted(values)}")
        rules.values[name] = values.pop()
    return rules


_CACHE = {}


def rules(kit="sky130A"):
    if kit not in _CACHE:
        _CACHE[kit] = load(kit)
    return _CACHE[kit]


# MODEL BINS
DEVICES = (
    "nfet_01v8",
    "nfet_01v8_lvt",
    "pfet_01v8",
    "pfet_01v8_lvt",
)


def model_file(kit="sky130A", pdk_root=None):
    path = kit_root(kit, pdk_root) / "libs.tech/combined/continuous/models_fet.spice"
    if not path.is_file():
        raise TechError(f"model file {path} is missing")
    return path


def read_bins(text):
    """Subcircuit name to its list of (lmin, lmax, wmin, wmax) bins in um."""
    statements = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    bins = {}
    subcircuit = None
    for statement in statements:
        words = statement.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            subcircuit = words[1]
        elif keyword == ".ends":
            subcircuit = None
        elif keyword == ".model" and subcircuit:
            limits = {key.lower(): float(value) * 1e6 for key, value in re.findall(
                r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", statement, re.I)}
            if len(limits) != 4:
                raise TechError(f"model {words[1]} in {subcircuit} has no full bin")
            bins.setdefault(subcircuit, []).append(
                tuple(limits[key] for key in ("lmin", "lmax", "wmin", "wmax")))
    return bins


_BINS = {}


def bins(device, kit="sky130A"):
    if device not in DEVICES:
        raise TechError(f"unknown device {device!r}: goolip draws {', '.join(DEVICES)}")
    if kit not in _BINS:
        _BINS[kit] = read_bins(model_file(kit).read_text())
    name = f"sky130_fd_pr__{device}"
    if name not in _BINS[kit]:
        raise TechError(f"the {kit} models have no {name}")
    return _BINS[kit][name]


def check_bin(device, length, width, kit="sky130A"):
    """Raise unless a model bin of the kit covers L and W (um)."""
    table = bins(device, kit)
    tolerance = 1e-6
    for lmin, lmax, wmin, wmax in table:
        if (lmin - tolerance <= length <= lmax + tolerance
                and wmin - tolerance <= width <= wmax + tolerance):
            return
    lmin = min(row[0] for row in table)
    lmax = max(row[1] for row in table)
    wmin = min(row[2] for row in table)
    wmax = max(row[3] for row in table)
    raise TechError(
        f"{device} has no model bin for W {width} um L {length} um "
        f"(kit limits W {wmin:g} to {wmax:g} um, L {lmin:g} to {lmax:g} um)")
