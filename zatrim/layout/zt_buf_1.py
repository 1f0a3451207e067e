# ============================================================================
# zt_buf_1.py  Layout of the current-mode buffer zt_buf_1
# ============================================================================
#
# Run as: klayout -zz -r zatrim/layout/zt_buf_1.py -rd output=build/gds/zt_buf_1.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from zatrim.layout import stages
from zatrim.layout.template import CellLayout

SITES = 119


def draw(output):
    cell = CellLayout("zt_buf_1", SITES)
    stages.buffer(cell)
    cell.template()
    cell.write(output)
    return cell


if __name__ == "__main__" or "output" in globals():
    draw(globals().get("output", "build/gds/zt_buf_1.gds"))
