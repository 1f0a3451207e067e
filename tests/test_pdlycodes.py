# ============================================================================
# test_pdlycodes.py  zt_pdly_1 code sweep, parsing and a second simulation
# ============================================================================

import pathlib
import re
import subprocess
import tomllib

import pytest

from zatrim import buftran, fixture, pdlycodes, spice
from zatrim.pdlycodes import PdlyCodesError

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CELLS  = (fixture.BIAS_CELL, fixture.BUFFER, pdlycodes.DELAY)

FIRST  = 7.0e-12      # s, delay at code 0
LSB    = 50e-15       # s, step of the even sweep


def even(first=FIRST, step=LSB):
    return [first + code * step for code in pdlycodes.CODES]


def output(rise=None, fall=None, codes=pdlycodes.CODES, end=True, strays=0):
    """A pdly_codes run log as ngspice prints it."""
    rise = even() if rise is None else rise
    fall = even(6.5e-12) if fall is None else fall
    lines = ["Note: No compatibility mode selected!",
             f"{pdlycodes.TAG} setup 5.2 1.2 1E-13"]
    for code in codes:
        lines.append(f"{pdlycodes.TAG} {code} {rise[code]:.6G} {fall[code]:.6G} {strays}")
    if end:
        lines.append(f"{pdlycodes.TAG} end")
    return "\n".join(lines) + "\n"


def result(rise=None, fall=None):
    return pdlycodes.report(output(rise, fall))[1]


def verdicts(figures):
    """Pass or fail of every spec row on a pdly_codes figure."""
    with open(ROOT / "signoff" / "zatrim.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"]
                if row["figure"].startswith("pdly_codes.")]
    found = {}
    for row in rows:
        value = getattr(figures, row["figure"].split(".", 1)[1])
        found[row["name"]] = (value >= row.get("min", value)) and (value <= row.get("max", value))
    assert sorted(found) == ["pdly_largest_step", "pdly_monotonic", "pdly_nonlinearity"]
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_even_sweep():
    figures = result()
    assert figures.reversals == 0
    assert figures.step_margin_fs == pytest.approx(250.0, abs=0.01)
    assert figures.worst_dnl_lsb == pytest.approx(0.0, abs=1e-3)
    assert all(verdicts(figures).values())


def uneven(code=20, step=80e-15):
    """Even sweep with one larger step from CODE - 1 to CODE."""
    delays = even()
    return [delay + (step - LSB if index >= code else 0.0)
            for index, delay in enumerate(delays)]


def reversed_at(code=20):
    delays = even()
    delays[code] = delays[code - 1] - 10e-15
    return delays


@pytest.mark.parametrize("delays, reversals, margin", [
    (reversed_at(), 1, 300 - 110),           # back into line at code 21
    (uneven(), 0, 220),
])
def test_edges_in_either_order(delays, reversals, margin):
    found = [result(delays, even()), result(even(), delays)]
    for figures in found:
        assert figures.reversals == reversals
        assert figures.step_margin_fs == pytest.approx(margin, abs=0.01)
    assert found[0].worst_dnl_lsb == pytest.approx(found[1].worst_dnl_lsb, abs=1e-3)
    assert verdicts(found[0]) == verdicts(found[1])
    assert found[0].largest_at.split()[1:] == found[1].largest_at.split()[1:]


def test_exchanged_codes_are_not_monotonic():
    delays = even()
    delays[31], delays[32] = delays[32], delays[31]
    figures = result(delays, delays)
    assert figures.reversals == 1 and figures.reversed == (32,)
    assert figures.worst_dnl_lsb == pytest.approx(2.0, abs=1e-3)
    assert verdicts(figures)["pdly_monotonic"] is False


def test_equal_neighbours_count_as_reversed():
    delays = even()
    delays[10] = delays[9]
    assert result(delays).reversed == (10,)


@pytest.mark.parametrize("step, passes", [(300.5e-15, False), (299.5e-15, True)])
def test_largest_step_limit(step, passes):
    for rise, fall in ((uneven(40, step), even()), (even(), uneven(40, step))):
        figures = result(rise, fall)
        assert figures.step_margin_fs == pytest.approx(300 - step * 1e15, abs=0.01)
        assert verdicts(figures)["pdly_largest_step"] is passes


def test_nonlinearity_uses_the_end_points():
    delays = uneven(63, 50e-15 + 63 * 10e-15)       # last step 680 fs, span 3.78 ps
    figures = pdlycodes.edge_figures(delays)
    assert figures.mean_step == pytest.approx((delays[-1] - delays[0]) / 63)
    assert figures.dnl[0] == pytest.approx(LSB / figures.mean_step - 1)
    assert max(abs(value) for value in figures.dnl) == pytest.approx(
        680e-15 / figures.mean_step - 1)


def test_falling_sweep_fails():
    with pytest.raises(PdlyCodesError, match="does not exceed"):
        result(list(reversed(even())))


def test_table_lines():
    lines = list(pdlycodes.table_lines(result(uneven()).edges))
    assert len(lines) == 1 + len(pdlycodes.CODES)
    assert lines[21].split() == ["20", "8.0300", "80.00", "0.585", "7.5000", "50.00", "0.000"]
    assert all(" = " not in line for line in lines)


# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------

GOOD = output()


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("Note: nothing\n", "no pdlycodes rows"),
    (output(end=False), "truncated"),
    (GOOD.split("pdlycodes 40 ")[0], "truncated"),
    (output(codes=[code for code in pdlycodes.CODES if code != 17]), "no delay for code 17$"),
    (output(codes=[0, 1]), "no delay for codes 2, 3"),
    (GOOD.replace("pdlycodes 5 ", "pdlycodes 4 "), "code 4 printed twice"),
    (GOOD.replace("pdlycodes 5 ", "pdlycodes 64 "), "no code of the sweep"),
    (GOOD.replace("pdlycodes 5 ", "pdlycodes 5.5 "), "no code of the sweep"),
    (GOOD.replace("pdlycodes 9 7.45E-12", "pdlycodes 9 7.4xE-12"), "not a number"),
    (GOOD.replace("pdlycodes 9 7.45E-12", "pdlycodes 9 nan"), "not finite"),
    (GOOD.replace("pdlycodes 9 7.45E-12", "pdlycodes 9 -7.45E-12"), "must be positive"),
    (GOOD.replace("pdlycodes 9 7.45E-12 ", "pdlycodes 9 "), "found 3 fields"),
    (output(strays=1), "stray crossings"),
    (GOOD.replace("pdlycodes setup 5.2 1.2 1E-13\n", ""), "no 'pdlycodes setup' row"),
    (GOOD.replace("setup 5.2 1.2", "setup 5.2 0"), "must be positive"),
    (GOOD.replace("setup 5.2 1.2 1E-13", "setup 5.2 1.2"), "expected 'pdlycodes setup"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(PdlyCodesError, match=message):
        pdlycodes.report(text)


def test_post_script(run_post):
    missing = run_post("pdly_codes_post.py")
    assert missing.returncode == 1 and "no run log" in missing.stderr
    truncated = run_post("pdly_codes_post.py", output(end=False))
    assert truncated.returncode == 1 and "truncated" in truncated.stderr
    good = run_post("pdly_codes_post.py", GOOD)
    assert good.returncode == 0
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", good.stdout))
    assert figures == {"reversals": "0", "step_margin_fs": "250.00",
                       "worst_dnl_lsb": "0.0000"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlists():
    targets = [f"build/xschem/{cell}.spice" for cell in CELLS]
    made = subprocess.run(["make", *targets], cwd=ROOT, capture_output=True, text=True)
    if made.returncode != 0:
        pytest.fail(f"cannot make the netlists:\n{made.stdout}{made.stderr}")
    return {cell: ROOT / target for cell, target in zip(CELLS, targets)}


def test_committed_deck_is_generated(netlists):
    committed = pdlycodes.DECK.read_text()
    assert committed == pdlycodes.bench_deck(pdlycodes.load_ports())


def test_deck_connects_ports_by_name():
    ports = ("Y", "YN", "A", "AN", "VEE", "VBIAS", "VCC",
             *(f"S{side}[{bit}]" for side in "BA" for bit in range(6)))
    nets = pdlycodes.bench_nets(ports)
    assert nets[:7] == ["y", "yn", "a", "an", "0", "vbias", "vcc"]
    assert nets[7] == "sb0" and nets[-1] == "sa5"
    lines = pdlycodes.bench_deck(ports).splitlines()
    assert lines[0].startswith("* pdly_codes")
    assert "vsa5      sa5      0        dc {vlogic}" in lines
    assert "vsb0      sb0      0        dc 0" in lines


@pytest.mark.parametrize("ports, message", [
    (("A", "AN", "Y", "YN", "VCC", "VBIAS", "VEE", "SA[0]"), "select ports"),
    (("A", "AN", "Y", "YN", "VCC", "VBIAS", "VEE", "EN"), "no bench net for port EN"),
])
def test_deck_needs_the_select_ports(ports, message):
    with pytest.raises(PdlyCodesError, match=re.escape(message)):
        pdlycodes.bench_deck(ports)


def test_ports_of_a_netlist(tmp_path):
    text = ".subckt zt_pdly_1 A AN\n+ Y YN VCC VBIAS VEE\nx1 A AN Y YN zt_buf_1\n.ends\n"
    assert pdlycodes.subckt_ports(text) == ("A", "AN", "Y", "YN", "VCC", "VBIAS", "VEE")
    with pytest.raises(PdlyCodesError, match="no .subckt"):
        pdlycodes.subckt_ports(".subckt zt_buf_1 A AN\n.ends\n")
    with pytest.raises(PdlyCodesError, match="no netlist"):
        pdlycodes.load_ports(tmp_path / "missing.spice")


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------
# Code 0 takes tap A alone and code 63 tap B alone, so the span of the sweep
# is the delay of x2, one zt_buf_1 into a fanout-of-one load. buf_tran
# measures that delay in its own run. ngspice's meas finds the same crossings
# as the deck's own arithmetic.

CHECKED = (0, 31, 32, 33, 63)

MEASURES = """
    let hand_in  = v(a) - v(an)
    let hand_out = v(y) - v(yn)
    meas tran hand_delay trig hand_in val=0 cross=1 targ hand_out val=0 cross=1"""


def schematic_run(deck, folder, corner, netlists):
    title, body = deck.split("\n", 1)
    includes = "\n".join(f".include {netlists[cell]}" for cell in CELLS)
    vlogic = corner["params"]["vlogic"]
    return spice.run(f"{title}\n{spice.header(corner)}\n.param vlogic={vlogic:g}\n"
                     f"{includes}\n{body}", folder, "run")


def test_span_is_one_buffer_delay(netlists, tmp_path):
    corner = spice.corners()["tt"]
    buffer = buftran.report(schematic_run((ROOT / "benches" / "buf_tran.sp").read_text(),
                                          tmp_path / "buffer", corner, netlists))

    deck = pdlycodes.bench_deck(pdlycodes.load_ports(netlists[pdlycodes.DELAY]), CHECKED)
    # the measures follow the transient and its retries
    anchor = spice.retried("tran $&pc_step $&pc_stop 0 $&pc_step", spice.finished("pc_stop"),
                           "pc_ok", "    ")
    assert deck.count(anchor) == 1
    text = schematic_run(deck.replace(anchor, anchor + MEASURES), tmp_path / "codes",
                         corner, netlists)
    sweep = pdlycodes.parse(text, CHECKED)

    measured = [float(value) for value in re.findall(r"(?m)^hand_delay\s*=\s*(\S+)", text)]
    assert len(measured) == 2 * len(CHECKED)
    for index, code in enumerate(CHECKED):
        for offset, edge in enumerate(pdlycodes.EDGES):
            delay = sweep.delays[edge][index]
            assert delay == pytest.approx(measured[2 * index + offset], abs=0.2e-15)

    for edge in pdlycodes.EDGES:
        delays = dict(zip(CHECKED, sweep.delays[edge]))
        span = delays[63] - delays[0]
        assert span * 1e12 == pytest.approx(buffer.delay_ps, rel=0.25)
        mean_step = span / 63
        for code in (32, 33):
            assert 0.5 < (delays[code] - delays[code - 1]) / mean_step < 2.0
