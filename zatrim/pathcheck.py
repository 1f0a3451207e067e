# ============================================================================
# pathcheck.py  OpenSTA against ngspice on a chain of cells
# ============================================================================

import collections
import pathlib
import re
import subprocess

import numpy as np

from zatrim import characterise, spice

BIAS     = "zt_bias_1"
BUFFER   = "zt_buf_1"
TERM     = "zt_term50_1"
CELLS    = (BIAS, BUFFER, TERM)
STAGES   = 3
SLEW     = 0.006        # ns, an index of the tables
SWING    = characterise.SWING
START    = characterise.START
SETTLE   = characterise.SETTLE
POINTS   = characterise.POINTS
TAG      = "pathcheck"
EDGES    = ("rise", "fall")
MARKS    = {"rise": "^", "fall": "v"}

Output = collections.namedtuple("Output", "name stage pin net sense drives")
Row    = collections.namedtuple("Row", "corner edge output drives spice sta error")
Edge   = collections.namedtuple("Edge", "arrival transition")


class PathError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

def outputs():
    found = []
    for stage in range(1, STAGES + 1):
        drives = BUFFER if stage < STAGES else TERM
        found.append(Output(f"Y{stage}", f"xb{stage}", "Y", f"y{stage}", 1, drives))
        found.append(Output(f"YN{stage}", f"xb{stage}", "YN", f"yn{stage}", -1, drives))
    return found


OUTPUTS = outputs()
COLUMNS = ("a", "an") + tuple(output.net for output in OUTPUTS)


def stage_inputs(stage):
    return ("a", "an") if stage == 1 else (f"y{stage - 1}", f"yn{stage - 1}")


def verilog():
    """Structural netlist of the chain for the timer."""
    lines = ["module chain (a, an);", "    input a;", "    input an;",
             "    wire  vbias;",
             "    wire  " + ", ".join(output.net for output in OUTPUTS) + ";",
             f"    {BIAS} xbias (.VBIAS(vbias));"]
    for stage in range(1, STAGES + 1):
        first, second = stage_inputs(stage)
        lines.append(f"    {BUFFER} xb{stage} (.A({first}), .AN({second}), .Y(y{stage}), "
                     f".YN(yn{stage}), .VBIAS(vbias));")
    lines.append(f"    {TERM} xterm (.A(y{STAGES}), .AN(yn{STAGES}), .VBIAS(vbias));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def check_waveform(config):
    """The path deck drives a straight ramp, so signoff's [models] waveform must be unset."""
    waveform = config.get("models", {}).get("waveform")
    if waveform is not None:
        raise PathError("signoff's [models] waveform is set, but the path deck drives a "
                        "straight ramp")


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

THRESHOLDS = tuple(f"{kind}_threshold_pct_{edge}" for kind in
                   ("input", "output", "slew_lower", "slew_upper") for edge in EDGES)


def slew_indices(liberty_text):
    """index_1 of every table template of a Liberty file, in ns."""
    found = re.findall(r"index_1\s*\(\s*\"([^\"]*)\"\s*\)", liberty_text)
    if not found:
        raise PathError("the Liberty has no index_1")
    return [[float(value) for value in text.split(",")] for text in found]


def thresholds(liberty_text):
    """{name: share of the swing} of the Liberty's delay and slew thresholds."""
    found = {}
    for name in THRESHOLDS:
        values = re.findall(rf"^\s*{name}\s*:\s*([-\d.eE+]+)\s*;", liberty_text, re.MULTILINE)
        if len(values) != 1:
            raise PathError(f"the Liberty states {name} {len(values)} times, expected once")
        found[name] = float(values[0]) / 100
    derate = re.findall(r"^\s*slew_derate_from_library\s*:\s*([-\d.eE+]+)\s*;", liberty_text,
                        re.MULTILINE)
    if derate and float(derate[0]) != 1:
        raise PathError(f"slew_derate_from_library is {derate[0]}; the path deck needs 1")
    for edge in EDGES:
        if not found[f"slew_lower_threshold_pct_{edge}"] < found[f"slew_upper_threshold_pct_{edge}"]:
            raise PathError(f"slew thresholds of the {edge} edge are not in order")
    return found


def output_edge(edge, output):
    """Edge of OUTPUT after EDGE of A (and the opposite edge of AN)."""
    return edge if output.sense > 0 else ("fall" if edge == "rise" else "rise")


def sta_script(liberty, netlist, slew=SLEW):
    """OpenSTA commands: the latest path through each output and edge, in ps.

    A path may start at either input port, because A and AN both have arcs.
    """
    lines = [f"read_liberty {liberty}", f"read_verilog {netlist}", "link_design chain",
             "set_cmd_units -time ps -capacitance fF",
             "create_clock -name vclk -period 1000",
             "set_input_delay 0 -clock vclk [get_ports {a an}]",
             f"set_input_transition {slew * 1e3:g} [get_ports {{a an}}]"]
    for edge in EDGES:
        for output in OUTPUTS:
            lines += [f'puts "{TAG} begin {edge} {output.name}"',
                      f"report_checks -from [get_ports {{a an}}] "
                      f"-{output_edge(edge, output)}_through [get_pins {output.stage}/{output.pin}] "
                      "-unconstrained -digits 4",
                      f'puts "{TAG} end {edge} {output.name}"']
    lines.append(f'puts "{TAG} done"')
    return "\n".join(lines) + "\n"


PATH_LINE = re.compile(r"^\s*(?P<numbers>(?:-?\d+\.\d+\s+)+)(?P<mark>[\^v])\s+"
                       r"(?P<pin>\S+)\s+\((?P<kind>[^)]*)\)\s*$")


def _blocks(text):
    """{(edge, output): lines} between the marks of the timer's output."""
    if text is None or not text.strip():
        raise PathError("OpenSTA output is empty")
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if re.match(r"\s*(warning|error)\b", line, re.IGNORECASE):
            raise PathError(f"OpenSTA line {number}: {line.strip()}")
    if not lines or lines[-1].strip() != f"{TAG} done":
        raise PathError(f"OpenSTA output does not end with '{TAG} done': cut off")
    blocks, current = {}, None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields[:2] == [TAG, "begin"] and len(fields) == 4:
            if current is not None:
                raise PathError(f"OpenSTA line {number}: block {current} not closed")
            current = (fields[2], fields[3])
            if current in blocks:
                raise PathError(f"OpenSTA line {number}: block {current} twice")
            blocks[current] = []
        elif fields[:2] == [TAG, "end"]:
            if current is None or tuple(fields[2:]) != current:
                raise PathError(f"OpenSTA line {number}: unmatched '{line.strip()}'")
            current = None
        elif current is not None:
            blocks[current].append(line)
    return blocks


def _arrival(lines, edge, output):
    """Arrival in ps of OUTPUT in one path report, with the edge senses checked."""
    where = f"OpenSTA path of {output.name} after a {edge} of A"
    text = "\n".join(lines)
    start = re.search(r"^Startpoint: (\S+) \(input port", text, re.MULTILINE)
    if not start or start[1] not in ("a", "an"):
        raise PathError(f"{where}: does not start at port a or an")
    if not re.search(r"^Endpoint: \S+", text, re.MULTILINE):
        raise PathError(f"{where}: has no endpoint")
    pins = {}
    for line in lines:
        match = PATH_LINE.match(line)
        if not match:
            continue
        if match["pin"] in pins:
            raise PathError(f"{where}: pin {match['pin']} twice")
        numbers = match["numbers"].split()
        if len(numbers) < 2:
            raise PathError(f"{where}: no delay and time in '{line.strip()}'")
        pins[match["pin"]] = (match["mark"], float(numbers[-1]))
    port = start[1]
    driven = f"{output.stage}/{output.pin}"
    for pin in (port, driven):
        if pin not in pins:
            raise PathError(f"{where}: no line for {pin}")
    launched = MARKS[edge] if port == "a" else MARKS["fall" if edge == "rise" else "rise"]
    if pins[port][0] != launched:
        raise PathError(f"{where}: port {port} has edge {pins[port][0]}, expected {launched}")
    expected = MARKS[output_edge(edge, output)]
    if pins[driven][0] != expected:
        raise PathError(f"{where}: {driven} has edge {pins[driven][0]}, expected {expected}")
    return pins[driven][1]


def parse_sta(text):
    """{edge: {output: arrival in ps}} from the timer's output."""
    blocks = _blocks(text)
    found = {}
    for edge in EDGES:
        found[edge] = {}
        for output in OUTPUTS:
            if (edge, output.name) not in blocks:
                raise PathError(f"OpenSTA printed no path of {output.name} after a {edge} of A")
            found[edge][output.name] = _arrival(blocks[(edge, output.name)], edge, output)
    extra = set(blocks) - {(edge, output.name) for edge in EDGES for output in OUTPUTS}
    if extra:
        raise PathError(f"OpenSTA printed unknown blocks {sorted(extra)}")
    return found


def run_sta(liberty, folder, slew=SLEW):
    """Write the netlist and script into FOLDER, run OpenSTA there, return its output."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(verilog())
    (folder / "chain.tcl").write_text(sta_script(pathlib.Path(liberty).resolve(), "chain.v", slew))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"],
                                cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=300)
    except OSError as error:
        raise PathError(f"cannot run OpenSTA (sta): {error}") from None
    except subprocess.TimeoutExpired:
        raise PathError("OpenSTA ran past 300 s") from None
    (folder / "sta.out").write_text(result.stdout)
    if result.returncode != 0:
        raise PathError(f"OpenSTA exited {result.returncode}, see {folder / 'sta.out'}")
    return result.stdout


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def ramp(vdd, edge, marks, slew=SLEW):
    """PWL pairs of A and AN: a straight ramp whose slew thresholds span SLEW."""
    low, high = vdd - SWING, vdd
    share = marks[f"slew_upper_threshold_pct_{edge}"] - marks[f"slew_lower_threshold_pct_{edge}"]
    length = slew * 1e-9 / share
    first, last = (low, high) if edge == "rise" else (high, low)
    times = (0.0, START, START + length, 1000.0)

    def pwl(start, end):
        return " ".join(f"{time:g} {level:g}" for time, level in zip(times, (start, start, end, end)))

    return pwl(first, last), pwl(last, first)


def deck(header, netlists, vdd, marks, slew=SLEW):
    """Both input edges through the chain, one transient each."""
    includes = "\n".join(f".include {path}" for path in netlists)
    share = min(marks[f"slew_upper_threshold_pct_{edge}"] - marks[f"slew_lower_threshold_pct_{edge}"]
                for edge in EDGES)
    tstop = START + slew * 1e-9 / share + SETTLE
    step = tstop / POINTS
    start_a, start_an = ramp(vdd, "rise", marks, slew)
    stages = []
    for stage in range(1, STAGES + 1):
        first, second = stage_inputs(stage)
        stages.append(f"xb{stage:<5d} {first:<6} {second:<6} y{stage:<5d} yn{stage:<4d} "
                      f"vbias vcc 0 {BUFFER}")
    control = []
    for edge in EDGES:
        a, an = ramp(vdd, edge, marks, slew)
        control += [f"alter @va[pwl] = [ {a} ]",
                    f"alter @van[pwl] = [ {an} ]",
                    f"tran {step:g} {tstop:g} 0 {10 * step:g}",
                    f"wrdata {TAG}.{edge}.txt {' '.join(f'v({net})' for net in COLUMNS)}",
                    "destroy all"]
    return f"""* pathcheck  {BIAS}, {STAGES} {BUFFER} in a row and {TERM}
{header}
{includes}

vsupply vcc    0      dc {vdd:g}
xbias   vbias  vcc    0      {BIAS}
va      a      0      dc {vdd:g} pwl({start_a})
van     an     0      dc {vdd - SWING:g} pwl({start_an})
{chr(10).join(stages)}
xterm   y{STAGES}     yn{STAGES}    vbias  vcc    0      {TERM}

.option {characterise.OPTIONS.format(abstol=vdd * 1e-9)}
.option gmin=1e-12

.control
set wr_singlescale
{chr(10).join(control)}
echo "{TAG} done {len(EDGES)}"
quit
.endc
.end
"""


def check_log(text):
    rows = spice.tagged(text, TAG, PathError)
    if [fields for _, fields in rows] != [["done", str(len(EDGES))]]:
        raise PathError(f"ngspice did not finish both edges (no '{TAG} done {len(EDGES)}')")


def load_wave(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PathError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PathError(f"{path}: unreadable waveform: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + len(COLUMNS) or data.shape[0] < 10:
        raise PathError(f"{path}: expected {1 + len(COLUMNS)} columns and a waveform, "
                        f"found shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PathError(f"{path}: values not finite or time not rising")
    return data


def _crossing(times, wave, low, high, share, where):
    rising = wave[-1] > wave[0]
    try:
        return characterise.crossing(times, wave, low + share * (high - low), rising)
    except characterise.CharacteriseError as error:
        raise PathError(f"{where}: {error}") from None


def measure(data, vdd, edge, marks):
    """{output: Edge in ps} of one run.

    A is judged against its driven levels, every output against its own
    settled swing from the first to the last sample.
    """
    times, source = data[:, 0], data[:, 1]
    if (source[-1] > source[0]) != (edge == "rise"):
        raise PathError(f"the input A does not {edge} in the {edge} run")
    start = _crossing(times, source, vdd - SWING, vdd, marks[f"input_threshold_pct_{edge}"],
                      f"A in the {edge} run")
    found = {}
    for output in OUTPUTS:
        wave = data[:, 1 + COLUMNS.index(output.net)]
        where = f"{output.name} after a {edge} of A"
        expected = output_edge(edge, output)
        low, high = min(wave[0], wave[-1]), max(wave[0], wave[-1])
        if high - low < 1e-3:
            raise PathError(f"{where}: does not switch ({wave[0]:.4f} V to {wave[-1]:.4f} V)")
        if (wave[-1] > wave[0]) != (expected == "rise"):
            raise PathError(f"{where}: {'rises' if wave[-1] > wave[0] else 'falls'}, "
                            f"expected it to {expected}")
        middle = _crossing(times, wave, low, high, marks[f"output_threshold_pct_{expected}"], where)
        lower = _crossing(times, wave, low, high, marks[f"slew_lower_threshold_pct_{expected}"], where)
        upper = _crossing(times, wave, low, high, marks[f"slew_upper_threshold_pct_{expected}"], where)
        found[output.name] = Edge((middle - start) * 1e12, abs(upper - lower) * 1e12)
    return found


def run_spice(header, netlists, vdd, marks, folder, slew=SLEW):
    """{edge: {output: Edge}} of the chain in ngspice, run in FOLDER."""
    folder = pathlib.Path(folder)
    output = spice.run(deck(header, netlists, vdd, marks, slew), folder, TAG)
    check_log(output)
    return {edge: measure(load_wave(folder / f"{TAG}.{edge}.txt"), vdd, edge, marks)
            for edge in EDGES}


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(corner, measured, timed):
    """Rows of both edges and every output; the error is OpenSTA's, of ngspice's arrival."""
    rows = []
    for edge in EDGES:
        for output in OUTPUTS:
            try:
                reference = measured[edge][output.name].arrival
                arrival = timed[edge][output.name]
            except KeyError:
                raise PathError(f"no arrival of {output.name} after a {edge} of A") from None
            if not reference > 0:
                raise PathError(f"ngspice arrival of {output.name} after a {edge} of A is "
                                f"{reference:g} ps, not after the input")
            rows.append(Row(corner, edge, output.name, output.drives, reference, arrival,
                            (arrival - reference) / reference * 100))
    return rows


def worst(rows, drives):
    """The row into a DRIVES input whose error is largest in magnitude."""
    chosen = [row for row in rows if row.drives == drives]
    if not chosen:
        raise PathError(f"no rows of outputs into {drives}")
    return max(chosen, key=lambda row: abs(row.error))
