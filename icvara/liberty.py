# =============================================================================
#  liberty.py : writes and reads the icvara Liberty files
# =============================================================================

import re
from dataclasses import dataclass, field

SLEW_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
SUPPLIES = ("VDD", "VSS", "VBP", "VBN")
PG_TYPES = {"VDD": "primary_power", "VSS": "primary_ground", "VBP": "nwell", "VBN": "pwell"}


class LibertyError(ValueError):
    pass


# -----------------------------------------------------------------------------
#  Characterised data
# -----------------------------------------------------------------------------

@dataclass
class Arc:
    related: str
    sense: str
    tables: dict                     # cell_rise, rise_transition, ..., rise_power, fall_power


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    arcs: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list
    leakage: dict                    # when -> pW
    dont_use: bool = False


@dataclass
class Library:
    name: str
    vdd: float
    temp: float
    voltages: dict                   # supply -> V
    cells: list


# -----------------------------------------------------------------------------
#  Writer
# -----------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, values, indent):
    pad = " " * indent
    if len(values) != len(SLEW_NS) or any(len(line) != len(LOAD_PF) for line in values):
        raise LibertyError(f"table {name} is not {len(SLEW_NS)} by {len(LOAD_PF)}")
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({row(SLEW_NS)});",
             f"{pad}  index_2 ({row(LOAD_PF)});",
             f"{pad}  values ( \\"]
    for number_, line in enumerate(values):
        end = ", \\" if number_ < len(values) - 1 else " \\"
        lines.append(f"{pad}    {row(line)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def header(library, generator):
    voltage_maps = [f"  voltage_map ({supply}, {number(library.voltages[supply])});"
                    for supply in SUPPLIES]
    return [
        f"/* {library.name}.lib : written by {generator} from ngspice runs */",
        "",
        f"library ({library.name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(LOAD_PF[-1])};",
        f"  default_max_transition : {number(SLEW_NS[-1])};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(library.temp)};",
        f"  nom_voltage : {number(library.vdd)};",
        *voltage_maps,
        f"  operating_conditions ({library.name}) {{",
        "    process : 1;",
        f"    temperature : {number(library.temp)};",
        f"    voltage : {number(library.vdd)};",
        "  }",
        f"  default_operating_conditions : {library.name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(SLEW_NS)});",
        f"    index_2 ({row(LOAD_PF)});",
        "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({row(SLEW_NS)});",
        f"    index_2 ({row(LOAD_PF)});",
        "  }",
    ]


def cell_lines(cell):
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell.area)};"]
    if cell.dont_use:
        lines.append("    dont_use : true;")
    if cell.leakage:
        lines.append(f"    cell_leakage_power : "
                     f"{number(sum(cell.leakage.values()) / len(cell.leakage))};")
    for when, value in cell.leakage.items():
        lines += ["    leakage_power () {",
                  f"      value : {number(value)};",
                  f'      when : "{when}";',
                  "    }"]

    # supplies and wells
    for supply in SUPPLIES:
        lines += [f"    pg_pin ({supply}) {{",
                  f"      pg_type : {PG_TYPES[supply]};"]
        if supply in ("VBP", "VBN"):
            lines.append("      physical_connection : device_layer;")
        lines += [f'      voltage_name : "{supply}";', "    }"]

    for pin in cell.pins:
        lines += [f"    pin ({pin.name}) {{",
                  f"      direction : {pin.direction};",
                  '      related_power_pin : "VDD";',
                  '      related_ground_pin : "VSS";',
                  '      related_bias_pin : "VBP VBN";']
        if pin.direction == "inout":
            lines.append(f"      capacitance : {number(pin.rise_capacitance)};")
        elif pin.direction == "input":
            capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2
            lines += [f"      max_transition : {number(SLEW_NS[-1])};",
                      f"      capacitance : {number(capacitance)};",
                      f"      rise_capacitance : {number(pin.rise_capacitance)};",
                      f"      fall_capacitance : {number(pin.fall_capacitance)};"]
        else:
            lines += [f'      function : "{pin.function}";',
                      f"      min_capacitance : {number(LOAD_PF[0])};",
                      f"      max_capacitance : {number(LOAD_PF[-1])};"]
            for arc in pin.arcs:
                lines += ["      timing () {",
                          f'        related_pin : "{arc.related}";',
                          f"        timing_sense : {arc.sense};",
                          "        timing_type : combinational;"]
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += table(name, DELAY_TEMPLATE, arc.tables[name], 8)
                lines.append("      }")
            for arc in pin.arcs:
                lines += ["      internal_power () {",
                          f'        related_pin : "{arc.related}";',
                          '        related_pg_pin : "VDD";']
                for name in ("rise_power", "fall_power"):
                    lines += table(name, POWER_TEMPLATE, arc.tables[name], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def write(library, path, generator="icvara.characterise"):
    lines = header(library, generator)
    for cell in library.cells:
        lines += cell_lines(cell)
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
#  Reader
# -----------------------------------------------------------------------------

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.S)


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, argument=None):
        return [group for group in self.groups if group.kind == kind
                and (argument is None or group.arguments[:1] == [argument])]


def tokens(text):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"line {line}: cannot read '{text[position:position + 20]}'")
        position = match.end()
        token = match.group(0)
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token.strip('"') if token.startswith('"') else token, \
            text.count("\n", 0, match.start()) + 1


def parse(text):
    """The top library group of a Liberty text."""
    stream = list(tokens(text))
    top, index = None, 0
    stack = []

    def expect(token):
        nonlocal index
        if index >= len(stream) or stream[index][0] != token:
            where = stream[index][1] if index < len(stream) else "end"
            got = stream[index][0] if index < len(stream) else "end of file"
            raise LibertyError(f"line {where}: expected '{token}', found '{got}'")
        index += 1

    while index < len(stream):
        name, line = stream[index]
        index += 1
        if name == "}":
            if not stack:
                raise LibertyError(f"line {line}: unbalanced brace")
            stack.pop()
            continue
        if index < len(stream) and stream[index][0] == ":":
            index += 1
            value = []
            while index < len(stream) and stream[index][0] != ";":
                value.append(stream[index][0])
                index += 1
            expect(";")
            if not stack:
                raise LibertyError(f"line {line}: attribute {name} outside a group")
            stack[-1].attributes[name] = " ".join(value)
            continue
        expect("(")
        arguments = []
        while index < len(stream) and stream[index][0] != ")":
            if stream[index][0] != ",":
                arguments.append(stream[index][0])
            index += 1
        expect(")")
        if index < len(stream) and stream[index][0] == "{":
            index += 1
            group = Group(name, arguments)
            if stack:
                stack[-1].groups.append(group)
            elif top is None:
                top = group
            else:
                raise LibertyError(f"line {line}: a second top-level group")
            stack.append(group)
            continue
        if index < len(stream) and stream[index][0] == ";":
            index += 1
        if not stack:
            raise LibertyError(f"line {line}: {name} outside a group")
        stack[-1].attributes.setdefault(name, []).append(arguments)
    if stack or top is None:
        raise LibertyError("the file ends inside a group" if stack else "no library group")
    return top


def values(group):
    """A table group's values as rows of floats."""
    rows = group.attributes.get("values")
    if not rows:
        raise LibertyError(f"table {group.kind} has no values")
    try:
        return [[float(item) for item in text.split(",")] for text in rows[0]]
    except ValueError as error:
        raise LibertyError(f"table {group.kind}: {error}")
