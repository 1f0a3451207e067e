=========================
zatrim Cell Specification
=========================

1  Design
=========

zatrim is a library of current-mode timing cells for IHP SG13G2. A cell
passes its signal as a differential current: the common-base output pair of
one cell sinks its tail current from the load-resistor pair at the input of
the next. Every cell is drawn on one row template, so cells abut into rows
that share the supply rails, the bias track and the substrate guard ring.

The cells of the first release are listed below with their state. A drawn
cell has a schematic and a layout that pass the sign-off command's LVS, a
designed cell has a schematic only, and a cell that is not started has
neither. A routed block is placed and routed by OpenROAD from drawn cells
and checked as a whole by the sign-off run (*zatrim Routed Block zt_demo*).

=============  ======================================================  ===========
Cell           Function                                                State
=============  ======================================================  ===========
zt_buf_1       Current-mode buffer and unit delay, Y = A               drawn
zt_bias_1      Bias generator driving the VBIAS track                  drawn
zt_term50_1    50 Ω rppd termination of an output pair                 drawn
zt_pdly_1      Programmable delay, interpolator between two taps       drawn
zt_dec_1       CMOS-to-current-mode control decoder for zt_pdly_1      not started
zt_fill_1      Guard-ring fill, one site                               not started
zt_fill_4      Guard-ring fill, four sites                             not started
zt_end_1       Row end cell closing the guard ring                     not started
zt_sel21_1     Clocked-selector 2:1 stage, Y = CK ? A : B              not started
zt_demo        Routed demonstration block of the drawn cells           routed
=============  ======================================================  ===========

2  Supply and Corners
=====================

The library runs from one supply. VCC is the system ground and the top rail,
and VEE is −5.2 V ±5 % at the bottom rail. The substrate is tied to VEE. In
simulation VEE is node 0 and VCC sits at +vdd, so vdd is the magnitude of
the supply.

The sign-off corners are those of the locked limits file and are repeated
here for reference.

======  ====  ==========================  ======  ======  =======
Corner  MOS   HBT, resistors, capacitors  vdd     Temp.   vlogic
======  ====  ==========================  ======  ======  =======
tt      tt    typ                         5.20 V  27 °C   1.20 V
slow    ss    wcs                         4.94 V  125 °C  1.08 V
======  ====  ==========================  ======  ======  =======

Headroom is also checked at both corners at −40 °C and 125 °C, with vdd at
4.94 V and 5.46 V. The rules that every device must meet are listed below.

=====================================  ====================================
Quantity                               Limit
=====================================  ====================================
VCB, every npn13G2                     ≤ 3.8 V
Reverse VEB, every npn13G2             ≤ 1.0 V
VCE, every conducting npn13G2          ≤ 1.6 V and ≥ 0.3 V
Base current, every npn13G2            not out of the base by more than
                                       1 nA
Collector current, current sources     ≤ 1.2 mA per emitter
Net current at a VBIAS port            drawn from the bias cell
VGS, VGD and VDS in magnitude,         ≤ 1.32 V
sg13_lv_nmos and sg13_lv_pmos
VGS, VGD and VDS in magnitude,         ≤ 3.63 V
sg13_hv_nmos
=====================================  ====================================

A device conducts when its collector current exceeds 10 µA per emitter. A
reverse base current below 1 nA is leakage, whose sign the simulator's gmin
decides. The MOS limits hold for every code of zt_pdly_1 with VDD at vlogic
and with VDD at VEE, through a step between codes, and at gmin of 1e-12 and
1e-15, because an off stack divides by leakage. Every bench states its gmin.
BVCEO (1.4 V minimum) is reported beside each VCE and is not binding,
because every device is driven from a low-impedance base.

The sign-off bench headroom runs benches/headroom.sp on the extracted
netlists. For each input state it holds one zt_bias_1 feeding a zt_buf_1
under test and a second zt_buf_1 as its fanout-of-one load, and one
zt_pdly_1 over every code (*zatrim Programmable Delay*, section 4). It
prints every npn13G2's VCE, VCB, current per emitter and base-current sign,
and every MOS device's VGS, VGD and VDS. The figures at each point of the
grid are in the sign-off run's specification table.

3  Row Template
===============

3.1  Floorplan of zt_buf_1
--------------------------

The template was fixed from a floorplan of zt_buf_1 before its layout was
drawn. The buffer has ten npn13G2 devices and nine rppd resistors. An
npn13G2 of one emitter occupies 6.7 µm by 7.1 µm of pSD, so three device
rows of 7.7 µm pitch fill a 30.24 µm row between the rails with room for
the VBIAS track and the wiring above the top row. The stages run left to
right in columns, with the A half of each pair in the top row, the B half in
the middle row, and the collector diode and the tail source in the bottom
row. The long pull-down resistors stand upright between the columns and
land directly on the VEE rail.

The floorplan places the parts as follows (x from the left edge, y of the
device centre above the VEE edge).

===============  ================  ===========  ================
Part             Devices           x (µm)       y (µm)
===============  ================  ===========  ================
Input pins       A, AN             3.36 6.24    7.20–25.20
Input loads      RA, RAN           2.3–9.3      26.3–28.2
First followers  Q1A, Q1B          12.90        21.30 13.60
Pull-downs       R1A, R1B          16.9–20.3    2.2–18.6
Diode, follower  QD, Q2A, Q2B      24.25        21.30 13.60 5.90
Pull-downs       R2A, R2B          30.0–36.0    2.2–15.4
Switch, tail     Q3A, Q3B, QT      39.95        21.30 13.60 5.90
Degeneration     RT                47.6–50.1    2.2–8.8
Common base      Q4A, Q4B          47.00        21.30 13.60
Base divider     RB2, RB1          44.4–55.1    26.55–27.05
Output pins      Y, YN             52.32 55.20  7.20–25.20
===============  ================  ===========  ================

The cell is 119 sites (57.12 µm) wide. Its area is given in *zatrim
Datasheet*, section 1.

3.2  Template
-------------

Every cell of the library is drawn on the template below. It is stated
here once and is not changed.

=====================  =====================================================
Item                   Value
=====================  =====================================================
Site                   zt_cml, 0.48 µm wide, 30.24 µm high (8 × 3.78 µm)
Cell width             a whole number of sites
VEE rail               bottom edge, centred on it, 3.60 µm wide
VCC rail               top edge, centred on it, 3.60 µm wide
Rail layers            Metal1 with a Metal3 copy, joined by Via1 and Via2
                       stacks on 0.96 µm Metal2 islands every 4.80 µm,
                       cuts on a 0.48 µm grid centred between grid lines
VBIAS track            Metal3, 2.40 µm wide, from 2.40 µm to 4.80 µm above
                       the VEE edge, across the whole cell
Signal pins            Metal2, vertical, 1.44 µm wide, centred on the
                       0.48 µm grid, from 7.20 µm to 25.20 µm
Pair pitch             2.88 µm between the pins of a differential pair
Guard ring             ptap1, 0.78 µm wide: a band centred on the VEE edge
                       and a column at each side up to 27.40 µm
Guard spacing          1.0 µm at least from the ring's Activ to any device
Orientation            R0, MX, MY and R180, rows flipped on alternate lines
=====================  =====================================================

Rails, the VBIAS track and the guard ring are the only shapes that touch a
cell's left or right side. A cell keeps its own Metal2 out of the rails,
where the via islands of a flipped neighbour may lie.

The ptap1 band is a PCell whose contacts lie on a 0.34 µm pitch from the
cell's own left edge, and the band is shared with the flipped row below. The
contacts of two abutting cells only coincide when every cell is a multiple
of 17 sites (8.16 µm) wide, so zt_buf_1 has 119 sites and zt_bias_1 has 51.
At 42 sites zt_bias_1 gave CntB.a1, CntB.b and CntB.b2 errors at the shared
band in the abutment check. The fill cells of one and four sites cannot meet
this rule, so the band must be drawn with its contacts on the 0.48 µm row
grid before they are built.

3.3  Current Budget
-------------------

The widths follow the maximum current densities of the SG13G2 Process
Specification (section 2.15, 11 years at 105 °C): 1 mA/µm in Metal1,
2 mA/µm in Metal2 and Metal3, 0.4 mA per Via1 or Via2 cut, and 1.2 mA/µm
in rppd (section 2.8).

============  =================================  ==========================
Item          Current                            Capacity
============  =================================  ==========================
Rail          one cell's supply current          3.6 µm × (1 + 2) mA/µm
                                                 = 10.8 mA
Signal pin    driving tail, 2.4 mA at tt         1.44 µm × 2 mA/µm
                                                 = 2.88 mA
VBIAS track   tail base currents, µA per cell    2.40 µm of Metal3
============  =================================  ==========================

The supply current of zt_buf_1, the largest of a cell, is given at the tt
operating point in *Headroom at Schematic Level*, section 1.
Each cell is fed from a TopMetal1 stripe through a via stack in the
routed block, so a rail carries the current of the cells next to that
stack, split between the two rows that share it.

3.4  Wiring Check
-----------------

The bench wiring (``python3 benches/wiring.py``, row wiring_current) holds
every wire and cut array drawn in a cell's own top cell to the current that
can flow through it. It runs at both corners, at −40 °C and 125 °C, and
with vdd at 4.94 V and 5.46 V. The limits are those of the SG13G2 Process
Specification, section 2.15, stated for 11 years at 105 °C; they are used as
stated at every temperature of the grid, without derating for 125 °C.

==========================  =====================================
Layer                       Limit
==========================  =====================================
Metal1                      1 mA/µm, and 0.36 mA up to 0.36 µm
Metal2 to Metal5            2 mA/µm, and 0.6 mA up to 0.3 µm
TopMetal1                   15 mA/µm
Contact                     0.3 mA per cut
Via1 to Via4                0.4 mA per cut
TopVia1                     1.4 mA per cut
==========================  =====================================

The bench works in four steps.

1. The drawn cells run in one chain on their extracted netlists: zt_bias_1
   feeds a zt_buf_1 whose inputs are driven at its levels in both states,
   and whose outputs drive a zt_term50_1. A 0 V source is placed in series
   with every device terminal and every port, so the operating point gives
   the current into each terminal.
2. klayout.db traces each net of the GDS through Metal1 to TopMetal1 and
   their vias, and finds the npn13G2 and rppd terminals on it from their
   pin shapes. Drawn nets and devices are matched to the extracted ones by
   their connections, starting from the port labels.
3. Each drawn rectangle and each cut array of a net is a node of a graph,
   with the device terminals it lands on. By Kirchhoff's current law the
   current through a node is at most what the parts beyond it draw. A node
   on a loop is bounded by all the current that enters the loop. A wire's
   width is measured across the current: between the sides where no
   neighbour meets it.
4. A net is over its limit if any of its wires or arrays carries more than
   its limit. The bench prints each node, the worst margin and over_limit.

A cell is drawn when its [[cell]] table in the sign-off configuration gives
its ports, and that set equals the CELLS list of the Makefile. The bench
fails when a drawn cell has no layout in build/gds, or when a cell of the
chain has no extracted netlist.

A simpler bound, the largest terminal current of a net against the net's
narrowest wire, was tried first. It flagged every 0.24 µm base stub, which
carries microamperes, because the same net also carries a resistor current,
so the bound of step 3 replaced it.

Two parts are left out, and are judged elsewhere. The metal and contacts
inside the kit's device cells belong to the device: headroom_source holds
the npn13G2 current per emitter and term_density the rppd current per µm.
The body of a joined rail (VCC, VEE and the VBIAS track, every shape inside
its pin band) carries the current of the row from the block's feeds. It
waits for the routed block and the rows rail_drop_vee and rail_drop_vbias;
the wires that leave a rail are judged here.

The first run flagged twelve nets of zt_buf_1 at tt, 125 °C and 5.46 V,
where a tail carries 2.8 mA. The resistor feet and heads
were as wide as the resistors, 1.2 µm and 2.5 µm of Metal1, and the
collector pads were as wide as the collector pins, 1.85 µm. The feet, heads
and collector plates were widened, the follower spines and hops were taken
to 1.6 µm of Metal2 and Metal3, and the head arrays to nine cuts. With these
changes the sign-off run gives no net over its limit at any point of the
grid.

.. Wiring tables begin: written by python3 benches/wiring.py --doc; do not edit.

The least margin at each condition of the last sign-off run is listed
below, in mA.

======================  =========  =============  ==============  =======  =====  ======
Condition               Cell       Net            Wire            Current  Limit  Margin
======================  =========  =============  ==============  =======  =====  ======
tt temp=125 vdd=5.46    zt_bias_1  net_13_2_7_95  Metal1 1.00 µm    0.903  1.000   0.097
tt temp=-40 vdd=5.46    zt_bias_1  net_13_2_7_95  Metal1 1.00 µm    0.865  1.000   0.135
tt temp=-40 vdd=4.94    zt_buf_1   VCC            Metal1 0.30 µm    0.207  0.360   0.153
slow temp=-40 vdd=5.46  zt_buf_1   VCC            Metal1 0.30 µm    0.196  0.360   0.164
slow temp=-40 vdd=4.94  zt_buf_1   VCC            Metal1 0.30 µm    0.192  0.360   0.168
slow temp=125 vdd=5.46  zt_bias_1  net_13_2_7_95  Metal1 1.00 µm    0.826  1.000   0.174
tt temp=125 vdd=4.94    zt_buf_1   VCC            Metal1 0.30 µm    0.181  0.360   0.179
slow temp=125 vdd=4.94  zt_buf_1   VCC            Metal1 0.30 µm    0.170  0.360   0.190
======================  =========  =============  ==============  =======  =====  ======

The YN plate of zt_buf_1 is checked by hand at tt, 125 °C and 5.46 V.
QR is the replica current per emitter of the bias cell in the headroom
run at that condition, since the bias rows run at each corner's own
temperature. QT has three emitters on one RT, and QR has one emitter on three RT in
series, so at equal VBE the tail is three replica currents (section 5.2).
Two base currents at β of several hundred take under 1 %, and the
bench's current must lie within 3 % of the hand value.

=======  ===========  ==========
QR (mA)  3 × QR (mA)  Bench (mA)
=======  ===========  ==========
 0.9006        2.702       2.687
=======  ===========  ==========

.. Wiring tables end.

The YN plate is 2.80 µm of Metal1. It cannot grow upward, where it would
come within 0.18 µm of the VCB via pad.

4  Buffer zt_buf_1
==================

4.1  Circuit
------------

The buffer follows the cell-based clock buffer of Collisi and Möller,
"Resolution-Related Design Considerations for a 120-GS/s 8-bit 2:1 Analog
Multiplexer in SiGe-BiCMOS Technology", section II: a load-resistor pair at
the input, two emitter-follower pairs, a current switch and a common-base
output stage. The first followers are pulled down by rppd resistors. The
second followers return their collectors through the diode-connected QD, so
their collector-emitter voltage stays near one VBE. The tail source QT has
its base on VBIAS and about 1.4 V of rppd degeneration. The common-base
bases sit on VCB, made by the divider RB1 and RB2 between VCC and the QD
emitter, so VCB tracks 0.73 VBE below VCC.

The ports are listed below.

=======  =========  =================================================
Port     Direction  Function
=======  =========  =================================================
A, AN    input      current-mode input pair, loads RA and RAN to VCC
Y, YN    output     common-base collectors, Y = A
VBIAS    input      tail bias from zt_bias_1
VCC      supply     top rail, system ground
VEE      supply     bottom rail, −5.2 V
=======  =========  =================================================

4.2  Sizing
-----------

The fT sweep of npn13G2 (*npn13G2 Transit Frequency and Current
Density*, section 1) gives the collector current per emitter at peak fT at
both corners. The switch and common-base devices run the tail current of
2.4 mA in one emitter, which lies just under the peak at tt and stays below
it at slow, because fT falls steeply above the peak. The tail source has three emitters, so it runs 0.8 mA
per emitter, below the 1.2 mA limit of a current source.

The devices are sized as follows.

=======  ========  ========================  ===============
Device   Type      Size                      Current at tt
=======  ========  ========================  ===============
RA, RAN  rppd      w 3.0 µm, l 1.175 µm      2.4 mA (input)
Q1A/B    npn13G2   Nx 1                      1.2 mA
R1A/B    rppd      w 1.2 µm, l 15.6 µm       1.2 mA
Q2A/B    npn13G2   Nx 1                      2.4 mA
R2A/B    rppd      w 2.5 µm, l 12.36 µm      2.4 mA
QD       npn13G2   Nx 2                      4.8 mA
Q3A/B    npn13G2   Nx 1                      2.4 mA on
QT       npn13G2   Nx 3                      2.4 mA
RT       rppd      w 2.5 µm, l 5.35 µm       2.4 mA
Q4A/B    npn13G2   Nx 1                      2.4 mA on
RB1      rppd      w 0.5 µm, l 6.89 µm       0.2 mA
RB2      rppd      w 0.5 µm, l 1.81 µm       0.2 mA
=======  ========  ========================  ===============

The input load of 125 Ω and the tail current of 2.4 mA give the nominal
swing of 300 mV single-ended (600 mVppd).

4.3  Bias and Fixture
---------------------

VBIAS comes from zt_bias_1 (section 5), whose replica has the same current
density and degeneration as QT, so the tail runs three replica units. The
sign-off fixture of zt_buf_1 holds the extracted zt_bias_1 on VBIAS, which
is left open to it, and the input resistors of the next cell, rppd of the
RA size from VCC to Y and to YN. The next input's capacitance is not in
the fixture, because the timer adds the pin capacitance of every input on
a net. The characteriser and the sign-off arcs check use this fixture, and
zt_pdly_1 has the same one. The benches buf_tran, buf_rate and headroom
state the buffer at a real load, so they hold a second zt_buf_1 as the
fanout-of-one load, whose outputs go to VCC through the same resistors.
They drive A and AN from ideal voltage sources, so the transitions, toggle
rate and bandwidth that they give leave out the input pole that the
buffer's own 125 Ω loads make with the capacitance on A and AN in a chain.
The operating point of every device, and the headroom over both corners,
−40 °C and 125 °C, and 4.94 V and 5.46 V, are listed in *Headroom at
Schematic Level*. With the bias cell in place the tail QT keeps its VCE
above the floor at slow, −40 °C and 4.94 V, because the supply-tracking
reference lowers the tail current at low supply.

4.4  Characterisation
---------------------

The Liberty files lib/zatrim_tt.lib and lib/zatrim_slow.lib are written by
``python3 benches/characterise.py`` from ngspice runs on the netlists that
``signoff extract`` writes, in the fixture of section 4.3. A and AN are
driven by complementary straight ramps between vdd − 0.3 V and vdd, and Y
and YN carry equal load capacitors beside the load resistors. The tables
hold five input transitions (3 ps to 50 ps, 20 % to 80 %) by five loads
(1 fF to 40 fF). The input threshold is 50 % of the input levels, and the
output thresholds (50 % for delay, 20 % and 80 % for transition) are shares
of the output's own settled swing in each run. The transient options are
those of the sign-off arcs check.

Every record is checked against its arc before it is measured. A must move
with the input edge and AN against it, and each output must move as its
function gives (Y rises and YN falls when A rises). The output must rest
within 2 % of its swing of its first level until the input moves, and
within 2 % of its last level for at least ten of its own 20 % to 80 %
transitions before the record ends. A record that fails any of these is
refused.

Y and YN have arcs from both A and AN. The pair switches together in every
run, so the arc from AN has the same tables as the arc from A, indexed by
AN's own transition. The outputs of a real driver are skewed: its rising
output is slow and crosses 50 % before the falling one, and the next cell
switches where the two cross. The timer takes the later of the two input
arcs, which follows that crossing. The functions are Y = A & !AN and
YN = !A | AN, which equal A and !A on every legal input, where A and AN
differ.

The input capacitance of A and AN is the imaginary part of the input
admittance at 1 GHz with A and AN driven in opposite phase, so the coupling
between the two pins counts twice. The real part, the 125 Ω input
resistor, is not a capacitance and is left out. The run also measures
VBIAS the same way through a 0 V source from the rail, but the Liberty
carries no VBIAS capacitance, because it states VBIAS as a rail (see
section 4.5). cell_leakage_power is the cell's own VCC current times vdd,
which includes the input resistor's current on the low
input, as in a chain of buffers. For zt_bias_1 it is the VCC current times vdd at the
operating point of the extracted cell alone, in a run of its own, which
also gives the VBIAS level of the library's voltage_map.

The pin capacitances of A and AN of zt_buf_1 and zt_term50_1 are compared
with a hand sum of the extracted wiring, the power of zt_bias_1 and its
VBIAS level with a hand sum of its branch currents, and the power of
zt_buf_1 with an operating-point run on the schematic netlists, in
tests/test_characterise.py.

4.5  Path Check
---------------

The Liberty and the Verilog must time a real path, not only the fixture.
The bench path (``python3 benches/path_check.py``) therefore times one
chain of extracted cells with OpenSTA and simulates the same chain in
ngspice on the netlists that ``signoff extract`` writes. The chain is
zt_bias_1 on VBIAS, three zt_buf_1 in a row (xb1 to xb3) and zt_term50_1
on the outputs of the last. A and AN of xb1 are driven by complementary
straight ramps, as in the characterisation, at an input transition of
6 ps, an index of the tables. OpenSTA reads the corner's Liberty and a
structural netlist of the chain, with that transition on both input ports
and no load beyond the pin capacitances. It reports the latest path through
each output and edge from either input port.

Each arrival is measured from the 50 % point of A to the output's own 50 %
point, at the single-ended thresholds that the Liberty states, and each
output is judged against its own settled swing. At every output, for a
rising and a falling A and at both corners, OpenSTA's arrival must lie
within 5 % of ngspice's. The row path_error holds the outputs that drive a
zt_buf_1 input (Y1, YN1, Y2 and YN2), and the row path_term_error those of
xb3, which drive the 50 Ω legs of zt_term50_1.

The arrivals below were written by ``python3 benches/path_check.py --doc``
from its own runs at both corners on the committed Liberty.

.. Path-check table begins: written by python3 benches/path_check.py --doc; do not edit.

======  ====  ======  ===========  ============  ============  =========
Corner  A     Output  Load         ngspice (ps)  OpenSTA (ps)  Error (%)
======  ====  ======  ===========  ============  ============  =========
tt      rise  Y1      zt_buf_1             4.94          4.86       -1.7
tt      rise  YN1     zt_buf_1             5.57          5.51       -1.0
tt      rise  Y2      zt_buf_1            10.04         10.04       +0.0
tt      rise  YN2     zt_buf_1            10.90         10.67       -2.1
tt      rise  Y3      zt_term50_1         14.32         15.26       +6.6
tt      rise  YN3     zt_term50_1         15.33         15.90       +3.7
tt      fall  Y1      zt_buf_1             5.45          5.40       -0.8
tt      fall  YN1     zt_buf_1             5.11          5.00       -2.3
tt      fall  Y2      zt_buf_1            10.70         10.44       -2.4
tt      fall  YN2     zt_buf_1            10.10          9.99       -1.1
tt      fall  Y3      zt_term50_1         15.09         15.53       +2.9
tt      fall  YN3     zt_term50_1         14.22         15.11       +6.3
slow    rise  Y1      zt_buf_1             6.25          6.17       -1.4
slow    rise  YN1     zt_buf_1             7.07          6.98       -1.3
slow    rise  Y2      zt_buf_1            13.03         13.00       -0.3
slow    rise  YN2     zt_buf_1            13.94         13.76       -1.3
slow    rise  Y3      zt_term50_1         18.69         19.84       +6.1
slow    rise  YN3     zt_term50_1         19.72         20.62       +4.6
slow    fall  Y1      zt_buf_1             6.93          6.86       -1.1
slow    fall  YN1     zt_buf_1             6.41          6.29       -1.9
slow    fall  Y2      zt_buf_1            13.70         13.51       -1.4
slow    fall  YN2     zt_buf_1            13.09         12.95       -1.1
slow    fall  Y3      zt_term50_1         19.44         20.22       +4.0
slow    fall  YN3     zt_term50_1         18.60         19.69       +5.9
======  ====  ======  ===========  ============  ============  =========

.. Path-check table ends.

The stage into zt_term50_1 is timed slow. Its 50 Ω legs give 2.4 mA ×
50 Ω of swing and a shorter time constant than the 125 Ω input that the
tables hold, and a Liberty table of zt_buf_1 cannot state a load
resistance. The row path_term_error is therefore open, and a cell that
drives the termination needs tables at that load.

The measurement is compared with the Liberty at one point by
``tests/test_pathcheck.py``. The first stage is driven exactly as in the
characterisation, so its ngspice delay and transition at tt, on both edges,
must lie within 10 % of the tables at 6 ps and the pin capacitance of A.
Rising and falling transitions differ by about a factor of 2, so a swapped
edge fails this comparison.

4.6  Liberty Attributes
-----------------------

The Liberty states the limits of its tables, both inputs of the pair and
the bias rail as listed below.

=====================  ==================  ==============================================
Attribute              Pins                Value
=====================  ==================  ==============================================
max_transition         A, AN, Y, YN        largest input transition of the tables
max_capacitance        Y, YN               largest load of the tables
arcs from AN           Y, YN               tables of the arcs from A, opposite sense
pg_pin VBIAS           every cell          pg_type internal_power
voltage_map VBIAS      library             VBIAS of the extracted zt_bias_1 at the corner
cell_leakage_power     zt_bias_1           VCC current of the cell alone times vdd
=====================  ==================  ==============================================

max_transition is the largest input transition of the tables and
max_capacitance their largest load, so that OpenSTA reports a load or a
transition past the tables instead of extrapolating. The output limit is
the input-transition index rather than the largest output transition in
the tables, because every cell on a net reads its slew on that
axis. An output within max_capacitance, driven within max_transition,
stays below 29 ps, so a limit there would only repeat max_capacitance. The
load is the total capacitance on Y or YN as the timer counts it.

The arcs from AN carry the tables of the arcs from A with the opposite
sense. The characteriser drives A and AN with complementary edges of equal
transition, so a falling AN is the run of a rising A. The functions are
written as Y = A & !AN and YN = !A | AN, which equal A and !A on every
legal input and give AN its sense. The timer then takes the later input of
the pair (section 4.5). The sign-off arcs check simulates the AN arcs on
their own at both corners.

VBIAS is a static rail, so it is a pg_pin, driven by zt_bias_1 (direction
output) and read by zt_buf_1 and zt_term50_1 (direction input). OpenSTA
3.1.0 seeds the output of a cell with no inputs with the default input
activity, and charges it switching power even where the pin's function is
the constant 1 or set_case_analysis holds it at 1. With VBIAS as a signal
pin, report_power gave zt_bias_1 milliwatts of switching power at the
default input activity. As a pg_pin it carries none, and the
bias cell's own power is its cell_leakage_power. tests/test_views.py runs
these checks in OpenSTA.

4.7  Verilog Model
------------------

The Verilog models in verilog/ are written from lib/zatrim_tt.lib. In
zt_buf_1, Y and YN follow one state taken from the pair A and AN, as
listed below.

================  ================  =========  =========
A                 AN                Y          YN
================  ================  =========  =========
1                 0                 1          0
0                 1                 0          1
equal to AN       equal to A        held       held
x or z            any               x          x
any               x or z            x          x
================  ================  =========  =========

A skewed input edge therefore switches the outputs once, when A and AN
differ again, and Y and YN switch at the same time, so they never read the
same value. The delay of each edge is the mean of the two single-ended
delays, interpolated in the tables at an input transition of 6 ps (about a
zt_buf_1 output transition) and at a fanout of one, the pin capacitance of
a zt_buf_1 input A. Where the mean lies outside a table that it stands for,
it is moved to that table's nearest entry. The paths from A and from AN
carry the same delays. Icarus Verilog applies them with ``-gspecify``.

zt_bias_1 drives VBIAS to 1. zt_buf_1 and zt_term50_1 read neither VBIAS
nor their supplies, so they work with VBIAS at z, as in the sign-off logic
check. zt_term50_1 has no logic.

5  Bias Generator zt_bias_1
===========================

5.1  Circuit
------------

The replica QR has one emitter and is degenerated by RR1 to RR3, three
copies of the buffer's RT in series, so it runs the current density and the
emitter drop of a tail source with three emitters. Its current comes from
VCC by two chains of rppd segments. RREF feeds the diode QD, which sits on
QR, and RX feeds QR's collector directly. The follower QF, whose base is on
the top of QD, copies the base voltage of QR onto VBIAS. QF has two emitters
and QD one, and QD carries only the RREF share of the current, so both run
nearly the same current density and VBIAS equals the replica's base voltage.
RPD pulls VBIAS down and sets the follower current. QF returns its collector
to VCC through RC, which holds its VCE near 1 V.

The current of a single reference resistor into QD is (vdd − 2 VBE) /
(RREF + 3 RT), which moves by about 15 % over 4.94 V to 5.46 V. The RX share
sees one VBE less of fixed drop, so the replica current moves by less with
the supply. Its share of the temperature rise is smaller too, and the
segments make up for that. Each segment is 1.175 µm long, as the buffer's
input resistor RA is, so the 35 Ω·µm contact resistance at each end is the
same share of a segment as of RA. The contact resistance does not move with
the resistor corner and falls with temperature, so the chains lose less
current at the wcs corner and at 125 °C than a long resistor does. Because
the chains and the input loads of the buffers are then the same rppd in
the same proportions, the buffer swing I·R follows the supply and VBE and
neither the sheet nor the contact resistance. The circuit has no second
stable state and needs no start-up circuit. Every device is held to the
headroom rules of section 2 together with the buffers it feeds.

The ports are listed below.

=======  =========  =================================================
Port     Direction  Function
=======  =========  =================================================
VBIAS    output     tail bias rail, on the VBIAS track
VCC      supply     top rail, system ground
VEE      supply     bottom rail, −5.2 V
=======  =========  =================================================

The devices are sized as follows. The circuit is described once in
zatrim/bias.py, which writes the schematic and gives the layout its chains.

==========  ========  ============================================
Device      Type      Size
==========  ========  ============================================
RREF1–13    rppd      13 segments in series, w 1 µm, l 1.175 µm
RX1–19      rppd      19 segments in series, w 1 µm, l 1.175 µm
QD, QR      npn13G2   Nx 1
RR1–RR3     rppd      w 2.5 µm, l 5.35 µm
QF          npn13G2   Nx 2
RC          rppd      w 1.5 µm, l 13.5 µm
RPD         rppd      w 1.5 µm, l 16.5 µm
==========  ========  ============================================

The cell is 68 sites (32.64 µm) wide. The segments fill a field of slots
right of RC, in columns of up to nine, and each joint is a Metal1 bridge
between two heads. The chain ends reach QD and QR on Metal3.

5.2  DC Bench
-------------

The bench bias_dc stands in for the logic check, because the cell has no
logic. It runs the cell alone under a load current swept in steps of one
zt_buf_1 tail at the process specification's lowest β of 300 (three replica
units divided by 300), and a second copy of the cell feeding a row of ten
zt_buf_1 cells in a chain. The figures and their limits are listed below.

=================  =====================================================  ===============
Figure             Definition                                             Limit
=================  =====================================================  ===============
vbias_v            VBIAS with no load                                     2.20 V to 2.60 V
replica_ma         collector current of QR per emitter                    0.70 mA to 0.90 mA
load_shift_mv      VBIAS change from no load to ten tail loads at β 300   ≤ 15 mV
pushed             ports of the ten-cell row, and the bias cell's own      0
                   port, whose current is not drawn from the bias cell
cells_fed          tail loads at β 300 up to which every step keeps the   ≥ 10
                   VBIAS change within 15 mV and QF within 0.3 V to
                   1.6 V of VCE and 3.8 V of VCB
=================  =====================================================  ===============

The limits of vbias_v and replica_ma hold at both corners with vdd at 4.94 V
and 5.46 V. The other three hold at both corners, at −40 °C and 125 °C, and
with vdd at 4.94 V and 5.46 V. The sweep ends at 64 tails, so a cells_fed
of 64 means at least 64. A re-extraction moves VBIAS and QR by a few mV and
µA, so a design with less than about 10 mV or 10 µA to an edge of either
window is not accepted.

.. Bias tables begin: written by python3 benches/bias_table.py; do not edit.

The sign-off run on the extracted netlists gave the values below at the
conditions of the window rows. Each distance is to the floor or to the
ceiling of the row's window, in mV for VBIAS and µA for QR.

=============  =========  ========  ==========  =======  ========  ==========
Condition      VBIAS (V)  to floor  to ceiling  QR (mA)  to floor  to ceiling
=============  =========  ========  ==========  =======  ========  ==========
tt vdd=4.94       2.2182      18.2       381.8   0.7706      70.6       129.4
tt vdd=5.46       2.4209     220.9       179.1   0.8803     180.3        19.7
slow vdd=4.94     2.2167      16.7       383.3   0.7233      23.3       176.7
slow vdd=5.46     2.4232     223.2       176.8   0.8226     122.6        77.4
=============  =========  ========  ==========  =======  ========  ==========

The least distance to each edge of the two windows is listed below.

======  =======  ==============  =============
Figure  Edge     Least distance  Condition
======  =======  ==============  =============
VBIAS   2.20 V          16.7 mV  slow vdd=4.94
VBIAS   2.60 V         176.8 mV  slow vdd=5.46
QR      0.70 mA         23.3 µA  slow vdd=4.94
QR      0.90 mA         19.7 µA  tt vdd=5.46
======  =======  ==============  =============

The load rows run at −40 °C and 125 °C as well, with the values below.

======================  ==========  =========
Condition               Shift (mV)  Cells fed
======================  ==========  =========
tt temp=-40 vdd=4.94          3.79         34
tt temp=-40 vdd=5.46          4.17         36
tt temp=125 vdd=4.94          5.67         27
tt temp=125 vdd=5.46          6.13         24
slow temp=-40 vdd=4.94        3.98         32
slow temp=-40 vdd=5.46        4.39         34
slow temp=125 vdd=4.94        5.91         25
slow temp=125 vdd=5.46        6.40         23
======================  ==========  =========

.. Bias tables end.

One bias cell is stated to feed ten cells on a row, each counted as one
zt_buf_1 tail. Every port of the ten-cell row draws current from the bias
cell at every condition. At every condition the range of cells fed ends
where VBIAS has moved by 15 mV, or, when cold, where QF comes to its VCE
floor.

6  Termination zt_term50_1
==========================

zt_term50_1 ends a current-mode line. It holds two 50 Ω rppd resistors
from the input pair to VCC, on the row template, and its A and AN pins are
drawn for 8 mA each (Metal2 widened to 4.32 µm beside the 1.44 µm pin
shape, with 147 Via1 cuts from the resistor plate). The cell is 34 sites
(16.32 µm) wide.

The ports are listed below.

=======  =========  =================================================
Port     Direction  Function
=======  =========  =================================================
A, AN    input      current-mode pair, each through 50 Ω to VCC
VBIAS    input      the template's bias track, not used in the cell
VCC      supply     top rail
VEE      supply     bottom rail, rppd body
=======  =========  =================================================

Each leg is an rppd of w 10 µm and l 1.59 µm. At the kit's 260 Ω/sq with
35 Ω·µm of contact resistance at each end it is 48.3 Ω, and the wiring of
the drawn cell adds a little at the ports.

The benches term_dc and term_load stand in for the logic check. term_dc
forces 2.4 mA into each leg of the extracted cell from VCC with the
cornerRES section of the sign-off corner replaced in turn by res_bcs,
res_typ and res_wcs, so each leg is measured at both resistor extremes at
the temperatures of both corners. term_load drives the cell with a
zt_buf_1 on its zt_bias_1 in both input states. The rows are listed below,
and their values in the sign-off run are given in section 9.

================  ==============================================  ============
Row               Figure                                          Limit
================  ==============================================  ============
term_resistance   resistance of each leg, every cornerRES         44 Ω to 56 Ω
                  section, both corners
term_mismatch     difference of the two legs over their mean      ≤ 1 %
term_density      leg current per µm of rppd width, −40 °C and    ≤ 1.2 mA/µm
                  125 °C, 4.94 V and 5.46 V, both corners
================  ==============================================  ============

The mismatch row holds the systematic difference of the drawn legs. Random
mismatch of the rppd is not simulated.

7  Extraction
=============

Every cell is characterised on the netlist that ``signoff extract`` writes
from its layout with Magic. The current-mode cells are extracted with wire
resistance (``parasitics = "rc"``), because a few ohms in a resistor foot or
an emitter wire matter at 5 ps. Magic adds no resistance to the wires that
reach an npn13G2 terminal, so the wiring at the collector, base and emitter
of each device is modelled by its capacitance alone.

8  Rules of the Delay and the Selector
=====================================

8.1  Programmable Delay zt_pdly_1
---------------------------------

Each weight source of the interpolator reaches its degeneration resistor
through an sg13_hv_nmos cascode above an sg13_lv_nmos switch at VEE. An off
switch carries only leakage, so the npn13G2 above it follows VBIAS and lifts
the drain. Without a cascode the drain of an off thin-oxide switch rises past
its 1.32 V rating (section 8.3). The cascode gate sits
on VCAS, made by an rppd divider on VBIAS inside the cell, and VCAS does not
depend on VDD, so the stack stays split when VDD is absent. The cascode is a
thick-oxide device because a thin one conducts above 1.32 V for tens of
picoseconds while its drain discharges after a code step. N, the unit size
and the tail current are chosen with the headroom rules over every code at
−40 °C.

The circuit, its sizing, its layout and its runs are given in *zatrim
Programmable Delay*. The largest step of zt_pdly_1 is held at both
corners by the row pdly_largest_step (section 9), whose limit is the step
whose half-step residual costs at most 0.5 bit of an ideal 8-bit converter
at 120 GS/s at every output frequency (*Trim-Step Study*, section 5). That
study recommends N = 6 with one zt_buf_1 stage as the tap spacing, or N = 5
with the shorter tap spacing that it states.

8.2  Clocked Selector zt_sel21_1
--------------------------------

A tail on VBIAS has its emitter about 1.4 V above VEE, which leaves the
selector's tail no room below its transadmittance stages when cold. The
selector's tails therefore run from a level VSB made inside the cell: an
rppd resistor from VCC feeds a diode-connected npn13G2 with about 0.7 V of
rppd degeneration, and a follower, whose collector returns to VCC through a
resistor, supplies the base currents and drives VSB. The selector draws no
current from VBIAS. Its headroom is run on its schematic before its layout
is drawn.

8.3  Runs Behind These Rules
----------------------------

The shortest runs that show each rule is needed are made by
``python3 benches/review_cases.py`` with gmin of 1e-12, with VBIAS from the
zt_bias_1 schematic. Their results are listed below.

.. Review cases begin: written by python3 benches/review_cases.py --doc; do not edit.

======================================================  ====================  =========================================================
Case                                                    Condition             Result
======================================================  ====================  =========================================================
Off weight switch, no cascode                           tt, 27 °C, 5.2 V      switch VDS 1.888 V
Off weight switch, hv cascode at 1.1 V                  tt, 27 °C, 5.2 V      switch VDS 0.728 V, cascode VDS 1.193 V
Selector tail on VBIAS                                  slow, −40 °C, 4.94 V  tail VCE 0.094 V, 1.32 mA of 1.6 mA
Selector tail on VBIAS                                  tt, 27 °C, 5.2 V      tail VCE 0.189 V, 1.65 mA of 1.6 mA
Buffer tail with its collector 0.1 V above its emitter  slow, −40 °C, 4.94 V  VCE 0.118 V, margin 1481.9 mV, fails only the 0.3 V floor
======================================================  ====================  =========================================================

.. Review cases end.

9  Specification Rows
=====================

The rows of the sign-off configuration must each be met at both corners
on the extracted netlists, with the extracted zt_bias_1 in the fixture.
Each row's limit is stated once, in the configuration, and the table below
is written from it.

.. Specification rows begin: written by python3 benches/spec_rows.py; do not edit.

Every row of the sign-off configuration, the locked headroom rows
included, is listed below with its limit and the least and greatest
value of the last sign-off run over the row's conditions, on the
extracted netlists. A row that is not met or not built stands in
signoff/pending with its reason, except a stretch row, which gates
nothing.

===================  ============================================================================================================  =============  ===================  ===============
Row                  Figure                                                                                                        Limit          Sign-off run         State
===================  ============================================================================================================  =============  ===================  ===============
headroom_margin      worst device margin to VCB 3.8 V, reverse VEB 1.0 V and conducting VCE 1.6 V                                  ≥ 0 mV         125.6 to 366.9       met
headroom_reversal    devices whose base current has reversed by more than 1 nA                                                     ≤ 0 devices    0                    met
headroom_saturation  least collector-emitter voltage of any conducting device                                                      ≥ 300 mV       577.1 to 893.9       met
headroom_mos         worst MOS margin to 1.32 V thin oxide and 3.63 V thick oxide, every code, VDD present and absent, code steps  ≥ 0 mV         120 to 240           met
headroom_source      current sources above 1.2 mA per emitter                                                                      ≤ 0 devices    0                    met
headroom_rail        VBIAS ports whose current is not drawn from the bias cell                                                     ≤ 0 ports      0                    met
buf_swing            single-ended swing at the fanout-of-one load                                                                  ≥ 250 mV       291.8 to 313.1       met
buf_max_rate         highest toggle rate with 0.7 of the low-rate swing                                                            ≥ 50 GHz       78.43 to 104.9       met
buf_rate_crosscheck  maximum toggle rate over the AC bandwidth, 1.327 for a single pole, within a factor of 1.5                    0.885 to 1.99  1.362 to 1.456       met
buf_delay            differential delay, 50 % crossings                                                                            ≤ 10 ps        4.946 to 6.468       met
buf_power            supply power of one buffer                                                                                    ≤ 60 mW        41.88 to 50.45       met
bias_vbias           VBIAS above VEE                                                                                               2.2 to 2.6 V   2.217 to 2.423       met
bias_replica         replica current per unit emitter                                                                              0.7 to 0.9 mA  0.7233 to 0.8803     met
bias_load_shift      VBIAS change from no load to the stated tail loads at the lowest beta                                         ≤ 15 mV        3.79 to 6.4          met
bias_rail_sign       cases in which the rail pushes current into the bias cell                                                     ≤ 0 cases      0                    met
bias_fanout          cells fed by one bias cell                                                                                    ≥ 10 cells     23 to 36             met
term_resistance      resistance of each leg at res_bcs, res_typ and res_wcs                                                        44 to 56 ohm   45.48 to 54.11       met
term_mismatch        difference between the two legs over their mean, worst cornerRES section                                      ≤ 1 %          0.0236 to 0.024      met
term_density         current per um of rppd width in each leg, driven by a zt_buf_1 tail                                           ≤ 1.2 mA/um    4.853e-06 to 0.2687  met
path_error           OpenSTA arrival against ngspice through a chain of zt_buf_1, at the outputs that drive a zt_buf_1             ≤ 5 %          1.946 to 2.466       met
path_term_error      the same at the last stage, whose outputs drive zt_term50_1                                                   ≤ 5 %          6.116 to 6.577       missed, pending
pdly_monotonic       codes whose delay does not exceed the code below                                                              ≤ 0 codes      0 to 3               missed, pending
pdly_largest_step    largest step between neighbouring codes, either edge                                                          ≤ 300 fs       140.6 to 159.8       met
pdly_nonlinearity    worst step nonlinearity, reported per code                                                                    ≤ 1 LSB        0.8586 to 1.125      missed, stretch
dec_unpowered        tail switches on with VDD at VEE or EN low                                                                    ≤ 0 switches                        not built
wiring_current       current-mode nets above the metal or cut current limit                                                        ≤ 0 nets       0                    met
rail_drop_vee        VEE drop between the bias cell and any tail                                                                   ≤ 15 mV                             not built
rail_drop_vbias      VBIAS track drop along the row                                                                                ≤ 15 mV                             not built
demo_error           output timing error at the best code over that at code 0                                                      ≤ 0.5                               not built
===================  ============================================================================================================  =============  ===================  ===============

.. Specification rows end.

A drop at the 15 mV limit of the wiring rows costs about 1 % of tail current against the 1.4 V of degeneration.
The headroom rows of section 2 are the locked specification's own, and
headroom_source and headroom_rail hold the last two rules of its table over
the same grid. The bias rows are described in section 5.2.

10  Run Time
============

CI must end within 60 minutes on two cores, and the time of ``.ci/run`` is
measured on two cores with every change that adds simulation. The extracted
zt_pdly_1 takes most of it, because each edge of its code sweep starts from
an operating point that needs gmin stepping. The headroom section reaches
its codes by a dc sweep instead (*zatrim Programmable Delay*, section 4).

.. Run-time tables begin: written by python3 benches/run_time.py; do not edit.

The times below are those of one run of ``.ci/run`` on a clean clone
with an empty HOME, held to 2 cores by taskset. They are wall
times in seconds.

======================  ========
Step                    Time (s)
======================  ========
netlists                       2
layout zt_buf_1                4
extraction zt_buf_1            2
layout zt_bias_1               3
extraction zt_bias_1           2
layout zt_term50_1             3
extraction zt_term50_1         2
layout zt_pdly_1               4
extraction zt_pdly_1          32
characterisation              17
block                         12
make all                       0
make test                    113
signoff run                 2298
whole run                   2500
======================  ========

The sign-off command runs its checks side by side, so their times
overlap and add up to more than the sign-off step. Each check's own
time is listed below.

========  ========
Check     Time (s)
========  ========
spec          2274
logic         1142
arcs           307
routed         133
drc            129
lvs            119
pex            119
abutment       115
faults          23
lef              4
liberty          3
original         3
rebuilt          0
lock             0
goals            0
========  ========

Each bench of the spec check runs once for each corner and point. Its
time is the sum of its runs, each from the start of its simulation
or command to the end of its log, since report.json gives no bench
times. The sign-off command runs several at once on the two cores,
so these are wall times under that load, not the time of a run alone.

==========  ====  =======  ===========  ======================
Bench       Runs  Sum (s)  Longest (s)  Longest run
==========  ====  =======  ===========  ======================
pdly_codes     2     1981         1096  slow
headroom       8     1566          392  tt_temp_-40_vdd_5.46
bias_dc       12     1070          140  slow_temp_125_vdd_5.46
buf_rate       2      328          178  slow
buf_tran       2       78           47  tt
wiring         8       19            3  tt_temp_125_vdd_4.94
term_load      8       14            4  tt_temp_125_vdd_4.94
path           2        3            2  slow
term_dc        2        2            1  slow
==========  ====  =======  ===========  ======================

.. Run-time tables end.
