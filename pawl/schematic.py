"""Device sizes and unit counts read from the leaf schematics in xschem/."""

import re
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = re.compile(r"(?ms)^C \{([^}]*)\} \S+ \S+ \S+ \S+ \{(.*?)\}$")
ATTRIBUTE = re.compile(r"""(\w+)=("[^"]*"|\S+)""")
ARRAY = re.compile(r"^(\w+)\[(\d+):(\d+)\]$")


class Instance:
    def __init__(self, symbol, attributes):
        self.symbol = symbol
        self.attributes = attributes
        found = ARRAY.match(attributes["name"])
        if found:
            self.name = found[1]
            self.count = abs(int(found[2]) - int(found[3])) + 1
        else:
            self.name = attributes["name"]
            self.count = 1

    def number(self, key):
        try:
            return float(self.attributes[key])
        except (KeyError, ValueError):
            raise MeasurementError(f"{self.name} has no numeric {key}") from None


def symbols(cell, folder=ROOT / "xschem"):
    """Every instance of a schematic, pins and labels too, as (symbol, attributes)."""
    path = Path(folder) / f"{cell}.sch"
    return [(symbol, dict(ATTRIBUTE.findall(body))) for symbol, body in INSTANCE.findall(path.read_text())]


def instances(cell, folder=ROOT / "xschem"):
    """Every device of a schematic by its name, arrays by their base name."""
    found = {}
    for symbol, attributes in symbols(cell, folder):
        if symbol.startswith("devices/"):
            continue
        if "name" not in attributes:
            raise MeasurementError(f"{cell}.sch: an instance of {symbol} has no name")
        instance = Instance(symbol, attributes)
        found[instance.name] = instance
    if not found:
        raise MeasurementError(f"{cell}.sch holds no devices")
    return found


def device(devices, name, cell):
    if name not in devices:
        raise MeasurementError(f"{cell} has no device {name}")
    return devices[name]
