# ============================================================================
# test_termdc.py  Termination legs, header sections and a hand check
# ============================================================================

import pathlib
import re
import subprocess

import pytest

from zatrim import spice, termdc
from zatrim.termdc import TermDcError

ROOT   = pathlib.Path(__file__).resolve().parent.parent
HEADER = """* tt temp=27 vdd=5.2
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.temp 27
.param vdd=5.2
"""


def test_header_section_is_replaced():
    text = termdc.header_for(HEADER, "res_bcs")
    assert ".lib /kit/models/cornerRES.lib res_bcs" in text
    assert "res_typ" not in text and "mos_tt" in text


@pytest.mark.parametrize("header, section, message", [
    (HEADER.replace(".lib /kit/models/cornerRES.lib res_typ\n", ""), "res_bcs", "found 0"),
    (HEADER + ".lib /kit/models/cornerRES.lib res_wcs\n", "res_bcs", "found 2"),
    (HEADER, "res_odd", "unknown cornerRES section"),
])
def test_bad_header_fails(header, section, message):
    with pytest.raises(TermDcError, match=message):
        termdc.header_for(header, section)


def test_parse_legs():
    text = "termdc res_typ a 49.9\ntermdc res_bcs a 45\ntermdc res_typ an 50.1\n"
    assert termdc.parse(text, "res_typ") == (49.9, 50.1)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("termdc res_typ a 49.9\n", "both legs"),
    ("termdc res_bcs a 49.9\ntermdc res_bcs an 50.1\n", "both legs"),
    ("termdc res_typ a 49.9\ntermdc res_typ an x\n", "not a number"),
    ("termdc res_typ a 49.9\ntermdc res_typ a 49.9\n", "per leg"),
    ("termdc res_typ b 49.9\n", "per leg"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(TermDcError, match=message):
        termdc.parse(text, "res_typ")


def test_mismatch_in_both_orders():
    assert termdc.mismatch_pct((49.5, 50.5)) == pytest.approx(2.0)
    assert termdc.mismatch_pct((50.5, 49.5)) == pytest.approx(2.0)
    with pytest.raises(TermDcError, match="positive"):
        termdc.mismatch_pct((0.0, 50.0))


def test_load_deck_width_matches_the_schematic():
    netlist = ROOT / "build" / "xschem" / "zt_term50_1.spice"
    result = subprocess.run(["make", str(netlist.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"cannot make the netlist:\n{result.stdout}{result.stderr}")
    widths = set(re.findall(r"rppd w=(\S+)", netlist.read_text()))
    assert len(widths) == 1 and float(widths.pop()) == pytest.approx(10e-6)
    deck = (ROOT / "benches" / "term_load.sp").read_text()
    assert deck.count("* 1000 / 10") == 4


def test_leg_by_hand(tmp_path):
    netlist = ROOT / "build" / "xschem" / "zt_term50_1.spice"
    subprocess.run(["make", str(netlist.relative_to(ROOT))], cwd=ROOT, capture_output=True)
    corner = spice.corners()["tt"]
    header = spice.header(corner)
    output = spice.run(termdc.deck(header, netlist, "res_typ"), tmp_path, "term")
    legs = termdc.parse(output, "res_typ")
    length = float(re.search(r"rppd w=\S+ l=(\S+)", netlist.read_text()).group(1))

    # 260 ohm per square on w + 6 nm, and 35 ohm um of contact at each end
    hand = 260 * length / (10e-6 + 6e-9) + 2 * 35e-6 / 10e-6
    for leg in legs:
        assert leg == pytest.approx(hand, rel=0.05)
