# Port list, pin directions and gate areas of a cell, read from its size table
import re
from dataclasses import dataclass
from pathlib import Path

from dense_pulse import schematic

PROJECT_ROOT = Path(__file__).resolve().parents[1]

POWER_PINS = {
    "VGND": ("INOUT", "GROUND"),
    "VPWR": ("INOUT", "POWER"),
    "VNB": ("INOUT", "GROUND"),
    "VPB": ("INOUT", "POWER"),
}

# only the rails abut; the body pins do not
ABUTMENT_PINS = {"VGND", "VPWR"}

class CellInfoError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    gate: str
    w_nm: int
    l_nm: int


@dataclass(frozen=True)
class CellInfo:
    cell: str
    family: str
    ports: tuple
    devices: tuple
    path: Path
    outputs: tuple = ()
    clocks: tuple = ()

    def gate_area_nm2(self, port):
        return sum(d.w_nm * d.l_nm for d in self.devices if d.gate == port)

    def pin_direction(self, name):
        """(DIRECTION, USE) of a port as the LEF writes them, outputs as the size table lists them.

        Names alone cannot tell, because P is the output of the pulse generator and an
        input of the pulsed latches.
        """
        if name in POWER_PINS:
            return POWER_PINS[name]
        if name in self.outputs:
            return ("OUTPUT", "SIGNAL")
        return ("INPUT", "CLOCK") if name in self.clocks else ("INPUT", "SIGNAL")


def is_signal(name):
    return name not in POWER_PINS


def family_of(cell):
    match = re.fullmatch(r"dp_([a-z0-9]+)_\d+", cell)
    if not match:
        raise CellInfoError(f"cell name {cell!r} does not follow dp_<family>_<drive>")
    return match.group(1)


def sizes_path(cell, root=PROJECT_ROOT):
    return Path(root) / "cells" / family_of(cell) / f"{cell}.sizes.toml"


def read_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellInfoError(f"{path}: cannot read size table ({error.strerror})")
    try:
        table = schematic.parse_table(text, str(path))
    except schematic.SchematicError as error:
        raise CellInfoError(str(error)) from None
    if "family" not in table:
        raise CellInfoError(f"{path}: key 'family' missing")
    ports = table["ports"]
    if len(set(ports)) != len(ports):
        raise CellInfoError(f"{path}: ports list a name twice")

    devices = []
    for entry in table["device"]:
        what = f"{path}: device {entry['name']}"
        devices.append(Device(entry["name"], entry["gate"], schematic.to_nm(entry["w"], f"{what} w"),
                              schematic.to_nm(entry["l"], f"{what} l")))

    return CellInfo(table["cell"], table["family"], tuple(ports), tuple(devices), path,
                    tuple(table["outputs"]), tuple(table["clocks"]))
