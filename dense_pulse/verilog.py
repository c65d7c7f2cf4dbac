# Verilog models of the cells, with function and specify delays taken from the tt Liberty
import argparse
import re
import sys
from pathlib import Path

from dense_pulse import cellinfo, liberty

PROJECT_ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m dense_pulse.verilog"
TYPICAL = Path("lib") / "dense_pulse__tt_025C_1v80.lib"
OUT = Path("build") / "verilog"

# the table entry that a specify delay takes: the middle slew and the middle load
MIDDLE = 3

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


class VerilogError(Exception):
    pass


def verilog_expression(function):
    """A Liberty function in Verilog operators."""
    if re.search(r"[^\w\s!&|^()]", function):
        raise VerilogError(f"function {function!r} uses an operator the writer does not translate")
    return function.replace("!", "~")


def entry(group, kind):
    values = group.first(kind).numbers("values")
    if len(values) <= MIDDLE or len(values[MIDDLE]) <= MIDDLE:
        raise VerilogError(f"{kind} table is smaller than {MIDDLE + 1} by {MIDDLE + 1}")
    return values[MIDDLE][MIDDLE]


def delays(cell, kind="combinational"):
    """{(related, output): (rise ns, fall ns)} at the middle entry; an edge the arc lacks takes the other's."""
    found = {}
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            if timing.attributes.get("timing_type", "combinational") != kind:
                continue
            edges = {}
            for edge in ("rise", "fall"):
                if any(group.kind == f"cell_{edge}" for group in timing.groups):
                    edges[edge] = entry(timing, f"cell_{edge}")
            if not edges:
                raise VerilogError(f"{cell.name} {pin.name}: an arc has no delay table")
            key = (timing.attributes["related_pin"], pin.name)
            if key in found:
                raise VerilogError(f"{cell.name}: two arcs from {key[0]} to {key[1]}")
            found[key] = (edges.get("rise", edges.get("fall")), edges.get("fall", edges.get("rise")))
    return found


def setups(cell):
    """[(data pin, its edge, clock, ns)] of the non_seq setup checks, at the middle of each table."""
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            if timing.attributes.get("timing_type") != "non_seq_setup_rising":
                continue
            for edge, word in (("rise", "posedge"), ("fall", "negedge")):
                groups = [g for g in timing.groups if g.kind == f"{edge}_constraint"]
                if groups:
                    values = groups[0].numbers("values")
                    found.append((pin.name, word, timing.attributes["related_pin"], values[1][1]))
    return found


def checks(cell):
    """[(data pin, its edge, clock, setup ns, hold ns)] of a register's setup and hold, at the middle
    of each table, and {phase: ns} of its clock's least pulses."""
    found, widths = [], {}
    for pin in cell.all("pin"):
        tables = {}
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type")
            if kind in ("setup_rising", "hold_rising"):
                for edge in ("rise", "fall"):
                    tables[(kind, edge)] = (timing.attributes["related_pin"],
                                            timing.first(f"{edge}_constraint").numbers("values")[1][1])
            elif kind == "min_pulse_width":
                widths = {phase: timing.first(f"{edge}_constraint").numbers("values")[0][1]
                          for phase, edge in (("posedge", "rise"), ("negedge", "fall"))}
        for edge, word in (("rise", "posedge"), ("fall", "negedge")):
            if ("setup_rising", edge) in tables or ("hold_rising", edge) in tables:
                try:
                    clock, setup = tables[("setup_rising", edge)]
                    _, hold = tables[("hold_rising", edge)]
                except KeyError:
                    raise VerilogError(f"{cell.name} {pin.name}: a {edge} setup lacks its hold "
                                       f"or the other way round") from None
                found.append((pin.name, word, clock, setup, hold))
    return found, widths


def register(cell):
    """(state, clock, data) of the cell's ff group, or None for a gate."""
    groups = cell.all("ff")
    if not groups:
        return None
    if len(groups) > 1:
        raise VerilogError(f"{cell.name} has more than one ff group")
    ff = groups[0]
    try:
        clock, data = ff.attributes["clocked_on"], ff.attributes["next_state"]
    except KeyError:
        raise VerilogError(f"{cell.name}: its ff group lacks clocked_on or next_state") from None
    state = ff.name.split(",")[0].strip().strip('"')
    if not all(re.fullmatch(r"\w+", word) for word in (state, clock, data)):
        raise VerilogError(f"{cell.name}: the writer takes an ff of plain pins, not {clock!r} and {data!r}")
    return state, clock, data


def model(cell_name, library, ports, outputs):
    cell = library.first("cell", cell_name)
    pins = {pin.name: pin for pin in cell.all("pin")}
    signals = [p for p in ports if p not in SUPPLIES]
    if sorted(signals) != sorted(pins):
        raise VerilogError(f"{cell_name}: Liberty pins {sorted(pins)} differ from the ports {signals}")
    inputs = [p for p in signals if p not in outputs]
    order = list(outputs) + inputs
    width = max(len(p) for p in order + list(SUPPLIES))
    guard = f"{cell_name.upper()}_V"
    lines = [f"// {cell_name}: written by `{COMMAND}` from {TYPICAL.as_posix()}; do not edit.",
             "",
             f"`ifndef {guard}",
             f"`define {guard}",
             "",
             "`timescale 1ns / 1ps",
             "`default_nettype none",
             "",
             "`celldefine",
             f"module {cell_name} ("]
    for name in order[:-1]:
        lines.append(f"    {name.ljust(width)},")
    lines += ["`ifdef USE_POWER_PINS", f"    {order[-1].ljust(width)},"]
    lines += [f"    {name.ljust(width)}{',' if name != SUPPLIES[-1] else ''}" for name in SUPPLIES]
    lines += ["`else", f"    {order[-1].ljust(width)}", "`endif", ");", ""]
    lines += [f"    output {name.ljust(width)};" for name in outputs]
    lines += [f"    input  {name.ljust(width)};" for name in inputs]
    lines += ["`ifdef USE_POWER_PINS"]
    lines += [f"    input  {name.ljust(width)};" for name in SUPPLIES]
    lines += ["`else",
              "    supply1 VPWR;", "    supply0 VGND;", "    supply1 VPB ;", "    supply0 VNB ;",
              "`endif", "",
              "    // x unless VPWR and VGND are good, as hd's pwrgood primitive gives",
              "    wire power_good = (VPWR === 1'b1 && VGND === 1'b0);"]
    flop = register(cell)
    if flop:
        state, clock, data = flop
        lines += ["", f"    reg {state};", f"    always @(posedge {clock}) {state} <= {data};", ""]
    for name in outputs:
        function = pins[name].attributes.get("function")
        if not function:
            raise VerilogError(f"{cell_name}: output {name} has no function")
        lines.append(f"    assign {name} = power_good ? ({verilog_expression(function)}) : 1'bx;")
    lines += ["", "    specify"]
    for (related, output), (rise, fall) in sorted(delays(cell).items()):
        lines.append(f"        ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    for data, word, clock, value in setups(cell):
        lines.append(f"        $setup({word} {data}, posedge {clock}, {value:.4f});")
    if flop:
        state, clock, data = flop
        for (related, output), (rise, fall) in sorted(delays(cell, "rising_edge").items()):
            lines.append(f"        (posedge {related} => ({output} +: {data})) = ({rise:.4f}, {fall:.4f});")
        found, widths = checks(cell)
        if not found or set(widths) != {"posedge", "negedge"}:
            raise VerilogError(f"{cell_name}: a register needs setup, hold and min_pulse_width tables")
        # $setuphold, since the limits of $setup and $hold may not be negative
        for pin, word, related, setup, hold in found:
            lines.append(f"        $setuphold(posedge {related}, {word} {pin}, {setup:.4f}, {hold:.4f});")
        for word, width in widths.items():
            lines.append(f"        $width({word} {clock}, {width:.4f});")
    lines += ["    endspecify", "", "endmodule", "`endcelldefine", "", "`default_nettype wire",
              f"`endif  // {guard}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", type=Path, default=None, help="the tt Liberty (default: the committed one)")
    parser.add_argument("--root", type=Path, default=PROJECT_ROOT)
    arguments = parser.parse_args(argv)
    root = arguments.root
    path = arguments.lib or root / TYPICAL
    try:
        try:
            text = path.read_text()
        except OSError as error:
            raise VerilogError(f"cannot read {path}: {error.strerror}") from None
        library = liberty.read(text, str(path))
        for cell in arguments.cells:
            info = cellinfo.read_sizes(cellinfo.sizes_path(cell, root))
            out = root / OUT / f"{cell}.v"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(model(cell, library, info.ports, info.outputs))
            print(f"wrote {out.relative_to(root)}")
    except (VerilogError, liberty.LibertyError, cellinfo.CellInfoError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
