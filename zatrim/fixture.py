# ============================================================================
# fixture.py  Bias cell and loads around a cell under test
# ============================================================================

BIAS_CELL = "zt_bias_1"
BUFFER    = "zt_buf_1"
LOAD_W    = "3u"       # the input resistor RA of a zt_buf_1
LOAD_L    = "1.175u"
PORTS     = ("Y", "YN", "VBIAS", "VCC", "VEE")


def load_resistor(name, node, vcc="VCC", vee="VEE"):
    return f"{name} {vcc} {node} {vee} rppd w={LOAD_W} l={LOAD_L} m=1 b=0"


def _nets(nodes):
    net = {port: port for port in PORTS}
    net.update(nodes or {})
    return net


def table_fixture(nodes=None):
    """Fixture of the Liberty tables: the bias cell and the next cell's input resistors.

    The next input's capacitance is left out, because the timer adds the pin
    capacitance of every input on the net. Nodes are named as the ports
    unless NODES renames them.
    """
    net = _nets(nodes)
    return "\n".join([
        f"xbias {net['VBIAS']} {net['VCC']} {net['VEE']} {BIAS_CELL}",
        load_resistor("xrly", net["Y"], net["VCC"], net["VEE"]),
        load_resistor("xrlyn", net["YN"], net["VCC"], net["VEE"]),
    ])


def fanout_fixture(nodes=None):
    """The bias cell and a whole zt_buf_1 with its own load resistors, a real fanout of one."""
    net = _nets(nodes)
    return "\n".join([
        f"xbias {net['VBIAS']} {net['VCC']} {net['VEE']} {BIAS_CELL}",
        f"xload {net['Y']} {net['YN']} load_y load_yn {net['VBIAS']} {net['VCC']} "
        f"{net['VEE']} {BUFFER}",
        load_resistor("xrly", "load_y", net["VCC"], net["VEE"]),
        load_resistor("xrlyn", "load_yn", net["VCC"], net["VEE"]),
    ])
