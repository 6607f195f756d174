"""Liberty (.lib) writer and reader for linkpad cells: NLDM delay and transition tables
over input slew and output load, pin capacitances, leakage.  Generic: a cell is
described by LibCell/LibPin/Arc data; one library per corner (tt, ss, ...).

Units written: time ns, capacitance pF, voltage V, current mA, leakage power nW.
Tables: index_1 = input transition (ns), index_2 = total output capacitance (pF)
(template `delay_<n1>x<n2>`).  OpenSTA (`sta`) reads the result (tests check it).

    lib = library("linkpad_lvds_tx_tt", cells=[LibCell(...)], voltage=1.2, temp=27,
                  process="tt")            -> text
    read_table(text, cell, pin, related, table, when_type=None) -> (idx1, idx2, values)
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Arc:
    related: str                   # input pin
    sense: str                     # positive_unate | negative_unate | non_unate
    kind: str = "combinational"    # combinational | three_state_enable | three_state_disable
    slews: tuple = ()              # ns, index_1
    loads: tuple = ()              # pF, index_2
    tables: dict = field(default_factory=dict)   # name in TABLES -> 2-D list [slew][load] (ns)


@dataclass
class LibPin:
    name: str
    direction: str                 # input | output | inout
    capacitance: float = 0.0       # pF (inputs)
    function: str = ""             # output function, Liberty syntax: "A", "!A"
    three_state: str = ""          # Liberty three_state expression (output is Z when true)
    is_pad: bool = False
    max_capacitance: float = 0.0   # pF (outputs), 0: not written
    arcs: list = field(default_factory=list)


@dataclass
class LibCell:
    name: str
    area: float                    # um^2
    pins: list
    leakage: float = 0.0           # nW, cell_leakage_power
    pad_cell: bool = False
    comment: str = ""


def _fmt(v) -> str:
    # 4 significant digits (0.1 ps on a 100 ps delay): further digits are below what the
    # extraction resolves (the tables are repeatable bit for bit: linkpad.verify.pex)
    return f"{v:.4g}"


def _row(vals) -> str:
    return '"' + ", ".join(_fmt(v) for v in vals) + '"'


def _table(name, tmpl, arc, vals, ind):
    out = [f"{ind}{name} ({tmpl}) {{",
           f"{ind}  index_1 ({_row(arc.slews)});",
           f"{ind}  index_2 ({_row(arc.loads)});",
           f"{ind}  values ( \\"]
    rows = [f"{ind}    {_row(r)}" for r in vals]
    out.append(", \\\n".join(rows) + " \\")
    out.append(f"{ind}  );")
    out.append(f"{ind}}}")
    return out


def library(name: str, cells: list, voltage: float, temp: float, process: str,
            comment: str = "") -> str:
    templates = set()
    for c in cells:
        for p in c.pins:
            for a in p.arcs:
                templates.add((len(a.slews), len(a.loads)))
    L = [f"/* {comment} */" if comment else "/* linkpad Liberty */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         "  time_unit : \"1ns\";",
         "  voltage_unit : \"1V\";",
         "  current_unit : \"1mA\";",
         "  pulling_resistance_unit : \"1kohm\";",
         "  leakage_power_unit : \"1nW\";",
         "  capacitive_load_unit (1, pf);",
         f"  nom_process : 1;",
         f"  nom_voltage : {_fmt(voltage)};",
         f"  nom_temperature : {_fmt(temp)};",
         f"  operating_conditions ({process}) {{",
         f"    process : 1; voltage : {_fmt(voltage)}; temperature : {_fmt(temp)};",
         "  }",
         f"  default_operating_conditions : {process};",
         "  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;",
         "  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;",
         "  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;",
         "  slew_derate_from_library : 1;",
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0;",
         "  default_input_pin_cap : 0;",
         "  default_output_pin_cap : 0;"]
    for n1, n2 in sorted(templates):
        L += [f"  lu_table_template (delay_{n1}x{n2}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({_row(range(1, n1 + 1))});",
              f"    index_2 ({_row(range(1, n2 + 1))});",
              "  }"]
    for c in cells:
        L.append(f"  cell ({c.name}) {{")
        if c.comment:
            L.append(f"    /* {c.comment} */")
        L.append(f"    area : {c.area:g};")
        if c.pad_cell:
            L.append("    pad_cell : true;")
        L.append(f"    cell_leakage_power : {_fmt(c.leakage)};")
        for p in c.pins:
            L.append(f"    pin ({p.name}) {{")
            L.append(f"      direction : {p.direction};")
            if p.is_pad:
                L.append("      is_pad : true;")
            if p.direction in ("input", "inout") or p.capacitance:
                L.append(f"      capacitance : {_fmt(p.capacitance)};")
            if p.function:
                L.append(f"      function : \"{p.function}\";")
            if p.three_state:
                L.append(f"      three_state : \"{p.three_state}\";")
            if p.max_capacitance:
                L.append(f"      max_capacitance : {_fmt(p.max_capacitance)};")
            for a in p.arcs:
                tmpl = f"delay_{len(a.slews)}x{len(a.loads)}"
                L.append("      timing () {")
                L.append(f"        related_pin : \"{a.related}\";")
                L.append(f"        timing_sense : {a.sense};")
                if a.kind != "combinational":
                    L.append(f"        timing_type : {a.kind};")
                for t in TABLES:
                    if t in a.tables:
                        L += _table(t, tmpl, a, a.tables[t], "        ")
                L.append("      }")
            L.append("    }")
        L.append("  }")
    L.append("}")
    return "\n".join(L) + "\n"


# ------------------------------------------------------------------ reader (liberty-parser)
def _name(v) -> str:
    return str(getattr(v, "value", v)).strip('"')


def read_table(text: str, cell: str, pin: str, related: str, table: str,
               timing_type: str | None = None):
    """(index_1, index_2, values[len1][len2]) of one table, read with liberty-parser; KeyError
    if absent.  timing_type None matches any arc; 'combinational' also an arc without one."""
    from liberty.parser import parse_liberty
    lib = parse_liberty(text)
    cells = [c for c in lib.get_groups("cell") if _name(c.args[0]) == cell]
    if not cells:
        raise KeyError(f"no cell {cell}")
    pins = [p for p in cells[0].get_groups("pin") if _name(p.args[0]) == pin]
    if not pins:
        raise KeyError(f"no pin {pin} in {cell}")
    for t in pins[0].get_groups("timing"):
        if _name(t["related_pin"]) != related:
            continue
        tt = _name(t["timing_type"]) if "timing_type" in t else "combinational"
        if timing_type is not None and tt != timing_type:
            continue
        for g in t.get_groups(table):
            i1 = np.asarray(g.get_array("index_1"), float).ravel()
            i2 = np.asarray(g.get_array("index_2"), float).ravel()
            return i1, i2, np.asarray(g.get_array("values"), float).reshape(len(i1), len(i2))
    raise KeyError(f"no {table} arc {related}->{pin} in {cell}")


def lookup(text, cell, pin, related, table, slew, load, timing_type=None) -> float:
    """Bilinear interpolation of a table at (slew ns, load pF), as STA does inside the grid."""
    i1, i2, v = read_table(text, cell, pin, related, table, timing_type)
    row = [np.interp(load, i2, v[k]) for k in range(len(i1))]
    return float(np.interp(slew, i1, row))


def scale_table(text: str, cell: str, pin: str, related: str, table: str, factor: float,
                timing_type: str | None = None) -> str:
    """A copy of the library with one table's values scaled (damaged copies for tests)."""
    i1, i2, v = read_table(text, cell, pin, related, table, timing_type)
    old = ", \\\n".join("        " + "    " + _row(r) for r in v)
    new = ", \\\n".join("        " + "    " + _row(r) for r in v * factor)
    if old not in text:
        raise ValueError("table text not found verbatim")
    return text.replace(old, new, 1)
