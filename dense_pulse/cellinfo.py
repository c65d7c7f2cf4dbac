# Port list, pin directions and gate areas of a cell, read from its size table
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[1]

POWER_PINS = {
    "VGND": ("INOUT", "GROUND"),
    "VPWR": ("INOUT", "POWER"),
    "VNB": ("INOUT", "GROUND"),
    "VPB": ("INOUT", "POWER"),
}

# only the rails abut; the body pins do not
ABUTMENT_PINS = {"VGND", "VPWR"}

OUTPUT_PREFIXES = ("Y", "Q", "EP", "P")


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

    def gate_area_nm2(self, port):
        return sum(d.w_nm * d.l_nm for d in self.devices if d.gate == port)


def pin_direction(name):
    """Return (DIRECTION, USE) of a port as the LEF writes them."""
    if name in POWER_PINS:
        return POWER_PINS[name]
    if name.startswith(OUTPUT_PREFIXES):
        return ("OUTPUT", "SIGNAL")
    return ("INPUT", "SIGNAL")


def is_signal(name):
    return name not in POWER_PINS


def family_of(cell):
    match = re.fullmatch(r"dp_([a-z0-9]+)_\d+", cell)
    if not match:
        raise CellInfoError(f"cell name {cell!r} does not follow dp_<family>_<drive>")
    return match.group(1)


def sizes_path(cell, root=PROJECT_ROOT):
    return Path(root) / "cells" / family_of(cell) / f"{cell}.sizes.toml"


def to_nm(value, what, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CellInfoError(f"{path}: {what} is not a number: {value!r}")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm <= 0:
        raise CellInfoError(f"{path}: {what} = {value} is not a positive whole number of nm")
    return nm


def read_sizes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellInfoError(f"{path}: cannot read size table ({error.strerror})")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellInfoError(f"{path}: not valid TOML ({error})")

    for key in ("cell", "family", "ports", "device"):
        if key not in table:
            raise CellInfoError(f"{path}: key {key!r} missing")
    ports = table["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
        raise CellInfoError(f"{path}: ports must be a non-empty list of names")
    if len(set(ports)) != len(ports):
        raise CellInfoError(f"{path}: ports list a name twice")
    if not isinstance(table["device"], list):
        raise CellInfoError(f"{path}: device must be an array of tables")

    devices = []
    for entry in table["device"]:
        name = entry.get("name", "?")
        for key in ("gate", "w", "l"):
            if key not in entry:
                raise CellInfoError(f"{path}: device {name}: key {key!r} missing")
        w_nm = to_nm(entry["w"], f"device {name} w", path)
        l_nm = to_nm(entry["l"], f"device {name} l", path)

        # w is the total over all fingers
        if "fingers" in entry and "finger_w" in entry:
            finger_nm = to_nm(entry["finger_w"], f"device {name} finger_w", path)
            if entry["fingers"] * finger_nm != w_nm:
                raise CellInfoError(
                    f"{path}: device {name}: {entry['fingers']} fingers of "
                    f"{entry['finger_w']} do not add up to w = {entry['w']}")
        devices.append(Device(name, entry["gate"], w_nm, l_nm))

    return CellInfo(table["cell"], table["family"], tuple(ports), tuple(devices), path)
