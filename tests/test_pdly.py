# ============================================================================
# test_pdly.py  zt_pdly_1 description, drawn schematic and weights
# ============================================================================

import pathlib
import subprocess

import pytest

from zatrim import pdly, schematic, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_schematic_is_generated():
    text = schematic.schematic_text("zt_pdly_1  Programmable delay", pdly.groups(),
                                    pdly.port_kinds(), "zatrim/pdly.py")
    assert (ROOT / "xschem" / "zt_pdly_1.sch").read_text() == text
    assert (ROOT / "xschem" / "zt_pdly_1.sym").read_text() == \
        schematic.symbol_text(*pdly.symbol_sides(), "zt_pdly_1")


@pytest.mark.parametrize("bit", range(pdly.BITS))
def test_weights_are_binary(bit):
    devices = pdly.weight_devices(bit)
    assert sum(devices) == 2 ** bit and max(devices) <= pdly.NX_MAX


def value(item, key):
    return float(item.params[key].replace("e-6", ""))


def test_every_unit_sees_the_same_degeneration():
    items = {item.name: item for item in pdly.instances()}
    for side in "AB":
        for bit in range(pdly.BITS):
            for index, nx in enumerate(pdly.weight_devices(bit)):
                tag = f"{side}{bit}_{index}"
                chain = [items[f"RW{tag}_{s}"] for s in range(pdly.segments(nx))]
                assert sum(value(item, "l") for item in chain) * nx == pytest.approx(pdly.UNIT_L)
                assert {item.params["w"] for item in chain} == {items["RWA0_0_0"].params["w"]}
                assert {item.params["l"] for item in chain} == {items["RWA3_0_0"].params["l"]}
                assert chain[0].pins["P"] == items[f"QW{tag}"].pins["E"]
                assert chain[-1].pins["M"] == items[f"MC{tag}"].pins["D"]
                cascode, switch = items[f"MC{tag}"], items[f"MS{tag}"]
                assert value(cascode, "w") == pytest.approx(pdly.CASCODE_W * nx)
                assert value(switch, "w") == pytest.approx(pdly.SWITCH_W * nx)
                assert switch.pins["G"] == f"S{side}[{bit}]"
                assert switch.pins["D"] == cascode.pins["S"]


@pytest.mark.parametrize("width, finger, count", [(60, 5, 12), (7.5, 5, 2), (5, 5, 1),
                                                  (5.01, 5, 2), (12, 3, 4), (1.5, 3, 1)])
def test_fingers(width, finger, count):
    assert pdly.fingers(width, finger) == count


def cards(text):
    """Instance cards of .subckt zt_pdly_1, parameters in order."""
    found = set()
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "zt_pdly_1"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and line[:1] in "xX":
            nodes = [field for field in fields if "=" not in field]
            params = sorted(field for field in fields if "=" in field)
            found.add(" ".join(nodes + params).lower())
    return found


def test_xschem_netlist_matches_the_description():
    target = "build/xschem/zt_pdly_1.spice"
    result = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    drawn = cards((ROOT / target).read_text())
    described = cards(pdly.spice_subckt())
    assert drawn == described
    assert len(described) == len(pdly.instances())


def test_unconnected_pin_fails():
    item = pdly.npn("QX", "A", "B", "C")
    broken = item._replace(pins={"C": "A", "B": "B", "E": "C"})
    with pytest.raises(schematic.SchematicError, match="not connected"):
        schematic.schematic_text("probe", [("group", [broken])], [], "probe.py")


# ----------------------------------------------------------------------------
# Emitter count
# ----------------------------------------------------------------------------
# The kit recommends at most 4000 npn13G2 emitters on a chip (npn13G2.bR).

BUFFER_EMITTERS = 13     # Q1A, Q1B, QD (2), Q2A, Q2B, Q3A, Q3B, QT (3), Q4A, Q4B


def subckt_cards(name):
    """Instance cards of .subckt NAME in its xschem netlist."""
    found, inside = [], False
    for card in spice.cards((ROOT / "build" / "xschem" / f"{name}.spice").read_text()):
        fields = card.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields[0][0] in "xX":
            found.append(fields)
    assert found, f"no instances in {name}"
    return found


def emitters(name):
    """npn13G2 emitters of NAME, its zt_buf_1 instances counted in."""
    count = 0
    for fields in subckt_cards(name):
        models = [field.lower() for field in fields[1:] if "=" not in field]
        if "zt_buf_1" in models:
            count += emitters("zt_buf_1")
        elif "npn13g2" in models:
            count += int(next(field for field in fields if field.lower().startswith("nx=")).split("=")[1])
    return count


def test_emitter_count():
    assert emitters("zt_buf_1") == BUFFER_EMITTERS
    # two taps, two front ends of eight, the common-base pair and 126 units
    assert emitters("zt_pdly_1") == 2 * BUFFER_EMITTERS + 2 * 8 + 2 + 2 * pdly.UNITS == 170


def test_committed_bias_schematic_is_generated():
    from zatrim import bias
    text = schematic.schematic_text("zt_bias_1  Bias generator for the VBIAS rail",
                                    bias.groups(), bias.port_kinds(), "zatrim/bias.py")
    assert (ROOT / "xschem" / "zt_bias_1.sch").read_text() == text
    assert (ROOT / "xschem" / "zt_bias_1.sym").read_text() == \
        schematic.symbol_text(*bias.symbol_sides(), "zt_bias_1")
