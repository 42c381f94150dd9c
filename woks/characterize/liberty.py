# ---------------------------------------------------------------------------------------------------------------
# liberty.py                            Liberty writer and reader
# ---------------------------------------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

from .grid import Curve, GridError, Table

TEMPLATE = "delay_7x7"
ENERGY   = "energy_7x7"
BIAS     = {"VGND": ("primary_ground", "VNB"), "VPWR": ("primary_power", "VPB"),
            "VNB": ("pwell", None), "VPB": ("nwell", None)}


class LibertyError(Exception):
    pass


# ---- writer ----------------------------------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}" if value else "0"


def index_line(name, values):
    return f'{name} ("{", ".join(number(value) for value in values)}");'


def table_lines(kind, template, table, indent):
    pad = " " * indent
    rows = [f'"{", ".join(number(value) for value in row)}"' for row in table.values]
    lines = [f'{pad}{kind} ("{template}") {{',
             f"{pad}    {index_line('index_1', table.index_1)}",
             f"{pad}    {index_line('index_2', table.index_2)}"]
    body = (", \\\n" + pad + " " * 12).join(rows)
    lines += f"{pad}    values ({body});".split("\n")
    lines.append(f"{pad}}}")
    return lines


@dataclass
class PinView:
    name:      str
    direction: str                       # input or output
    function:  str = ""
    capacitance: float = 0.0             # pF
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    max_transition: float = 0.0          # ns, inputs
    max_capacitance: float = 0.0         # pF, outputs
    arcs: list = field(default_factory=list)
    clock: str = ""                      # "true" or "false" on the inputs of a sequential cell
    constraints: list = field(default_factory=list)


@dataclass
class ArcView:
    related:   str
    sense:     str
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_power: Table
    fall_power: Table
    kind:      str = "combinational"     # timing_type


@dataclass
class ConstraintView:
    related: str
    kind:    str                         # timing_type, for example setup_rising or min_pulse_width
    rise:    object = None               # Table, or Curve for a pulse width; ns
    fall:    object = None


@dataclass
class CellView:
    name:     str
    area:     float                      # um2
    supplies: tuple
    role:     str = "logic"
    leakage:  list = field(default_factory=list)     # (when, nW)
    pins:     list = field(default_factory=list)
    latch:    tuple = ()                 # state, its inverse, data_in and enable
    flop:     tuple = ()                 # state, its inverse, next_state and clocked_on

    @property
    def cell_leakage(self):
        return sum(value for _, value in self.leakage) / len(self.leakage) if self.leakage else 0.0


def curve_lines(kind, template, curve, indent):
    pad = " " * indent
    return [f'{pad}{kind} ("{template}") {{', f"{pad}    {index_line('index_1', curve.index_1)}",
            f'{pad}    values ("{", ".join(number(value) for value in curve.values)}");', f"{pad}}}"]


def constraint_template(clock, data):
    return f"constraint_{len(clock)}x{len(data)}"


def width_template(clock):
    return f"width_{len(clock)}"


def write(name, corner, cells, index_1, index_2, note, constraint_index=None):
    """Text of one Liberty library; `note` is a line saying what generated it. The constraint templates are
    written only with `constraint_index`, the clock's and the data's slews, which every cell with a setup, hold or
    pulse width needs, and every such table must lie on them."""
    constrained = [cell.name for cell in cells if any(pin.constraints for pin in cell.pins)]
    if constrained and not constraint_index:
        raise LibertyError(f"{', '.join(constrained)} have constraints and the library has no index for them")
    clock, data = constraint_index or ((), ())
    for cell in cells:
        for pin in cell.pins:
            for constraint in pin.constraints:
                for table in (constraint.rise, constraint.fall):
                    if table is None:
                        continue
                    wanted = (tuple(clock),) if isinstance(table, Curve) else (tuple(clock), tuple(data))
                    found = (table.index_1,) if isinstance(table, Curve) else (table.index_1, table.index_2)
                    if found != wanted:
                        raise LibertyError(f"{cell.name} {pin.name} {constraint.kind}: indices {found}, the "
                                           f"library's are {wanted}")
    lines = [f"/* {note} */",
             f'library ("{name}") {{',
             '    technology ("cmos");',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";',
             '    leakage_power_unit : "1nW";',
             '    capacitive_load_unit (1, "pf");',
             f"    nom_process : 1;",
             f"    nom_voltage : {number(corner.vdd)};",
             f"    nom_temperature : {number(corner.temp)};",
             f'    operating_conditions ("{corner.library}") {{',
             "        process : 1;",
             f"        voltage : {number(corner.vdd)};",
             f"        temperature : {number(corner.temp)};",
             "    }",
             f'    default_operating_conditions : "{corner.library}";',
             "    default_cell_leakage_power : 0;",
             "    default_fanout_load : 1;",
             "    default_inout_pin_cap : 0;",
             "    default_input_pin_cap : 0;",
             "    default_output_pin_cap : 0;",
             "    default_leakage_power_density : 0;",
             f"    default_max_transition : {number(index_1[-1])};",
             "    input_threshold_pct_rise : 50;",
             "    input_threshold_pct_fall : 50;",
             "    output_threshold_pct_rise : 50;",
             "    output_threshold_pct_fall : 50;",
             "    slew_lower_threshold_pct_rise : 20;",
             "    slew_lower_threshold_pct_fall : 20;",
             "    slew_upper_threshold_pct_rise : 80;",
             "    slew_upper_threshold_pct_fall : 80;",
             "    slew_derate_from_library : 1;"]
    for supply in ("VGND", "VNB", "VPB", "VPWR"):
        level = corner.vdd if supply in ("VPB", "VPWR") else 0.0
        lines.append(f'    voltage_map ("{supply}", {number(level)});')
    lines += [f'    lu_table_template ("{TEMPLATE}") {{',
              '        variable_1 : "input_net_transition";',
              '        variable_2 : "total_output_net_capacitance";',
              f"        {index_line('index_1', index_1)}",
              f"        {index_line('index_2', index_2)}",
              "    }",
              f'    power_lut_template ("{ENERGY}") {{',
              '        variable_1 : "input_transition_time";',
              '        variable_2 : "total_output_net_capacitance";',
              f"        {index_line('index_1', index_1)}",
              f"        {index_line('index_2', index_2)}",
              "    }"]
    if constraint_index:
        lines += [f'    lu_table_template ("{constraint_template(clock, data)}") {{',
                  '        variable_1 : "related_pin_transition";',
                  '        variable_2 : "constrained_pin_transition";',
                  f"        {index_line('index_1', clock)}",
                  f"        {index_line('index_2', data)}",
                  "    }",
                  f'    lu_table_template ("{width_template(clock)}") {{',
                  '        variable_1 : "related_pin_transition";',
                  f"        {index_line('index_1', clock)}",
                  "    }"]
    for cell in cells:
        lines += [""] + cell_lines(cell)
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(cell):
    lines = [f'    cell ("{cell.name}") {{', f"        area : {cell.area:.4f};"]
    if cell.role != "logic":
        lines += ["        dont_touch : true;", "        dont_use : true;"]
    lines.append(f"        cell_leakage_power : {number(cell.cell_leakage)};")
    for when, value in cell.leakage:
        if when:
            lines += ["        leakage_power () {", f'            when : "{when}";',
                      f"            value : {number(value)};", "        }"]
    if cell.latch:
        state, inverse, data_in, enable = cell.latch
        lines += [f'        latch ("{state}", "{inverse}") {{', f'            data_in : "{data_in}";',
                  f'            enable : "{enable}";', "        }"]
    if cell.flop:
        state, inverse, next_state, clocked_on = cell.flop
        lines += [f'        ff ("{state}", "{inverse}") {{', f'            next_state : "{next_state}";',
                  f'            clocked_on : "{clocked_on}";', "        }"]
    for supply in cell.supplies:
        kind, bias = BIAS[supply]
        lines += [f'        pg_pin ("{supply}") {{', f'            pg_type : "{kind}";',
                  f'            voltage_name : "{supply}";']
        if bias is None:
            lines.append('            physical_connection : "device_layer";')
        elif bias in cell.supplies:
            lines.append(f'            related_bias_pin : "{bias}";')
        lines.append("        }")
    for pin in cell.pins:
        lines += pin_lines(pin, cell.supplies)
    lines.append("    }")
    return lines


def pin_lines(pin, supplies):
    lines = [f'        pin ("{pin.name}") {{', f"            direction : {pin.direction};"]
    if pin.clock:
        lines.append(f'            clock : "{pin.clock}";')
    if "VPWR" in supplies:
        lines.append('            related_power_pin : "VPWR";')
    if "VGND" in supplies:
        lines.append('            related_ground_pin : "VGND";')
    if pin.direction == "input":
        lines += [f"            capacitance : {number(pin.capacitance)};",
                  f"            rise_capacitance : {number(pin.rise_capacitance)};",
                  f"            fall_capacitance : {number(pin.fall_capacitance)};",
                  f"            max_transition : {number(pin.max_transition)};"]
    else:
        lines += [f'            function : "{pin.function}";',
                  f"            max_capacitance : {number(pin.max_capacitance)};"]
    for constraint in pin.constraints:
        lines += ["            timing () {", f'                related_pin : "{constraint.related}";',
                  f'                timing_type : "{constraint.kind}";']
        for kind in ("rise_constraint", "fall_constraint"):
            table = getattr(constraint, kind.split("_")[0])
            if isinstance(table, Curve):
                lines += curve_lines(kind, width_template(table.index_1), table, 16)
            elif table is not None:
                lines += table_lines(kind, constraint_template(table.index_1, table.index_2), table, 16)
        lines.append("            }")
    for arc in pin.arcs:
        lines += ["            timing () {", f'                related_pin : "{arc.related}";',
                  f'                timing_sense : "{arc.sense}";', f'                timing_type : "{arc.kind}";']
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += table_lines(kind, TEMPLATE, getattr(arc, kind), 16)
        lines.append("            }")
        lines += ["            internal_power () {", f'                related_pin : "{arc.related}";']
        for kind in ("rise_power", "fall_power"):
            lines += table_lines(kind, ENERGY, getattr(arc, kind), 16)
        lines.append("            }")
    lines.append("        }")
    return lines


# ---- reader ----------------------------------------------------------------------------------------------------

TOKENS = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|^\'\[\]]+)|(\\\n)|(\S))', re.S)


@dataclass
class Group:
    kind:   str
    names:  list
    attributes: dict = field(default_factory=dict)     # name: value, or list of values for complex ones
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or (group.names and group.names[0] == name))]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            label = f"{kind} {name}" if name else kind
            raise LibertyError(f"{self.kind} {self.names}: {len(found)} groups {label}, expected one")
        return found[0]

    def value(self, name):
        if name not in self.attributes:
            raise LibertyError(f"{self.kind} {self.names}: no attribute {name}")
        return self.attributes[name]

    def timing(self, related, timing_type):
        """The one timing group of this pin from `related` of the given type."""
        found = [group for group in self.find("timing") if group.attributes.get("related_pin") == related
                 and group.attributes.get("timing_type") == timing_type]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names}: {len(found)} {timing_type} groups from {related}")
        return found[0]

    def curve(self, kind):
        group = self.one(kind)
        try:
            index_1 = floats(group.value("index_1")[0])
            values = group.value("values")
            if len(values) != 1:
                raise ValueError(f"{len(values)} rows, a curve has one")
            return Curve(index_1, floats(values[0]))
        except (ValueError, IndexError, GridError) as error:
            raise LibertyError(f"table {kind}: {error}") from error

    def table(self, kind):
        group = self.one(kind)
        try:
            index_1 = floats(group.value("index_1")[0])
            index_2 = floats(group.value("index_2")[0])
            rows = tuple(floats(row) for row in group.value("values"))
        except (ValueError, IndexError) as error:
            raise LibertyError(f"table {kind}: {error}") from error
        try:
            return Table(index_1, index_2, rows)
        except Exception as error:
            raise LibertyError(f"table {kind}: {error}") from error


def floats(text):
    return tuple(float(part) for part in text.split(","))


def tokens(text):
    for match in TOKENS.finditer(text):
        comment, string, word, continuation, symbol = match.groups()
        if comment or continuation:
            continue
        if string is not None:
            yield ("string", string[1:-1])
        elif word is not None:
            yield ("word", word)
        elif symbol is not None:
            yield ("symbol", symbol)


def read(text):
    """Parse Liberty text into its top group."""
    stream = list(tokens(text))
    position = 0

    def expect(symbol):
        nonlocal position
        if position >= len(stream) or stream[position] != ("symbol", symbol):
            found = stream[position][1] if position < len(stream) else "the end"
            raise LibertyError(f"expected {symbol!r}, found {found!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(stream) and stream[position] != ("symbol", ")"):
            kind, value = stream[position]
            if kind == "symbol" and value == ",":
                position += 1
                continue
            if kind == "symbol":
                raise LibertyError(f"unexpected {value!r} in an argument list")
            values.append(value)
            position += 1
        expect(")")
        return values

    def group_body(group):
        nonlocal position
        expect("{")
        while True:
            if position >= len(stream):
                raise LibertyError(f"group {group.kind} is not closed")
            if stream[position] == ("symbol", "}"):
                position += 1
                return group
            kind, name = stream[position]
            if kind != "word":
                raise LibertyError(f"expected a name, found {name!r}")
            position += 1
            if position < len(stream) and stream[position] == ("symbol", ":"):
                position += 1
                if position >= len(stream) or stream[position][0] == "symbol":
                    raise LibertyError(f"attribute {name} has no value")
                group.attributes[name] = stream[position][1]
                position += 1
                expect(";")
            elif position < len(stream) and stream[position] == ("symbol", "("):
                values = arguments()
                if position < len(stream) and stream[position] == ("symbol", "{"):
                    group.groups.append(group_body(Group(name, values)))
                else:
                    expect(";")
                    group.attributes[name] = values
            else:
                raise LibertyError(f"{name} is neither an attribute nor a group")

    if not stream or stream[0] != ("word", "library"):
        raise LibertyError("text does not start with a library group")
    position = 1
    names = arguments()
    top = group_body(Group("library", names))
    if position != len(stream):
        raise LibertyError(f"text after the library group: {stream[position][1]!r}")
    return top
