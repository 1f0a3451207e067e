# ============================================================================
# test_views.py  Committed Liberty and Verilog in OpenSTA, Icarus and Verilator
# ============================================================================

import pathlib
import re
import subprocess

import pytest

from zatrim import kitref, verilog

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = pathlib.Path(__file__).resolve().parent / "cases" / "views"
TYPICAL = ROOT / "lib" / "zatrim_tt.lib"
MODELS  = [ROOT / "verilog" / f"{cell}.v" for cell in ("zt_bias_1", "zt_buf_1", "zt_term50_1")]
STAGES  = 3


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}{result.stderr}"
    return result.stdout + result.stderr


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------

def sta(tmp_path, load=0.01, transition=0.006, commands=()):
    script = tmp_path / "run.tcl"
    script.write_text("\n".join([
        f"read_liberty {TYPICAL}",
        f"read_verilog {CASES / 'stage.v'}",
        "link_design stage_top",
        "create_clock -name clk -period 0.05",
        "set_input_delay 0 -clock clk [get_ports {a an}]",
        "set_output_delay 0 -clock clk [get_ports {y yn}]",
        f"set_input_transition {transition} [get_ports {{a an}}]",
        f"set_load {load} [get_ports {{y yn}}]",
        *commands,
        "exit",
    ]) + "\n")
    text = run(["sta", "-no_splash", str(script)], tmp_path)
    assert not re.search(r"^(Error|Warning)", text, re.MULTILINE), text
    return text


def section(text, title):
    """Rows (pin, limit, value, slack, verdict) of one report_check_types section."""
    match = re.search(rf"^{title}\n\n.*\n-+\n((?:.+\n)+)", text, re.MULTILINE)
    assert match, f"no '{title}' section in:\n{text}"
    rows = []
    for line in match.group(1).splitlines():
        fields = line.split()
        assert len(fields) == 5, f"unread row {line!r}"
        rows.append((fields[0], *map(float, fields[1:4]), fields[4].strip("()")))
    return {row[0]: row for row in rows}


CHECKS = ("report_check_types -max_capacitance -max_slew -digits 4",)


@pytest.mark.parametrize("load, verdict", [(0.04, "MET"), (0.041, "VIOLATED"), (0.1, "VIOLATED")])
def test_load_past_the_table(tmp_path, load, verdict):
    rows = section(sta(tmp_path, load=load, commands=CHECKS), "max capacitance")
    assert set(rows) <= {"stage/Y", "stage/YN"} and rows
    for _, limit, value, _, found in rows.values():
        assert (limit, value, found) == (0.04, load, verdict)


@pytest.mark.parametrize("transition, verdict", [(0.05, "MET"), (0.051, "VIOLATED")])
def test_input_transition_past_the_table(tmp_path, transition, verdict):
    rows = section(sta(tmp_path, transition=transition, commands=CHECKS), "max slew")
    assert set(rows) <= {"stage/A", "stage/AN"} and rows
    for _, limit, value, _, found in rows.values():
        assert (limit, value, found) == (0.05, transition, verdict)


def test_path_through_an(tmp_path):
    text = sta(tmp_path, commands=["report_checks -from [get_ports an] -to [get_ports y]",
                                   "report_checks -from [get_ports an] -to [get_ports yn]"])
    assert "No paths found" not in text
    assert len(re.findall(r"^Startpoint: an ", text, re.MULTILINE)) == 2


def test_bias_rail_draws_no_switching_power(tmp_path):
    text = sta(tmp_path, commands=["set_power_activity -input -activity 0.5",
                                   "report_power -instances [get_cells *] -digits 6"])
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[4] in ("bias", "stage"):
            found[fields[4]] = [float(field) for field in fields[:4]]
    assert set(found) == {"bias", "stage"}, text
    bias = kitref.cell(kitref.read(TYPICAL), "zt_bias_1")
    internal, switching, leakage, _ = found["bias"]
    assert internal == 0 and switching == 0
    assert leakage == pytest.approx(float(bias["cell_leakage_power"]) * 1e-9, rel=1e-5)


def test_section_reader_refuses_a_missing_report():
    with pytest.raises(AssertionError, match="no 'max capacitance' section"):
        section("max slew\n\nPin Limit Slew Slack\n----\nstage/A 0.05 0.05 0.00 (MET)\n",
                "max capacitance")
    with pytest.raises(AssertionError, match="unread row"):
        section("max slew\n\nPin Limit Slew Slack\n----\nstage/A 0.05 (MET)\n", "max slew")


# ----------------------------------------------------------------------------
# Icarus Verilog
# ----------------------------------------------------------------------------

def chain_lines(tmp_path):
    binary = tmp_path / "chain.vvp"
    run(["iverilog", "-gspecify", "-o", str(binary), str(CASES / "chain_tb.v"),
         *map(str, MODELS)], tmp_path)
    text = run(["vvp", "-n", str(binary)], tmp_path)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "chain":
            assert len(fields) == 11, f"unread line {line!r}"
            lines.append((float(fields[1]), fields[2:]))
    assert len(lines) > 20, text
    return lines


def pair_delays():
    library = kitref.read(TYPICAL)
    group = kitref.cell(library, "zt_buf_1")
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    delays = {related: (up, down) for related, up, down in
              verilog.pair_delays(library, pins["Y"], pins["YN"])}
    assert delays["A"] == delays["AN"]
    return delays["A"]


def test_chain_outputs_never_agree(tmp_path):
    lines = chain_lines(tmp_path)
    for stage in range(STAGES):
        values = [(time, fields[2 + 2 * stage], fields[3 + 2 * stage]) for time, fields in lines]
        first = next(index for index, (_, y, _) in enumerate(values) if y != "x")
        for time, y, yn in values[first:]:
            assert {y, yn} == {"0", "1"}, f"stage {stage + 1} reads Y {y}, YN {yn} at {time} ps"
    assert all(fields[8] == "1" for _, fields in lines)


def test_chain_delay_per_stage(tmp_path):
    up, down = pair_delays()
    lines = chain_lines(tmp_path)

    # the pair takes a new value once A and AN differ again
    events, state = [], None
    for time, fields in lines:
        a, an = fields[:2]
        if {a, an} == {"0", "1"} and a != state:
            events.append((time, a))
            state = a
    assert len(events) == 9

    changes = {stage: [(time, fields[2 + 2 * stage]) for (time, fields), (_, previous)
                       in zip(lines[1:], lines) if fields[2 + 2 * stage] != previous[2 + 2 * stage]]
               for stage in range(STAGES)}
    for stage in range(STAGES):
        assert len(changes[stage]) == len(events)
        for (start, value), (time, output) in zip(events, changes[stage]):
            delay = up if value == "1" else down
            assert output == value
            assert time - start == pytest.approx((stage + 1) * delay, abs=1e-3)


# ----------------------------------------------------------------------------
# Verilator
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("model", MODELS, ids=lambda path: path.stem)
def test_models_lint_clean(tmp_path, model):
    text = run(["verilator", "--lint-only", "-Wall", str(model)], tmp_path)
    assert "%Warning" not in text and "%Error" not in text, text
