# ============================================================================
# test_pathcheck.py  OpenSTA against ngspice through a chain of buffers
# ============================================================================

import os
import pathlib
import subprocess
import tomllib

import numpy as np
import pytest

from zatrim import characterise, kitref, pathcheck, spice
from zatrim.pathcheck import Edge, PathError

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = pathlib.Path(__file__).resolve().parent / "cases" / "pathcheck"
LIBERTY = ROOT / "lib" / "zatrim_tt.lib"
VDD     = spice.corners()["tt"]["vdd"]
MARKS   = pathcheck.thresholds(LIBERTY.read_text())


def limits():
    with open(ROOT / "signoff" / "zatrim.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return rows["path_error"]["max"], rows["path_term_error"]["max"]


def sta_text():
    return (CASES / "sta.out").read_text()


def waves():
    return {edge: pathcheck.load_wave(CASES / f"{edge}.txt") for edge in pathcheck.EDGES}


def flat(arrival=100.0):
    """Measured and timed arrivals that agree at every output."""
    measured = {edge: {output.name: Edge(arrival, 5.0) for output in pathcheck.OUTPUTS}
                for edge in pathcheck.EDGES}
    timed = {edge: {output.name: arrival for output in pathcheck.OUTPUTS}
             for edge in pathcheck.EDGES}
    return measured, timed


# ----------------------------------------------------------------------------
# Limit and worst output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("output, drives", [("Y2", pathcheck.BUFFER), ("YN3", pathcheck.TERM)])
@pytest.mark.parametrize("arrival, passes", [(104.9, True), (105.1, False),
                                             (95.1, True), (94.9, False)])
def test_just_inside_and_outside_the_limit(output, drives, arrival, passes):
    # the error is taken of ngspice's arrival: 105.1 against 100 fails,
    # though it lies within 5 % of OpenSTA's own figure
    limit = dict(zip((pathcheck.BUFFER, pathcheck.TERM), limits()))[drives]
    measured, timed = flat()
    timed["fall"][output] = arrival
    worst = pathcheck.worst(pathcheck.compare("tt", measured, timed), drives)
    assert (worst.edge, worst.output) == ("fall", output)
    assert (abs(worst.error) <= limit) == passes
    assert worst.error == pytest.approx(arrival - 100.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_output_in_both_orders(order):
    measured, timed = flat()
    timed["rise"]["Y1"] = 103.0
    timed["rise"]["YN2"] = 95.5
    timed["fall"]["Y3"] = 140.0
    rows = pathcheck.compare("tt", measured, timed)[::order]
    worst = pathcheck.worst(rows, pathcheck.BUFFER)
    assert (worst.edge, worst.output) == ("rise", "YN2")
    assert worst.error == pytest.approx(-4.5)
    assert pathcheck.worst(rows, pathcheck.TERM).output == "Y3"


def test_missing_arrival_fails():
    measured, timed = flat()
    del timed["fall"]["YN1"]
    with pytest.raises(PathError, match="no arrival of YN1"):
        pathcheck.compare("tt", measured, timed)


def test_arrival_before_the_input_fails():
    measured, timed = flat()
    measured["rise"]["Y1"] = Edge(-0.2, 5.0)
    with pytest.raises(PathError, match="not after the input"):
        pathcheck.compare("tt", measured, timed)


def test_no_rows_fails():
    with pytest.raises(PathError, match="no rows"):
        pathcheck.worst([], pathcheck.BUFFER)


# ----------------------------------------------------------------------------
# OpenSTA output
# ----------------------------------------------------------------------------

def test_real_report():
    timed = pathcheck.parse_sta(sta_text())
    assert timed["rise"]["Y1"] == pytest.approx(4.856)
    assert timed["fall"]["YN3"] == pytest.approx(15.1096, abs=1e-3)
    for edge in pathcheck.EDGES:
        arrivals = [timed[edge][f"Y{stage}"] for stage in range(1, pathcheck.STAGES + 1)]
        assert arrivals == sorted(arrivals)


def test_path_from_either_port():
    # A rising and AN falling are one event, so a path may start at either
    text = sta_text()
    block = text.split("pathcheck begin rise Y2\n", 1)[1].split("pathcheck end rise Y2", 1)[0]
    line = next(line for line in block.splitlines() if " an (in)" in line)
    moved = block.replace("Startpoint: an ", "Startpoint: a ").replace(
        line, line.replace(" v an (in)", " ^ a (in)"))
    timed = pathcheck.parse_sta(text.replace(block, moved))
    assert timed["rise"]["Y2"] == pathcheck.parse_sta(text)["rise"]["Y2"]
    wrong = moved.replace(" ^ a (in)", " v a (in)")
    with pytest.raises(PathError, match=r"port a has edge v, expected \^"):
        pathcheck.parse_sta(text.replace(block, wrong))


def test_exchanged_edges_fail():
    swapped = sta_text().replace(" ^ ", " @ ").replace(" v ", " ^ ").replace(" @ ", " v ")
    with pytest.raises(PathError, match="has edge"):
        pathcheck.parse_sta(swapped)


def test_exchanged_edge_at_one_output_fails():
    text = sta_text()
    block = text.split("pathcheck begin rise Y1\n", 1)[1].split("pathcheck end rise Y1", 1)[0]
    line = next(line for line in block.splitlines() if " xb1/Y " in line)
    garbled = text.replace(block, block.replace(line, line.replace(" ^ ", " v ")))
    with pytest.raises(PathError, match=r"xb1/Y has edge v, expected \^"):
        pathcheck.parse_sta(garbled)


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "empty"),
    (lambda text: text.rsplit("pathcheck done", 1)[0], "cut off"),
    (lambda text: "Warning: zatrim_tt.lib line 3, unknown attribute.\n" + text, "Warning"),
    (lambda text: text.replace("pathcheck begin fall Y2", "pathcheck begin fall Y9")
                      .replace("pathcheck end fall Y2", "pathcheck end fall Y9"), "no path of Y2"),
    (lambda text: text.replace("pathcheck end rise YN1\n", ""), "not closed"),
    (lambda text: text.replace("Startpoint: an (input port", "Startpoint: b (input port", 1),
     "does not start"),
    (lambda text: text.replace("xb1/Y (zt_buf_1)", "xb1/Y (zt_buf_1", 1), "no line for xb1/Y"),
    (lambda text: text.replace("Endpoint:", "Endpoint", 1), "no endpoint"),
    (lambda text: text.split("pathcheck begin rise Y1\n")[0] + "pathcheck begin rise Y1\n"
     "No paths found.\npathcheck end rise Y1\n" + text.split("pathcheck end rise Y1\n")[1],
     "does not start"),
])
def test_garbled_report_fails(change, message):
    with pytest.raises(PathError, match=message):
        pathcheck.parse_sta(change(sta_text()))


def test_timer_missing_fails(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(PathError, match="cannot run OpenSTA"):
        pathcheck.run_sta(LIBERTY, tmp_path / "run")


def test_script_times_every_output_from_both_ports():
    text = pathcheck.sta_script("lib.lib", "chain.v")
    assert "report_checks -from [get_ports {a an}] -rise_through [get_pins xb1/Y] " in text
    assert "-fall_through [get_pins xb1/YN] " in text.split("pathcheck begin rise YN1")[1]
    assert "-rise_through [get_pins xb3/YN] " in text.split("pathcheck begin fall YN3")[1]
    assert "set_input_transition 6 [get_ports {a an}]" in text
    assert text.count("report_checks") == 2 * len(pathcheck.OUTPUTS)


def test_netlist_of_the_chain():
    text = pathcheck.verilog()
    assert "zt_buf_1 xb2 (.A(y1), .AN(yn1), .Y(y2), .YN(yn2), .VBIAS(vbias));" in text
    assert "zt_term50_1 xterm (.A(y3), .AN(yn3), .VBIAS(vbias));" in text
    assert "zt_bias_1 xbias (.VBIAS(vbias));" in text


# ----------------------------------------------------------------------------
# Liberty thresholds and waveform
# ----------------------------------------------------------------------------

def test_thresholds_of_the_library():
    assert MARKS["input_threshold_pct_rise"] == MARKS["output_threshold_pct_fall"] == 0.5
    assert MARKS["slew_lower_threshold_pct_fall"] == 0.2
    assert MARKS["slew_upper_threshold_pct_rise"] == 0.8


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("input_threshold_pct_fall : 50.0;", ""), "0 times"),
    (lambda text: text.replace("nom_process : 1;", "nom_process : 1;\n  "
                               "output_threshold_pct_rise : 60;"), "2 times"),
    (lambda text: text.replace("slew_derate_from_library : 1;",
                               "slew_derate_from_library : 0.5;"), "derate"),
    (lambda text: text.replace("slew_lower_threshold_pct_rise : 20.0;",
                               "slew_lower_threshold_pct_rise : 90.0;"), "not in order"),
])
def test_bad_thresholds_fail(change, message):
    with pytest.raises(PathError, match=message):
        pathcheck.thresholds(change(LIBERTY.read_text()))


def test_a_set_waveform_fails():
    pathcheck.check_waveform({"models": {}})
    with pytest.raises(PathError, match="waveform"):
        pathcheck.check_waveform({"models": {"waveform": [[0, 0], [1, 1]]}})


def test_deck_drives_the_chain():
    text = pathcheck.deck("* header", ["buf.spice"], VDD, MARKS)
    for line in ("xbias   vbias  vcc    0      zt_bias_1",
                 "xterm   y3     yn3    vbias  vcc    0      zt_term50_1",
                 f".option {characterise.OPTIONS.format(abstol=VDD * 1e-9)}"):
        assert line in text
    assert " ".join("xb2 y1 yn1 y2 yn2 vbias vcc 0 zt_buf_1".split()) in \
        [" ".join(line.split()) for line in text.splitlines()]
    a, an = pathcheck.ramp(VDD, "fall", MARKS)
    # 6 ps from 20 % to 80 % is a 10 ps ramp
    assert a == "0 5.2 4e-11 5.2 5e-11 4.9 1000 4.9"
    assert f"alter @va[pwl] = [ {a} ]" in text and f"alter @van[pwl] = [ {an} ]" in text


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_real_waveforms():
    measured = {edge: pathcheck.measure(data, VDD, edge, MARKS) for edge, data in waves().items()}
    assert measured["rise"]["Y1"].arrival == pytest.approx(4.94, abs=0.01)
    assert measured["fall"]["YN3"].arrival == pytest.approx(14.22, abs=0.01)
    # a rising output is the tail switching off, which is slower
    assert measured["rise"]["Y1"].transition > 1.5 * measured["fall"]["Y1"].transition


def test_run_log():
    pathcheck.check_log((CASES / "spice.out").read_text())
    for text in ("", (CASES / "spice.out").read_text().replace("pathcheck done 2", "")):
        with pytest.raises(PathError):
            pathcheck.check_log(text)


def test_exchanged_runs_fail():
    data = waves()
    with pytest.raises(PathError, match="does not rise"):
        pathcheck.measure(data["fall"], VDD, "rise", MARKS)


def test_exchanged_outputs_fail():
    data = waves()["rise"].copy()
    first = 1 + pathcheck.COLUMNS.index("y2")
    second = 1 + pathcheck.COLUMNS.index("yn2")
    data[:, [first, second]] = data[:, [second, first]]
    with pytest.raises(PathError, match="Y2 after a rise of A: falls, expected it to rise"):
        pathcheck.measure(data, VDD, "rise", MARKS)


def test_flat_output_fails():
    data = waves()["fall"].copy()
    data[:, 1 + pathcheck.COLUMNS.index("yn3")] = VDD
    with pytest.raises(PathError, match="does not switch"):
        pathcheck.measure(data, VDD, "fall", MARKS)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(PathError, match="no waveform"):
        pathcheck.load_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(" ".join(line.split()[:5]) for line in text.splitlines()), "columns"),
    (lambda text: text.replace("e+00", "x", 5), "unreadable"),
    (lambda text: text.replace("5.20000000e+00", "nan", 1), "not finite"),
    (lambda text: "\n".join(text.splitlines()[:4]), "columns"),
    (lambda text: "\n".join(text.splitlines()[::-1]), "time not rising"),
])
def test_garbled_waveform_fails(tmp_path, change, message):
    path = tmp_path / "rise.txt"
    path.write_text(change((CASES / "rise.txt").read_text()))
    with pytest.raises(PathError, match=message):
        pathcheck.load_wave(path)


# ----------------------------------------------------------------------------
# Second simulation: the first stage against the tables
# ----------------------------------------------------------------------------

def table_value(library, output, kind):
    pins = {str(pin.args[0]): pin for pin in kitref.cell(library, "zt_buf_1").get_groups("pin")}
    timing = next(timing for timing in pins[output].get_groups("timing")
                  if str(timing["related_pin"]).strip('"') == "A")
    load = float(pins["A"]["capacitance"])
    return kitref.interpolate(library, timing.get_groups(kind)[0], pathcheck.SLEW, load) * 1e3


@pytest.mark.parametrize("edge", pathcheck.EDGES)
def test_first_stage_against_the_tables(edge):
    # xb1 is driven exactly as in the characterisation, and the arcs check
    # simulates the tables again, so both must agree with this bench's run
    library = kitref.read(LIBERTY)
    measured = pathcheck.measure(waves()[edge], VDD, edge, MARKS)["Y1"]
    delay = table_value(library, "Y", f"cell_{edge}")
    transition = table_value(library, "Y", f"{edge}_transition")
    assert measured.arrival == pytest.approx(delay, rel=0.1)
    assert measured.transition == pytest.approx(transition, rel=0.1)
    # the report fixture was timed on an earlier extraction, whose tables
    # lie within 1 % of the committed ones; a ps and ns slip is a factor 1000
    assert pathcheck.parse_sta(sta_text())[edge]["Y1"] == pytest.approx(delay, rel=0.01)


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def bench(*argv, **environment):
    keep = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run(["python3", str(ROOT / "benches" / "path_check.py"), *argv],
                          cwd=ROOT, env=keep | environment, capture_output=True, text=True)


def test_bench_without_its_environment_fails(tmp_path):
    result = bench(SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 1 and "no sign-off header" in result.stderr


def test_bench_needs_every_corner_for_the_document():
    result = bench("--doc", "tt")
    assert result.returncode == 1 and "every corner" in result.stderr
    result = bench("nocorner")
    assert result.returncode == 1 and "unknown corner" in result.stderr


def test_document_marks():
    import importlib.util
    spec = importlib.util.spec_from_file_location("path_check", ROOT / "benches" / "path_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    measured, timed = flat()
    block = module.table(pathcheck.compare("tt", measured, timed))
    text = module.spliced(f"head\n{module.BEGIN}\nold\n{module.END}\ntail\n", block)
    assert "old" not in text and "100.00" in text and text.startswith("head")
    with pytest.raises(PathError, match="exactly once"):
        module.spliced("no marks", block)
    assert (ROOT / "doc" / "spec.rst").read_text().count(module.BEGIN) == 1
