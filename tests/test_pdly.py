# ============================================================================
# test_pdly.py  zt_pdly_1 description, drawn schematic and weights
# ============================================================================

import pathlib
import subprocess

import pytest

from zatrim import pdly, schematic

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_schematic_is_generated():
    text = schematic.schematic_text("zt_pdly_1  Programmable delay", pdly.groups(),
                                    pdly.port_kinds())
    assert (ROOT / "xschem" / "zt_pdly_1.sch").read_text() == text
    assert (ROOT / "xschem" / "zt_pdly_1.sym").read_text() == \
        schematic.symbol_text(*pdly.symbol_sides(), "zt_pdly_1")


@pytest.mark.parametrize("bit", range(pdly.BITS))
def test_weights_are_binary(bit):
    devices = pdly.weight_devices(bit)
    assert sum(devices) == 2 ** bit and max(devices) <= pdly.NX_MAX


def test_every_unit_sees_the_same_degeneration():
    items = {item.name: item for item in pdly.instances()}
    for side in "AB":
        for bit in range(pdly.BITS):
            for index, nx in enumerate(pdly.weight_devices(bit)):
                resistor = items[f"RW{side}{bit}_{index}"]
                length = float(resistor.params["l"].replace("e-6", ""))
                assert length * nx == pytest.approx(pdly.UNIT_L)
                assert resistor.params["w"] == items[f"RW{side}0_0"].params["w"]
            cascode, switch = items[f"MC{side}{bit}"], items[f"MS{side}{bit}"]
            assert float(cascode.params["w"].replace("e-6", "")) == pytest.approx(
                pdly.CASCODE_W * 2 ** bit)
            assert float(switch.params["w"].replace("e-6", "")) == pytest.approx(
                pdly.SWITCH_W * 2 ** bit)
            assert switch.pins["G"] == f"S{side}[{bit}]"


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
        schematic.schematic_text("probe", [("group", [broken])], [])
