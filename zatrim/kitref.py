# ============================================================================
# kitref.py  Delay and power of a Liberty cell at one operating point
# ============================================================================

import collections
import pathlib

import numpy as np

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CELL    = "sg13g2_buf_1"

Timing = collections.namedtuple("Timing", "rise fall")


class KitRefError(RuntimeError):
    pass


def read(path):
    from liberty.parser import parse_liberty
    path = pathlib.Path(path)
    if not path.is_file():
        raise KitRefError(f"no Liberty at {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:        # the parser raises its own assorted errors
        raise KitRefError(f"{path}: unreadable Liberty: {error}") from None


def cell(library, name):
    for group in library.get_groups("cell"):
        if str(group.args[0]) == name:
            return group
    raise KitRefError(f"no cell {name} in the Liberty")


def _indices(library, table):
    """index_1 and index_2 of TABLE, from the table or its template."""
    found = []
    for key in ("index_1", "index_2"):
        if table[key] is not None:
            found.append(np.ravel(table.get_array(key)))
            continue
        template = next((group for group in library.get_groups("lu_table_template")
                         if str(group.args[0]) == str(table.args[0])), None)
        if template is None or template[key] is None:
            raise KitRefError(f"table {table.args[0]} has no {key}")
        found.append(np.ravel(template.get_array(key)))
    return found


def interpolate(library, table, slew, load):
    """Bilinear value of a slew-by-load TABLE; outside its grid is an error."""
    rows, columns = _indices(library, table)
    values = np.asarray(table.get_array("values"), dtype=float)
    if values.shape != (len(rows), len(columns)):
        raise KitRefError(f"table of shape {values.shape} for {len(rows)} by {len(columns)} indices")
    if not (rows[0] <= slew <= rows[-1] and columns[0] <= load <= columns[-1]):
        raise KitRefError(f"slew {slew} ns and load {load} pF lie outside the table")
    from scipy.interpolate import RegularGridInterpolator
    return float(RegularGridInterpolator((rows, columns), values)((slew, load)))


def _timing(pin, related):
    for timing in pin.get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == related:
            return timing
    raise KitRefError(f"pin {pin.args[0]} has no arc from {related}")


def delay(library, name, output, related, slew, load):
    """Rise and fall delay in ns of OUTPUT after RELATED at SLEW ns and LOAD pF."""
    pins = {str(pin.args[0]): pin for pin in cell(library, name).get_groups("pin")}
    if output not in pins:
        raise KitRefError(f"{name} has no pin {output}")
    timing = _timing(pins[output], related)
    return Timing(*(interpolate(library, timing.get_groups(kind)[0], slew, load)
                    for kind in ("cell_rise", "cell_fall")))


def switching_power(library, name, output, related, slew, load, voltage, frequency):
    """Power in W of a cell toggling at FREQUENCY (one rise and one fall per cycle).

    Internal energy from the rise and fall tables, the load's C V^2 and the
    cell's leakage, in the library's units of pJ for energy and its leakage unit.
    """
    group = cell(library, name)
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    powers = [power for power in pins[output].get_groups("internal_power")
              if str(power["related_pin"]).strip('"') == related]
    if not powers:
        raise KitRefError(f"{name} has no internal power of {output} from {related}")
    energy = sum(interpolate(library, powers[0].get_groups(kind)[0], slew, load)
                 for kind in ("rise_power", "fall_power")) * 1e-12
    unit = str(library["leakage_power_unit"]).strip('"')
    scale = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}.get(unit)
    if scale is None:
        raise KitRefError(f"unknown leakage_power_unit {unit}")
    leakage = float(group["cell_leakage_power"] or 0.0) * scale
    return frequency * (energy + load * 1e-12 * voltage ** 2) + leakage
