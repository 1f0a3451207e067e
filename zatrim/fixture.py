# ============================================================================
# fixture.py  Bias cell and fanout-of-one load around a cell
# ============================================================================

BIAS_CELL = "zt_bias_1"
BUFFER    = "zt_buf_1"
LOAD_W    = "3u"       # the input resistor RA of a zt_buf_1
LOAD_L    = "1.175u"


def load_resistor(name, node, vcc="VCC", vee="VEE"):
    return f"{name} {vcc} {node} {vee} rppd w={LOAD_W} l={LOAD_L} m=1 b=0"


def buffer_fixture():
    """Sign-off fixture of zt_buf_1, with nodes named as its ports."""
    return "\n".join([
        f"xbias VBIAS VCC VEE {BIAS_CELL}",
        f"xload Y YN load_y load_yn VBIAS VCC VEE {BUFFER}",
        load_resistor("xrly", "load_y"),
        load_resistor("xrlyn", "load_yn"),
    ])
