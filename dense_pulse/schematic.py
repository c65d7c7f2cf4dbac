# SPICE subcircuit of a cell, written from its size table
import tomllib

MODEL_PREFIX = "sky130_fd_pr__"
DEVICE_TYPES = {"nfet_01v8", "pfet_01v8_hvt"}
DEVICE_KEYS = ("name", "type", "drain", "gate", "source", "bulk", "l", "w", "fingers", "finger_w")


class SchematicError(Exception):
    pass


def to_nm(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SchematicError(f"{what} is not a number: {value!r}")
    nm = round(value * 1000)
    if abs(value * 1000 - nm) > 1e-6 or nm <= 0:
        raise SchematicError(f"{what} = {value} is not a positive whole number of nm")
    return nm


def um(nm):
    """Print a width in um with at least two decimals (630 -> 0.63, 685 -> 0.685)."""
    text = f"{nm / 1000:.3f}"
    return text[:-1] if text.endswith("0") else text


def parse_table(text, source="size table"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SchematicError(f"{source}: not valid TOML ({error})") from None

    for key in ("cell", "ports", "device"):
        if key not in table:
            raise SchematicError(f"{source}: key {key!r} missing")
    ports = table["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
        raise SchematicError(f"{source}: ports must be a non-empty list of names")
    outputs = table.get("outputs")
    if not isinstance(outputs, list) or not outputs or not set(outputs) <= set(ports):
        raise SchematicError(f"{source}: outputs must be a non-empty list of the cell's ports")
    clocks = table.get("clocks")
    if not isinstance(clocks, list) or not set(clocks) <= set(ports) - set(outputs):
        raise SchematicError(f"{source}: clocks must be a list of the cell's input ports")
    if not isinstance(table["device"], list) or not table["device"]:
        raise SchematicError(f"{source}: device must be a non-empty array of tables")

    names = set()
    for device in table["device"]:
        name = device.get("name", "?")
        for key in DEVICE_KEYS:
            if key not in device:
                raise SchematicError(f"{source}: device {name}: key {key!r} missing")
        if name in names:
            raise SchematicError(f"{source}: device {name} listed twice")
        names.add(name)
        if device["type"] not in DEVICE_TYPES:
            raise SchematicError(f"{source}: device {name}: unknown type {device['type']!r}")
        fingers = device["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SchematicError(f"{source}: device {name}: fingers must be a positive integer")
        width = to_nm(device["w"], f"{source}: device {name} w")
        finger = to_nm(device["finger_w"], f"{source}: device {name} finger_w")
        to_nm(device["l"], f"{source}: device {name} l")
        if fingers * finger != width:
            raise SchematicError(f"{source}: device {name}: {fingers} fingers of "
                                 f"{device['finger_w']} do not add up to w = {device['w']}")
    return table


def write_spice(table, generator):
    """Return the subcircuit text, one instance line per finger."""
    lines = [f"* Written by {generator}; do not edit.",
             f".subckt {table['cell']} {' '.join(table['ports'])}"]
    for device in table["device"]:
        finger = to_nm(device["finger_w"], f"device {device['name']} finger_w")
        length = to_nm(device["l"], f"device {device['name']} l")
        nets = f"{device['drain']} {device['gate']} {device['source']} {device['bulk']}"
        model = MODEL_PREFIX + device["type"]
        count = device["fingers"]
        for k in range(count):
            instance = f"X{device['name']}" if count == 1 else f"X{device['name']}_{k}"
            lines.append(f"{instance} {nets} {model} w={um(finger)} l={um(length)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
