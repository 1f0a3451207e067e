# ============================================================================
# verilog.py  Verilog cell models with delays taken from Liberty
# ============================================================================

import pathlib
import re

import numpy as np

SLEW        = 0.006                  # ns, about a zt_buf_1 output transition
FANOUT      = ("zt_buf_1", "A")      # every output is loaded by one such input
PAIR_SUFFIX = "N"                    # AN is the partner of A, YN of Y


class VerilogError(RuntimeError):
    pass


def _liberty(path):
    from zatrim import kitref
    try:
        return kitref.read(path)
    except kitref.KitRefError as error:
        raise VerilogError(str(error)) from None


def _table(timing, kind):
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise VerilogError(f"expected one {kind} table, found {len(groups)}")
    return np.asarray(groups[0].get_array("values"), dtype=float)


def fanout_load(library):
    """Capacitance in pF of the input that loads an output once."""
    from zatrim import kitref
    name, pin = FANOUT
    try:
        pins = {str(group.args[0]): group for group in kitref.cell(library, name).get_groups("pin")}
    except kitref.KitRefError as error:
        raise VerilogError(str(error)) from None
    if pin not in pins or pins[pin]["capacitance"] is None:
        raise VerilogError(f"{name} has no capacitance on pin {pin}")
    return float(pins[pin]["capacitance"])


def _table_value(library, timing, kind):
    """Delay in ns of a table at SLEW and a fanout of one."""
    from zatrim import kitref
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise VerilogError(f"expected one {kind} table, found {len(groups)}")
    try:
        return kitref.interpolate(library, groups[0], SLEW, fanout_load(library))
    except kitref.KitRefError as error:
        raise VerilogError(f"{kind}: {error}") from None


def expression(function):
    """A Liberty function as a Verilog expression."""
    text = function.strip().strip('"')
    if not re.fullmatch(r"[A-Za-z0-9_ !~()&|^*+]+", text):
        raise VerilogError(f"function {function!r} is not a plain expression")
    return text.replace("!", "~").replace("*", "&").replace("+", "|")


# ----------------------------------------------------------------------------
# Pairs
# ----------------------------------------------------------------------------

def pairs(names, inputs):
    """(true, complement) pins of NAMES whose partner is in NAMES too."""
    return [(name, name + PAIR_SUFFIX) for name in names
            if name + PAIR_SUFFIX in names and name in inputs and name + PAIR_SUFFIX in inputs]


def _timings(pin):
    return {str(timing["related_pin"]).strip('"'): timing for timing in pin.get_groups("timing")}


def pair_delays(library, true_pin, complement_pin):
    """Delays in ps, (related, up, down), at which the output pair switches together.

    Up is Y rising with YN falling. Each is the mean of the two single-ended
    delays at SLEW and a fanout of one, moved into the range that both of its
    tables share where it lies outside.
    """
    found = []
    true_arcs, complement_arcs = _timings(true_pin), _timings(complement_pin)
    if set(true_arcs) != set(complement_arcs):
        raise VerilogError(f"{true_pin.args[0]} and {complement_pin.args[0]} are timed from "
                           f"different pins")
    for related in true_arcs:
        edges = []
        for true_kind, complement_kind in (("cell_rise", "cell_fall"), ("cell_fall", "cell_rise")):
            tables = (_table(true_arcs[related], true_kind),
                      _table(complement_arcs[related], complement_kind))
            low = max(table.min() for table in tables)
            high = min(table.max() for table in tables)
            if low > high:
                raise VerilogError(f"no delay from {related} lies within both the "
                                   f"{true_pin.args[0]} {true_kind} and the "
                                   f"{complement_pin.args[0]} {complement_kind} table")
            delay = np.mean([_table_value(library, true_arcs[related], true_kind),
                             _table_value(library, complement_arcs[related], complement_kind)])
            edges.append(float(np.clip(delay, low, high)) * 1e3)
        found.append((related, *edges))
    return found


def _pair_state(true_name, complement_name, held):
    return [
        f"    reg    {held};",
        "",
        "    // The pair holds its state while both inputs are equal, and is x",
        "    // while either input is x or z. The hold is a latch on purpose.",
        "    // verilator lint_off LATCH",
        f"    always @({true_name} or {complement_name})",
        f"        case ({{{true_name}, {complement_name}}})",
        f"            2'b10:   {held} = 1'b1;",
        f"            2'b01:   {held} = 1'b0;",
        f"            2'b00,",
        f"            2'b11:   {held} = {held};",
        f"            default: {held} = 1'bx;",
        "        endcase",
        "    // verilator lint_on LATCH",
    ]


def _value(text, levels):
    """0 or 1 of a Verilog expression of single bits at LEVELS."""
    python = re.sub(r"[A-Za-z_]\w*", lambda match: str(levels[match.group(0)]), text)
    # Python's ~, &, ^ and | act on bit 0 as Verilog's do, in the same order
    return eval(python, {"__builtins__": {}}) & 1


def paired_function(text, held):
    """TEXT with each input pair read through its held state.

    A function of one pair alone is reduced to the state or its complement
    by its value on the two legal inputs.
    """
    names = set(re.findall(r"[A-Za-z_]\w*", text))
    for true_name, (complement_name, state) in held.items():
        if names <= {true_name, complement_name}:
            high = _value(text, {true_name: 1, complement_name: 0})
            low = _value(text, {true_name: 0, complement_name: 1})
            if (high, low) == (1, 0):
                return state
            if (high, low) == (0, 1):
                return f"~{state}"
            return f"1'b{high}"
    for true_name, (complement_name, state) in held.items():
        text = re.sub(rf"\b{complement_name}\b", f"(~{state})", text)
        text = re.sub(rf"\b{true_name}\b", state, text)
    return text


# ----------------------------------------------------------------------------
# Modules
# ----------------------------------------------------------------------------

def module(cell, ports, library):
    """Verilog text of one Liberty cell group, with ports in the order PORTS."""
    name = cell.args[0]
    pins = {str(group.args[0]): group for group in cell.get_groups("pin")}
    rails = {str(group.args[0]): group for group in cell.get_groups("pg_pin")}
    known = set(pins) | set(rails)
    if set(ports) != known or len(ports) != len(known):
        raise VerilogError(f"{name}: ports {sorted(ports)} differ from Liberty's {sorted(known)}")

    directions = {port: str(pins[port]["direction"]) for port in pins}
    directions.update({port: str(rails[port]["direction"] or "inout") for port in rails})
    inputs = {port for port, direction in directions.items() if direction == "input"}
    input_pairs = pairs(list(pins), inputs)
    output_pairs = pairs(list(pins), set(pins) - inputs)
    paired = {port for pair in output_pairs for port in pair}

    functions = " ".join(str(group["function"]) for group in pins.values()
                         if group["function"] is not None)
    states, assigns, paths, read = [], [], [], set()
    held = {}
    for true_name, complement_name in input_pairs:
        if not re.search(rf"\b({true_name}|{complement_name})\b", functions):
            continue
        held[true_name] = (complement_name, f"{true_name}_pair")
        states += _pair_state(true_name, complement_name, held[true_name][1])
        read |= {true_name, complement_name}

    for port in ports:
        if port in rails and directions[port] == "output":
            assigns.append(f"    assign {port} = 1'b1;")
        if port not in pins or pins[port]["function"] is None:
            continue
        text = expression(str(pins[port]["function"]))
        read |= set(re.findall(r"[A-Za-z_]\w*", text))
        assigns.append(f"    assign {port} = {paired_function(text, held)};")

    for true_name, complement_name in output_pairs:
        for related, up, down in pair_delays(library, pins[true_name], pins[complement_name]):
            paths.append(f"        ({related} => {true_name}) = ({up:.3f}, {down:.3f});")
            paths.append(f"        ({related} => {complement_name}) = ({down:.3f}, {up:.3f});")
    for port in ports:
        if port in pins and port not in paired:
            for related, timing in _timings(pins[port]).items():
                rise = _table_value(library, timing, "cell_rise") * 1e3
                fall = _table_value(library, timing, "cell_fall") * 1e3
                paths.append(f"        ({related} => {port}) = ({rise:.3f}, {fall:.3f});")

    words = {"input": "input ", "output": "output", "inout": "inout "}
    used = [f"    {words[directions[port]]} {port};" for port in ports
            if directions[port] == "output" or port in read]
    unread = [f"    {words[directions[port]]} {port};" for port in ports
              if directions[port] != "output" and port not in read]
    lines = [f"module {name} ({', '.join(ports)});", *used]
    if unread:
        lines += ["", "    // Rails and pins that the model does not read",
                  "    // verilator lint_off UNUSEDSIGNAL", *unread,
                  "    // verilator lint_on UNUSEDSIGNAL"]
    if states:
        lines += ["", *states]
    if assigns:
        lines += ["", *assigns]
    if paths:
        # Verilator keeps no path delays and says so for every path
        lines += ["", "    // verilator lint_off SPECIFYIGN", "    specify", *paths,
                  "    endspecify", "    // verilator lint_on SPECIFYIGN"]
    lines.append("endmodule")
    return "\n".join(lines)


def write(liberty_path, ports_by_cell, folder, generator):
    """One file per cell of the Liberty at LIBERTY_PATH into FOLDER."""
    library = _liberty(liberty_path)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        if name not in ports_by_cell:
            raise VerilogError(f"{name} has no port order in the configuration")
        text = (f"// Generated by {generator} from {pathlib.Path(liberty_path).name}. "
                f"Do not edit.\n\n`timescale 1ps/1fs\n\n{module(cell, ports_by_cell[name], library)}\n")
        path = folder / f"{name}.v"
        path.write_text(text)
        written.append(path)
    return written
