# ============================================================================
# test_headroom.py  Headroom rules, op parsing and a hand check
# ============================================================================

import pathlib
import subprocess

import pytest

from zatrim import headroom, spice
from zatrim.headroom import HeadroomError

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CASES   = pathlib.Path(__file__).resolve().parent / "cases" / "headroom"
NETLIST = ROOT / "build" / "xschem" / "zt_buf_1.spice"
CELL    = headroom.load_subcircuit(CASES / "cell.spice", "zt_case")


def case(name):
    return headroom.load_output(CASES / name, CELL)


def verdict(name):
    return headroom.judge(case(name))


def point(rows, bias=3.6e-6):
    """Operating point of the test cell from (vc, vb, ve, ic, ib) rows."""
    records = [headroom.measure(device, *row) for device, row in zip(CELL.devices, rows)]
    return headroom.OperatingPoint(tuple(records), bias)


BASE = [
    (5.2,  5.2,  4.3,  1.2e-3, 2e-6),
    (4.0,  3.4,  2.55, 2.4e-3, 4e-6),
    (4.9,  3.1,  2.55, 1e-9,   1e-12),
    (2.55, 2.36, 1.5,  2.4e-3, 3.6e-6),
]


def changed(index, **values):
    rows = [list(row) for row in BASE]
    for name, value in values.items():
        rows[index][headroom.ROW_FIELDS.index(name)] = value
    return point(rows)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_subcircuit_devices():
    assert CELL.ports == ("A", "AN", "Y", "VBIAS", "VCC", "VEE")
    assert [device.name for device in CELL.devices] == ["XQF", "XQS", "XQN", "XQT"]
    assert [device.nx for device in CELL.devices] == [1, 2, 2, 3]
    assert CELL.devices[1] == headroom.Device("XQS", "Y", "EF", "TAIL", 2)


def test_other_subcircuit_and_default_nx():
    other = headroom.load_subcircuit(CASES / "cell.spice", "zt_other")
    assert other.devices == (headroom.Device("XQO", "VCC", "A", "Y", 1),)


def test_instance_settings():
    assert CELL.settings["XRT"] == {"w": "3.0e-6", "l": "6.96e-6", "m": "1", "b": "0"}
    assert CELL.settings["XQS"] == {"nx": "2"}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (".subckt zt_case A VCC VEE\nXQ VCC A E VEE npn13G2\n", "no .ends"),
    (".subckt other A\nXQ A A A 0 npn13G2\n.ends\n", "no .subckt zt_case"),
    (".subckt zt_case A VCC VEE\nXR VCC A VEE rppd w=1e-6 l=1e-6\n.ends\n", "no npn13G2"),
    (".subckt zt_case A VCC VEE\nXQ VCC A VEE npn13G2 Nx=1\n.ends\n", "4 nodes"),
    (".subckt zt_case A VCC VEE\nXQ VCC A E VEE npn13G2 Nx=two\n.ends\n", "whole number"),
    (".subckt zt_case A VCC VEE\nXQ VCC A E VEE npn13G2\nxq VCC A F VEE npn13G2\n.ends\n",
     "twice"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.parse_subcircuit(text, "zt_case")


def test_missing_netlist_fails():
    with pytest.raises(HeadroomError, match="no netlist"):
        headroom.load_subcircuit(CASES / "absent.spice", "zt_case")


# ----------------------------------------------------------------------------
# Print lines
# ----------------------------------------------------------------------------

def test_control_lines_map_ports_and_nodes():
    nets = ("a", "an", "0", "bias", "vcc", "0")
    lines = headroom.control_lines(CELL, "xdut", nets, "vbias").splitlines()
    assert lines[0] == 'echo "headroom begin 4"'
    assert lines[-1] == 'echo "headroom end 4"'

    start = lines.index("let hr1_vc = 0")
    assert lines[start:start + 6] == [
        "let hr1_vc = 0",
        "let hr1_vb = v(xdut.ef)",
        "let hr1_ve = v(xdut.tail)",
        "let hr1_ic = @q.xdut.xqs.qnpn13g2[ic]",
        "let hr1_ib = @q.xdut.xqs.qnpn13g2[ib]",
        'echo "headroom device xqs $&hr1_vc $&hr1_vb $&hr1_ve $&hr1_ic $&hr1_ib"',
    ]
    assert "let hr0_vc = v(vcc)" in lines
    assert "let hr3_vb = v(bias)" in lines
    assert "let hr_bias = i(vbias)" in lines


def test_control_lines_need_every_port():
    with pytest.raises(HeadroomError, match="ports"):
        headroom.control_lines(CELL, "xdut", ("a", "an", "y"), "vbias")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_records():
    records = case("pass.out").records
    follower, switch = records[0], records[1]
    assert follower.vce == pytest.approx(0.9)
    assert follower.vcb == pytest.approx(0.0, abs=1e-12)
    assert follower.vbe == pytest.approx(0.9)
    assert switch.ic_per_emitter == pytest.approx(1.2e-3)
    assert switch.vcb == pytest.approx(0.6)
    assert case("pass.out").bias_current == pytest.approx(3.6e-6)


def test_missing_file_fails():
    with pytest.raises(HeadroomError, match="no ngspice output"):
        case("absent.out")


def test_empty_output_fails():
    with pytest.raises(HeadroomError, match="empty"):
        case("empty.out")
    with pytest.raises(HeadroomError, match="empty"):
        headroom.parse_output(None, CELL)
    with pytest.raises(HeadroomError, match="no headroom rows"):
        headroom.parse_output("Note: Simulation executed from .control section\n", CELL)


@pytest.mark.parametrize("name, message", [
    ("garbled.out", "not a number"),
    ("garbled_nan.out", "not finite"),
    ("garbled_columns.out", "expected 7 fields"),
    ("truncated.out", "truncated"),
    ("short.out", "expected 4 device rows"),
    ("no_bias.out", "expected 4 device rows"),
    ("wrong_order.out", "expected device xqs"),
    ("garbled_ib.out", "not a number"),
    ("missing_ib.out", "expected 7 fields"),
    ("garbled_ve.out", "not a number"),
])
def test_garbled_output_fails(name, message):
    with pytest.raises(HeadroomError, match=message):
        case(name)


def test_bench_row():
    values = headroom.parse_bench((CASES / "pass.out").read_text())
    assert values == {"vbias": 2.36, "swing": 0.3, "cell": 0.0098, "supply": 0.0243}
    with pytest.raises(HeadroomError, match="one opbench"):
        headroom.parse_bench((CASES / "truncated.out").read_text())
    with pytest.raises(HeadroomError, match="fields"):
        headroom.parse_bench("opbench 2.36 0.3 0.0098\n")


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def test_pass():
    result = verdict("pass.out")
    assert result.failures == []
    assert result.reversed == 0
    assert result.worst == "XQS"
    assert result.margin_mv == pytest.approx(150)


def test_vce_just_over_fails():
    result = verdict("vce_over.out")
    assert len(result.failures) == 1 and "XQS: VCE 1.601" in result.failures[0]
    assert result.margin_mv == pytest.approx(-1)
    assert result.worst == "XQS"


def test_vce_just_under_passes():
    result = verdict("vce_under.out")
    assert result.failures == []
    assert result.margin_mv == pytest.approx(10)


def test_vcb_just_over_fails():
    result = verdict("vcb_over.out")
    assert len(result.failures) == 1 and "XQN: VCB 3.801" in result.failures[0]
    assert result.margin_mv == pytest.approx(-1)
    assert result.worst == "XQN"


def test_vce_of_off_device_passes():
    result = verdict("off_vce.out")
    assert result.failures == []
    assert result.worst == "XQS"


def test_conduction_threshold():
    on = headroom.judge(changed(2, vc=4.25, ic=2.1e-5))
    assert len(on.failures) == 1 and "XQN: VCE 1.700" in on.failures[0]
    assert on.margin_mv == pytest.approx(-100)
    off = headroom.judge(changed(2, vc=4.25, ic=1.9e-5))
    assert off.failures == []


def test_reversed_base_current_fails():
    result = verdict("reversed.out")
    assert result.reversed == 1
    assert len(result.failures) == 1 and "XQN: base current -1.100e-09" in result.failures[0]


def test_leakage_base_current_passes():
    result = verdict("leakage.out")
    assert result.reversed == 0 and result.failures == []
    assert headroom.judge(changed(2, ib=-2e-12)).reversed == 0
    assert headroom.judge(changed(2, ib=0.0)).reversed == 0


def test_reversal_threshold():
    assert headroom.judge(changed(2, ib=-0.9e-9)).reversed == 0
    over = headroom.judge(changed(2, ib=-1.1e-9))
    assert over.reversed == 1 and len(over.failures) == 1


# ----------------------------------------------------------------------------
# Least conducting VCE
# ----------------------------------------------------------------------------

def test_least_vce_of_pass():
    result = verdict("pass.out")
    assert result.least == "XQF"
    assert result.vce_min_mv == pytest.approx(900)


def test_least_vce_just_under_fails():
    result = headroom.judge(changed(0, ve=4.901))
    assert result.vce_min_mv == pytest.approx(299)
    assert len(result.failures) == 1 and "XQF: VCE 0.299 V below 0.3 V" in result.failures[0]


def test_least_vce_just_over_passes():
    result = headroom.judge(changed(0, ve=4.899))
    assert result.vce_min_mv == pytest.approx(301)
    assert result.failures == []


def test_least_vce_first():
    result = verdict("least_first.out")
    assert result.least == "XQF"
    assert result.vce_min_mv == pytest.approx(500)


def test_least_vce_second():
    result = verdict("least_second.out")
    assert result.least == "XQT"
    assert result.vce_min_mv == pytest.approx(500)


def test_least_vce_skips_off_devices():
    result = headroom.judge(changed(2, vc=2.65))
    assert result.least == "XQF"
    assert result.failures == []


def test_no_conducting_device_fails():
    rows = [list(row) for row in BASE]
    for row in rows:
        row[headroom.ROW_FIELDS.index("ic")] = 1e-9
    with pytest.raises(HeadroomError, match="no conducting device"):
        headroom.judge(point(rows))


# ----------------------------------------------------------------------------
# Reverse emitter-base voltage
# ----------------------------------------------------------------------------

def test_reverse_veb_just_over_fails():
    result = headroom.judge(changed(2, vb=1.54))
    assert len(result.failures) == 1 and "XQN: reverse VEB 1.010 V" in result.failures[0]
    assert result.worst == "XQN"
    assert result.margin_mv == pytest.approx(-10)


def test_reverse_veb_just_under_passes():
    result = headroom.judge(changed(2, vb=1.56))
    assert result.failures == []
    assert result.worst == "XQN"
    assert result.margin_mv == pytest.approx(10)


def test_current_source_over_fails():
    result = verdict("source_over.out")
    assert len(result.failures) == 1
    assert "XQT: current source at 1.250 mA" in result.failures[0]
    assert headroom.judge(changed(3, ic=3.57e-3)).failures == []


def test_only_bias_devices_are_sources():
    assert headroom.judge(changed(0, ic=1.3e-3)).failures == []


def test_bias_current_out_of_cell_fails():
    result = verdict("bias_out.out")
    assert len(result.failures) == 1 and result.failures[0].startswith("VBIAS")
    zero = headroom.judge(point(BASE, bias=0.0))
    assert len(zero.failures) == 1 and zero.failures[0].startswith("VBIAS")


def test_worst_margin_first():
    result = verdict("worst_first.out")
    assert result.worst == "XQF"
    assert result.margin_mv == pytest.approx(100)


def test_worst_margin_second():
    result = verdict("worst_second.out")
    assert result.worst == "XQS"
    assert result.margin_mv == pytest.approx(100)


def test_vcb_margin_below_veb_margin():
    # XQN off: VCB margin 80 mV, reverse VEB margin 380 mV
    result = headroom.judge(changed(2, vb=1.18, ve=1.8))
    assert result.worst == "XQN"
    assert result.margin_mv == pytest.approx(80)


def test_no_devices_fails():
    with pytest.raises(HeadroomError, match="no devices"):
        headroom.judge(headroom.OperatingPoint((), 1e-6))


# ----------------------------------------------------------------------------
# Headroom grid
# ----------------------------------------------------------------------------

def test_grid_of_the_locked_row():
    assert headroom.headroom_grid() == ((-40.0, 125.0), (4.94, 5.46))


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "other"\n', "no spec row headroom_margin"),
    ('[[spec]]\nname = "headroom_margin"\n', "no temp and vdd"),
    ('[[spec]]\nname = "headroom_margin"\nat = {temp = [-40], vdd = "high"}\n',
     "no temp and vdd"),
])
def test_grid_of_a_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(HeadroomError, match=message):
        headroom.headroom_grid(path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

BUFFER = headroom.parse_subcircuit("""
.subckt zt_buf_1 A AN Y YN VBIAS VEE VCC
XQT TAIL VBIAS ET VEE npn13G2 Nx=3
XRT ET VEE VEE rppd w=2.5e-6 l=5.76e-6 m=1 b=0
.ends
""", "zt_buf_1")


def test_deck_inputs_and_load():
    corner = spice.corners()["tt"]
    high = headroom.buffer_deck(corner, "cell.spice", BUFFER, "a_high").splitlines()
    low = headroom.buffer_deck(corner, "cell.spice", BUFFER, "a_low").splitlines()
    assert ".lib cornerHBT.lib hbt_typ" in high and ".temp 27" in high
    assert "va     a      0       dc 5.2" in high
    assert "van    an     0       dc 4.9" in high
    assert "va     a      0       dc 4.9" in low
    assert "van    an     0       dc 5.2" in low
    assert "xdut   a an y yn bias 0 vccdut zt_buf_1" in high
    assert "xload  y yn ly lyn rail 0 vcc zt_buf_1" in high
    assert "xqr    ref    ref     eref  0  npn13G2 Nx=3" in high
    assert "xrr    eref   0       0     rppd w=2.5e-6 l=5.76e-6 m=1 b=0" in high
    assert ".option gmin=1e-12" in high
    with pytest.raises(HeadroomError, match="state"):
        headroom.buffer_deck(corner, "cell.spice", BUFFER, "a_middle")
    with pytest.raises(HeadroomError, match="needs zt_buf_1"):
        headroom.buffer_deck(corner, "cell.spice", CELL, "a_high")


def test_deck_needs_tail_resistor():
    bare = BUFFER._replace(settings={"XQT": {"nx": "3"}})
    with pytest.raises(HeadroomError, match="no w and l on XRT"):
        headroom.buffer_deck(spice.corners()["tt"], "cell.spice", bare, "a_high")


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------

HAND_LIMIT = 0.05         # V


def rppd_ohms(width, length):
    return 70e-6 / width + 260 * length / (width + 6e-9)


@pytest.fixture(scope="module")
def netlist():
    result = subprocess.run(["make", "build/xschem/zt_buf_1.spice"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not NETLIST.is_file():
        pytest.fail(f"cannot make the zt_buf_1 netlist:\n{result.stdout}{result.stderr}")
    return NETLIST


def test_tail_vce_by_hand(netlist, tmp_path):
    corner = spice.corners()["tt"]
    cell = headroom.load_subcircuit(netlist, "zt_buf_1")
    output = spice.run(headroom.buffer_deck(corner, str(netlist), cell, "a_high"),
                       tmp_path, "op")
    records = {record.name: record for record in headroom.parse_output(output, cell).records}

    width, length = headroom.tail_size(cell)
    tail_resistor = rppd_ohms(float(width), float(length))

    # A high: the tail sits three VBE below A, which is at vdd
    tail = corner["vdd"] - sum(records[name].vbe for name in ("XQ1A", "XQ2A", "XQ3A"))
    emitter = headroom.IREF * tail_resistor
    assert abs((tail - emitter) - records["XQT"].vce) < HAND_LIMIT

    assert records["XQT"].ic == pytest.approx(headroom.IREF, rel=0.02)
    bias = headroom.parse_output(output, cell).bias_current
    assert bias == pytest.approx(records["XQT"].ib, rel=1e-3)
