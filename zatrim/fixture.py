# ============================================================================
# fixture.py  Bias cell and fanout-of-one load around a cell
# ============================================================================

BIAS_CELL = "zt_bias_1"
BUFFER    = "zt_buf_1"
LOAD_W    = "3u"       # the input resistor RA of a zt_buf_1
LOAD_L    = "1.175u"
PORTS     = ("Y", "YN", "VBIAS", "VCC", "VEE")


def load_resistor(name, node, vcc="VCC", vee="VEE"):
    return f"{name} {vcc} {node} {vee} rppd w={LOAD_W} l={LOAD_L} m=1 b=0"


def buffer_fixture(nodes=None):
    """Fixture of zt_buf_1, with nodes named as its ports unless NODES renames them."""
    net = {port: port for port in PORTS}
    net.update(nodes or {})
    return "\n".join([
        f"xbias {net['VBIAS']} {net['VCC']} {net['VEE']} {BIAS_CELL}",
        f"xload {net['Y']} {net['YN']} load_y load_yn {net['VBIAS']} {net['VCC']} "
        f"{net['VEE']} {BUFFER}",
        load_resistor("xrly", "load_y", net["VCC"], net["VEE"]),
        load_resistor("xrlyn", "load_yn", net["VCC"], net["VEE"]),
    ])
