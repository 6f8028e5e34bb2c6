import argparse
import math
import sys
from pathlib import Path

from imprintflops import liberty
from imprintflops.char import STATED_LOAD, STATED_SLEW
from imprintflops.liberty import LibertyError
from imprintflops.output import OutputError, write_text
from imprintflops.views.liberty import FLOPS

# Stated point of the specify block, in ns and pF
DELAY_POINT = {"slew": STATED_SLEW, "load": STATED_LOAD}
CONSTRAINT_POINT = {"data_slew": STATED_SLEW, "clock_slew": STATED_SLEW}


class VerilogViewError(Exception):
    pass


# LIBERTY LOOKUP

def grid_position(index, value, what, where):
    for position, point in enumerate(index or []):
        if math.isclose(point, value, rel_tol=1e-9, abs_tol=1e-12):
            return position
    raise VerilogViewError(f"{where}: {what} {value:g} is no point of index {index}")


def one_table(group, kind, where):
    found = group.subgroups(kind)
    if len(found) != 1:
        raise VerilogViewError(f"{where}:{group.line}: {len(found)} {kind} tables, not 1")
    try:
        return found[0].table()
    except LibertyError as error:
        raise VerilogViewError(str(error)) from None


def table_point(group, kind, first, second, where):
    table = one_table(group, kind, where)
    if table.index_1 is None or table.index_2 is None:
        raise VerilogViewError(f"{where}:{table.line}: {kind} has no index_1 or index_2")
    row = grid_position(table.index_1, first[1], first[0], f"{where}:{table.line}: {kind}")
    column = grid_position(table.index_2, second[1], second[0], f"{where}:{table.line}: {kind}")
    return table.rows[row][column]


def pulse_point(group, kind, where):
    """A pulse width table at the stated CLK slew. A scalar table holds one value for every slew."""
    table = one_table(group, kind, where)
    if table.index_2 is not None:
        raise VerilogViewError(f"{where}:{table.line}: {kind} has an index_2, which a pulse width does not take")
    if table.index_1 is None:
        if len(table.rows) != 1 or len(table.rows[0]) != 1:
            raise VerilogViewError(f"{where}:{table.line}: {kind} has no index and more than one value")
        return table.rows[0][0]
    return table.rows[0][grid_position(table.index_1, CONSTRAINT_POINT["clock_slew"], "CLK slew",
                                       f"{where}:{table.line}: {kind}")]


def positive(value, what, where):
    if value <= 0:
        raise VerilogViewError(f"{where}: {what} is {value:g}, not above zero")
    return value


def timing_group(cell, pin, kind, related, where):
    group = cell.subgroup("pin", pin)
    if group is None:
        raise VerilogViewError(f"{where}:{cell.line}: cell {cell.name} has no pin {pin}")
    found = [timing for timing in group.subgroups("timing")
             if timing.get("timing_type") == kind and timing.get("related_pin") == related]
    if len(found) != 1:
        raise VerilogViewError(f"{where}:{group.line}: pin {pin} has {len(found)} {kind} arcs from {related}, not 1")
    return found[0]


def specify_values(cell, flop, where):
    """CLK to Q delays, CLK pulse widths and each pin's setup and hold at the stated point, in ns."""
    arc = timing_group(cell, flop.output, "rising_edge", flop.clock, where)
    delay_point = (("CLK slew", DELAY_POINT["slew"]), ("Q load", DELAY_POINT["load"]))
    values = {edge: positive(table_point(arc, f"cell_{edge}", *delay_point, where),
                             f"{flop.clock} to {flop.output} cell_{edge}", f"{where}:{arc.line}")
              for edge in ("rise", "fall")}
    pulse = timing_group(cell, flop.clock, "min_pulse_width", flop.clock, where)
    for edge, side in (("rise", "high"), ("fall", "low")):
        values[side] = positive(pulse_point(pulse, f"{edge}_constraint", where),
                                f"{flop.clock} {side} pulse width", f"{where}:{pulse.line}")
    constraint_point = (("data slew", CONSTRAINT_POINT["data_slew"]), ("CLK slew", CONSTRAINT_POINT["clock_slew"]))
    for pin in flop.inputs:
        for kind in ("setup_rising", "hold_rising"):
            group = timing_group(cell, pin, kind, flop.clock, where)
            for edge in ("rise", "fall"):
                values[pin, kind, edge] = table_point(group, f"{edge}_constraint", *constraint_point, where)
    return values


# VERILOG WRITER

def delay_text(value):
    return f"{value:.6g}"


def supply_ports(cell):
    return [pin.name for pin in cell.subgroups("pg_pin")]


def port_lines(name, inputs, supplies, outputs):
    """Module header in the schematic's order: inputs, supplies, outputs."""
    # Supplies are ports only with USE_POWER_PINS, as in the kit's models, so that
    # OpenROAD's netlists, which leave them out, simulate with these models too
    lines = [f"module {name} ("]
    if inputs:
        lines.append(f"    {', '.join(inputs)},")
    lines += ["`ifdef USE_POWER_PINS", f"    {', '.join(supplies)}{',' if outputs else ''}", "`endif"]
    if outputs:
        lines.append(f"    {', '.join(outputs)}")
    lines.append(");")
    lines += [*(f"    input {port};" for port in inputs), *(f"    output {port};" for port in outputs)]
    lines += ["`ifdef USE_POWER_PINS", *(f"    inout {supply};" for supply in supplies), "`endif"]
    return lines


def flop_text(cell, flop, source, where):
    values = specify_values(cell, flop, where)
    inputs = (flop.clock, *flop.inputs)
    data, scan, select = flop.inputs
    # Each pin is checked only where it can change the stored value, as in the kit's models
    conditions = {data: f"~{select}", scan: select, select: "select_matters"}
    lines = [
        f"// Generated by imprintflops.views.verilog from {source}; do not edit",
        "`timescale 1ns / 1ps",
        "",
        "`celldefine",
        *port_lines(cell.name, inputs, supply_ports(cell), [flop.output]),
        "",
        "    reg IQ;",
        "    wire select_matters;",
        "",
        f"    always @(posedge {flop.clock})",
        f"        IQ <= {select} ? {scan} : {data};",
        "",
        f"    buf ({flop.output}, IQ);",
        f"    xor (select_matters, {data}, {scan});",
        "",
        "    specify",
        f"        (posedge {flop.clock} => ({flop.output} : {flop.clock})) = "
        f"({delay_text(values['rise'])}, {delay_text(values['fall'])});",
    ]
    for pin in flop.inputs:
        for edge, verilog_edge in (("rise", "posedge"), ("fall", "negedge")):
            setup = values[pin, "setup_rising", edge]
            hold = values[pin, "hold_rising", edge]
            lines.append(f"        $setuphold(posedge {flop.clock}, {verilog_edge} {pin} &&& {conditions[pin]}, "
                         f"{delay_text(setup)}, {delay_text(hold)});")
    # Yosys cannot read $width, so the pulse widths are hidden from it
    lines += ["`ifndef YOSYS", *(f"        $width({verilog_edge} {flop.clock}, {delay_text(values[side])});"
                                 for side, verilog_edge in (("high", "posedge"), ("low", "negedge"))), "`endif"]
    lines += ["    endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def physical_text(cell, source):
    lines = [
        f"// Generated by imprintflops.views.verilog from {source}; do not edit",
        "`celldefine",
        *port_lines(cell.name, [], supply_ports(cell), []),
        "endmodule",
        "`endcelldefine",
        "",
    ]
    return "\n".join(lines)


def verilog_text(library, cell_name, source):
    where = str(source)
    found = library.subgroups("cell", cell_name)
    if len(found) != 1:
        raise VerilogViewError(f"{where}: {len(found)} cells named {cell_name}, not 1")
    cell = found[0]
    if cell_name in FLOPS:
        return flop_text(cell, FLOPS[cell_name], Path(source).name, where)
    if cell.subgroups("pin"):
        raise VerilogViewError(f"{where}:{cell.line}: {cell_name} has signal pins and no function "
                               "in imprintflops.views.liberty")
    return physical_text(cell, Path(source).name)


def write_verilog(source, cell, output):
    try:
        library = liberty.read(source)
    except LibertyError as error:
        raise VerilogViewError(str(error)) from None
    text = verilog_text(library, cell, source)
    write_text(output, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m imprintflops.views.verilog",
                                     description="write a cell's Verilog model from the typical Liberty")
    parser.add_argument("liberty")
    parser.add_argument("cell")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        write_verilog(arguments.liberty, arguments.cell, arguments.output)
    except (VerilogViewError, OutputError) as error:
        print(f"imprintflops verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
