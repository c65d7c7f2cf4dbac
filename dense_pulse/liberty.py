# Liberty writer: one library per corner from the characteriser's results
import argparse
import json
import re
import sys
from pathlib import Path

from dense_pulse import cellinfo, characterise, logic, sequential

PROJECT_ROOT = Path(__file__).resolve().parents[1]
COMMAND = "python -m dense_pulse.liberty"
OUT = Path("build") / "lib"

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.7g}" if value != 0 else "0"


def row(values, scale):
    return ", ".join(number(v / scale) for v in values)


def table(name, template, indexes, values, scale, indent):
    """A Liberty table group; values is a list (1-D) or a list of rows (2-D)."""
    pad = " " * indent
    lines = [f'{pad}{name} ("{template}") {{']
    for k, (index, index_scale) in enumerate(indexes, 1):
        lines.append(f'{pad}    index_{k} ("{row(index, index_scale)}");')
    if values and isinstance(values[0], list):
        body = ", \\\n".join(f'{pad}        "{row(r, scale)}"' for r in values)
        lines.append(f"{pad}    values ( \\\n{body});")
    else:
        lines.append(f'{pad}    values ("{row(values, scale)}");')
    lines.append(f"{pad}}}")
    return lines


def lef_area(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.S)
    if match is None:
        raise LibertyError(f"{path} has no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def header(name, corner, max_transition):
    return [
        f'library ("{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    bus_naming_style : "%s[%d]";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        f"    nom_process : 1;",
        f"    nom_temperature : {corner.temp:g};",
        f"    nom_voltage : {corner.vdd:g};",
        f'    default_operating_conditions : "{corner.tag}";',
        f'    operating_conditions ("{corner.tag}") {{',
        "        process : 1;",
        f"        temperature : {corner.temp:g};",
        f"        voltage : {corner.vdd:g};",
        '        tree_type : "balanced_tree";',
        "    }",
        f'    voltage_map ("VPWR", {corner.vdd:g});',
        f'    voltage_map ("VPB", {corner.vdd:g});',
        '    voltage_map ("VGND", 0);',
        '    voltage_map ("VNB", 0);',
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    slew_upper_threshold_pct_fall : 80;",
        "    slew_derate_from_library : 1;",
        f"    default_max_transition : {number(max_transition / NS)};",
        "    default_cell_leakage_power : 0;",
        "    default_input_pin_cap : 0;",
        "    default_output_pin_cap : 0;",
        "    default_inout_pin_cap : 0;",
        "    default_fanout_load : 1;",
        "    lu_table_template (del_1_7_7) {",
        '        variable_1 : "input_net_transition";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        "    lu_table_template (vio_3_3_1) {",
        '        variable_1 : "related_pin_transition";',
        '        variable_2 : "constrained_pin_transition";',
        '        index_1 ("1, 2, 3");',
        '        index_2 ("1, 2, 3");',
        "    }",
        "    lu_table_template (constraint_3_0_1) {",
        '        variable_1 : "related_pin_transition";',
        '        index_1 ("1, 2, 3");',
        "    }",
        "    power_lut_template (power_inputs_1) {",
        '        variable_1 : "input_transition_time";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
        "    power_lut_template (power_outputs_1) {",
        '        variable_1 : "input_transition_time";',
        '        variable_2 : "total_output_net_capacitance";',
        '        index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '        index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "    }",
    ]


PG_PINS = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]


def cell_group(result, area, outputs, clock, functions):
    """The cell group of one characterised cell."""
    index = result["index"]
    slews, loads, constraint = index["slews"], index["loads"], index["constraint_slews"]
    delay_axes = [(slews, NS), (loads, PF)]
    lines = [f'    cell ("{result["cell"]}") {{',
             f"        area : {area:.4f};",
             "        dont_use : true;"]
    lines += leakage_lines(result)
    lines += pg_pin_lines()

    # inputs
    for pin in result["pins"]:
        lines += input_pin_lines(result, pin, pin == clock, slews, index["max_transition"])
        if pin == clock:
            lines += pulse_width_lines(result["pulse"], clock, constraint)
        elif pin in result["setup"]:
            searches = sorted(result["setup"][pin], key=lambda search: search["edge"])
            if len({search["edge"] for search in searches}) != len(searches):
                raise LibertyError(f"{result['cell']} {pin}: two setups of one edge")
            lines += ["            timing () {"]
            lines += [f"                /* {search['edge']}: the other data pins at {search['when']} */"
                      for search in searches if search.get("when")]
            lines += [f'                related_pin : "{clock}";',
                      '                timing_type : "non_seq_setup_rising";']
            for search in searches:
                lines += table(f"{search['edge']}_constraint", "vio_3_3_1",
                               [(constraint, NS), (constraint, NS)], search["values"], NS, 16)
            lines.append("            }")
        lines.append("        }")

    # outputs
    for output in outputs:
        lines += [f'        pin ("{output}") {{',
                  '            direction : "output";',
                  f'            function : "{functions[output]}";',
                  '            related_power_pin : "VPWR";',
                  '            related_ground_pin : "VGND";',
                  f"            max_capacitance : {number(loads[-1] / PF)};"]
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        for arc in arcs:
            states = "; ".join(f"{edge}: {', '.join(entry['states'])}" for edge, entry in arc["edges"].items())
            lines += ["            timing () {",
                      f"                /* slowest side state before the move, {states} */",
                      f'                related_pin : "{arc["related"]}";',
                      '                timing_type : "combinational";',
                      f'                timing_sense : "{arc["sense"]}";']
            if arc["when"]:
                lines.append(f'                when : "{arc["when"]}";')
            for edge in ("fall", "rise"):
                if edge in arc["edges"]:
                    entry = arc["edges"][edge]
                    lines += table(f"cell_{edge}", "del_1_7_7", delay_axes, entry["delay"], NS, 16)
                    lines += table(f"{edge}_transition", "del_1_7_7", delay_axes, entry["slew"], NS, 16)
            lines.append("            }")
        for arc in arcs:
            lines += ["            internal_power () {", f'                related_pin : "{arc["related"]}";']
            if arc["when"]:
                lines.append(f'                when : "{arc["when"]}";')
            for edge in ("fall", "rise"):
                energy = arc["edges"][edge]["energy"] if edge in arc["edges"] else \
                    [[0.0] * len(loads) for _ in slews]
                lines += table(f"{edge}_power", "power_outputs_1", delay_axes, energy, PJ, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


def register_group(result, area, timing):
    """The cell group of one characterised edge-triggered register."""
    index = result["index"]
    slews, loads, constraint = index["slews"], index["loads"], index["constraint_slews"]
    delay_axes = [(slews, NS), (loads, PF)]
    constraint_axes = [(constraint, NS), (constraint, NS)]
    lines = [f'    cell ("{result["cell"]}") {{',
             f"        area : {area:.4f};",
             "        dont_use : true;"]
    lines += leakage_lines(result)
    lines += [f'        ff ("{timing.state}", "{timing.state}_N") {{',
              f'            clocked_on : "{timing.clock}";',
              f'            next_state : "{timing.data}";',
              "        }"]
    lines += pg_pin_lines()

    # inputs
    for pin in (timing.clock, timing.data):
        lines += input_pin_lines(result, pin, pin == timing.clock, slews, index["max_transition"])
        if pin == timing.clock:
            lines += pulse_width_lines(result["pulse"], timing.clock, constraint)
        else:
            for kind in ("setup", "hold"):
                found = result["constraints"][kind]
                lines += ["            timing () {", f'                related_pin : "{timing.clock}";',
                          f'                timing_type : "{kind}_rising";']
                for edge in ("fall", "rise"):
                    lines += table(f"{edge}_constraint", "vio_3_3_1", constraint_axes, found[edge], NS, 16)
                lines.append("            }")
        lines.append("        }")

    # output
    arc = result["arcs"][0]
    lines += [f'        pin ("{timing.output}") {{',
              '            direction : "output";',
              f'            function : "{timing.state}";',
              '            related_power_pin : "VPWR";',
              '            related_ground_pin : "VGND";',
              f"            max_capacitance : {number(loads[-1] / PF)};",
              "            timing () {",
              f'                related_pin : "{timing.clock}";',
              '                timing_type : "rising_edge";',
              '                timing_sense : "non_unate";']
    for edge in ("fall", "rise"):
        entry = arc["edges"][edge]
        lines += table(f"cell_{edge}", "del_1_7_7", delay_axes, entry["delay"], NS, 16)
        lines += table(f"{edge}_transition", "del_1_7_7", delay_axes, entry["slew"], NS, 16)
    lines += ["            }", "            internal_power () {", f'                related_pin : "{timing.clock}";']
    for edge in ("fall", "rise"):
        lines += table(f"{edge}_power", "power_outputs_1", delay_axes, arc["edges"][edge]["energy"], PJ, 16)
    lines += ["            }", "        }", "    }"]
    return lines


def pulse_width_lines(pulse, clock, constraint):
    lines = ["            timing () {", f'                related_pin : "{clock}";',
             '                timing_type : "min_pulse_width";']
    lines += table("rise_constraint", "constraint_3_0_1", [(constraint, NS)], pulse["high"], NS, 16)
    lines += table("fall_constraint", "constraint_3_0_1", [(constraint, NS)], pulse["low"], NS, 16)
    return lines + ["            }"]


def leakage_lines(result):
    watts = [state["watts"] for state in result["leakage"]]
    if not watts:
        raise LibertyError(f"{result['cell']}: no leakage state was characterised")
    lines = [f"        cell_leakage_power : {number(sum(watts) / len(watts) / NW)};"]
    for state in result["leakage"]:
        lines += ["        leakage_power () {", f'            when : "{state["when"]}";',
                  f"            value : {number(state['watts'] / NW)};", "        }"]
    return lines


def pg_pin_lines():
    lines = []
    for name, kind in PG_PINS:
        lines += [f'        pg_pin ("{name}") {{', f'            voltage_name : "{name}";',
                  f'            pg_type : "{kind}";', "        }"]
    return lines


def input_pin_lines(result, pin, is_clock, slews, max_transition):
    """An input pin's opening lines and its internal power, up to its timing groups."""
    entries = result["pins"][pin]
    found = {edge: entries[0][edge] for edge in ("rise", "fall") if edge in entries[0]}
    capacitances = {edge: entry["capacitance"] for edge, entry in found.items()}
    mean = sum(capacitances.values()) / len(capacitances)
    lines = [f'        pin ("{pin}") {{',
             '            direction : "input";',
             f'            clock : "{"true" if is_clock else "false"}";',
             '            related_power_pin : "VPWR";',
             '            related_ground_pin : "VGND";',
             f"            capacitance : {number(mean / PF)};",
             f"            rise_capacitance : {number(capacitances.get('rise', mean) / PF)};",
             f"            fall_capacitance : {number(capacitances.get('fall', mean) / PF)};",
             f"            max_transition : {number(max_transition / NS)};"]
    for entry in entries:
        lines.append("            internal_power () {")
        if entry.get("when"):
            lines.append(f'                when : "{entry["when"]}";')
        for edge in ("fall", "rise"):
            energy = entry[edge]["energy"] if edge in entry else [0.0] * len(slews)
            lines += table(f"{edge}_power", "power_inputs_1", [(slews, NS)], energy, PJ, 16)
        lines.append("            }")
    return lines


def library_text(corner, results, root=PROJECT_ROOT):
    name = Path(corner.lib).stem
    lines = [f"/* Written by `{COMMAND}` from the characterisation of the extracted netlists; "
             f"do not edit. */"]
    criteria = sorted({result["criterion"] for result in results if result.get("kind") == "register"})
    lines += [f"/* Registers, {criterion} */" for criterion in criteria]
    limits = {result["index"]["max_transition"] for result in results}
    if len(limits) != 1:
        raise LibertyError(f"the cells' slew limits at {corner.name} differ: {sorted(limits)}")
    lines += header(name, corner, limits.pop())
    for result in results:
        cell = result["cell"]
        family = cellinfo.family_of(cell)
        area = lef_area(Path(root) / "cells" / family / f"{cell}.lef", cell)
        path = Path(root) / "cells" / family / "timing.toml"
        if sequential.is_register(path):
            if result.get("kind") != "register":
                raise LibertyError(f"{cell}: the characterisation is not that of a register")
            lines += register_group(result, area, sequential.read_timing(path))
            continue
        timing = characterise.read_timing(path)
        functions = timing.functions
        outputs = sorted({arc["output"] for arc in result["arcs"]})
        if set(outputs) != set(functions):
            raise LibertyError(f"{cell}: arcs reach {outputs}, the functions name {sorted(functions)}")
        lines += cell_group(result, area, outputs, timing.gate.clock, functions)
    lines.append("}")
    return "\n".join(lines) + "\n"


def read_result(path, cell, corner):
    try:
        result = json.loads(Path(path).read_text())
    except OSError as error:
        raise LibertyError(f"no characterisation of {cell} at {corner}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not valid JSON ({error})") from None
    for key in ("cell", "corner", "index", "arcs", "setup", "pulse", "pins", "leakage"):
        if key not in result:
            raise LibertyError(f"{path}: key {key!r} missing")
    for key in ("slews", "loads", "constraint_slews", "max_transition"):
        if key not in result["index"]:
            raise LibertyError(f"{path}: index key {key!r} missing")
    if (result["cell"], result["corner"]) != (cell, corner):
        raise LibertyError(f"{path} holds {result['cell']} at {result['corner']}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--root", type=Path, default=PROJECT_ROOT)
    arguments = parser.parse_args(argv)
    root = arguments.root
    try:
        for corner in characterise.corners(root):
            results = [read_result(root / characterise.OUT / corner.name / f"{cell}.json", cell, corner.name)
                       for cell in arguments.cells]
            out = root / OUT / Path(corner.lib).name
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(library_text(corner, results, root))
            print(f"wrote {out.relative_to(root)}")
    except (LibertyError, characterise.CharacteriseError, logic.LogicError,
            cellinfo.CellInfoError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


# reading

class Group:
    def __init__(self, kind, name, parent=None):
        self.kind, self.name, self.parent = kind, name, parent
        self.attributes, self.groups = {}, []

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or group.name == name]
        if not found:
            raise LibertyError(f"{self.kind} {self.name or ''} has no {kind} {name or ''}".strip())
        return found[0]

    def numbers(self, key):
        """The numbers of a values or index attribute, as rows of floats."""
        text = self.attributes.get(key)
        if text is None:
            raise LibertyError(f"{self.kind} {self.name or ''} has no {key}")
        try:
            return [[float(word) for word in part.split(",") if word.strip()]
                    for part in re.findall(r'"([^"]*)"', text)]
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name or ''}: {key} holds a non-number") from None


LEXEME = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("[^"]*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def read(text, source="Liberty"):
    """Parse Liberty text into nested groups; attribute values are kept as text."""
    tokens = []
    position = 0
    while position < len(text):
        match = LEXEME.match(text, position)
        if match is None or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"{source}: cannot read from {text[position:position + 30]!r}")
        position = match.end()
        if match.group(1) or match.group(2):
            continue
        tokens.append(match.group(3) or match.group(4) or match.group(5))
    root = Group("root", None)
    stack, at = [root], 0
    while at < len(tokens):
        token = tokens[at]
        if token == "}":
            if len(stack) == 1:
                raise LibertyError(f"{source}: a stray closing brace")
            stack.pop()
            at += 1
            continue
        if at + 1 >= len(tokens):
            raise LibertyError(f"{source}: ends inside a statement at {token!r}")
        if tokens[at + 1] == ":":
            end = tokens.index(";", at + 2) if ";" in tokens[at + 2:] else -1
            if end < 0:
                raise LibertyError(f"{source}: attribute {token} has no closing semicolon")
            stack[-1].attributes[token] = " ".join(tokens[at + 2:end]).strip('"')
            at = end + 1
        elif tokens[at + 1] == "(":
            close = tokens.index(")", at + 2) if ")" in tokens[at + 2:] else -1
            if close < 0:
                raise LibertyError(f"{source}: {token} has no closing parenthesis")
            arguments = " ".join(tokens[at + 2:close])
            following = tokens[close + 1] if close + 1 < len(tokens) else None
            if following == "{":
                group = Group(token, arguments.strip('"') or None, stack[-1])
                stack[-1].groups.append(group)
                stack.append(group)
                at = close + 2
            elif following == ";":
                stack[-1].attributes[token] = arguments
                at = close + 2
            else:
                raise LibertyError(f"{source}: {token}(...) is followed by {following!r}")
        else:
            raise LibertyError(f"{source}: cannot read the statement at {token!r}")
    if len(stack) != 1:
        raise LibertyError(f"{source}: {len(stack) - 1} group(s) are not closed")
    libraries = root.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{source}: expected one library group, found {len(libraries)}")
    return libraries[0]
