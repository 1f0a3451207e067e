=============
Design Review
=============

1  Findings
===========

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Findings 13 to 19 come from two later readings
of the changed plan and specification, each checked by the shortest run
that shows it. Findings 20 to 26 of the third review are taken up with the
repairs that they name. Finding 27 comes from the code sweep of the drawn
zt_pdly_1 on its extracted netlist, and finding 28 from a reading of the
documents. Each finding below gives the failing case, its severity, the fix
or the reason for none, and the test or run that covers it. Where nothing
covers a finding yet, the row names its pending row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Current sources with their collectors near VCC sat at VCE 1.9 V to
       3.1 V, their base currents reversed above about 2.1 V, and a row of
       ten buffers pushed 0.6 mA to 1 mA into VBIAS, so tail currents ran
       70 % to 127 % high.
     - serious
     - Every device obeys VCE ≤ 1.6 V while conducting, VCB ≤ 3.8 V and a
       forward base current. zt_buf_1 pulls its followers down with rppd
       resistors, so its only VBIAS load is the tail base.
     - The sign-off bench headroom on the extracted zt_bias_1 and zt_buf_1
       at both corners, −40 °C and 125 °C, 4.94 V and 5.46 V: rows
       headroom_margin, headroom_reversal and headroom_rail pass, with the
       margins of the sign-off run in *zatrim Cell Specification*, section
       9. The row bias_rail_sign runs one bias cell with ten buffers.
   * - 2
     - The off switch half and the on common-base device span three VBE,
       2.92 V to 2.99 V at −40 °C, above 2 × 1.4 V.
     - serious
     - The binding limit is the model's vce_max of 1.6 V with a forward
       base current, and the supply is −5.2 V. VCB is set 0.73 VBE below
       VCC, which kept the off switch half at 1.47 V or less and its base
       current forward at −40 °C in a schematic trial.
     - The headroom bench, as for finding 1.
   * - 3
     - The selector did not fit a −4.0 V supply: with two clock follower
       pairs its tail had 0.36 V at −40 °C wcs.
     - serious
     - One supply of −5.2 V ±5 %, and one clock follower pair with a
       resistive shift in zt_sel21_1.
     - Pending: zt_sel21_1 is not drawn (zatrim:lvs:zt_sel21_1 and its
       other rows); its devices join the headroom rows.
   * - 4
     - An output pair carries its whole tail current; a 0.27 µm Metal2 pin
       carries 0.6 mA and a via 0.4 mA.
     - serious
     - Current-mode pins are 1.44 µm wide on Metal2 (2.88 mA), and the
       buffer's high-current wires and via arrays were drawn for their
       currents at 0.4 mA a cut.
     - Template in *zatrim Cell Specification*, section 3. The row
       wiring_current (bench ``benches/wiring.py``, section 3.4) holds
       every drawn wire and cut array to the current through it, over
       both corners, −40 °C to 125 °C and 4.94 V to 5.46 V, and no net is
       over its limit. The least margin at each condition is tabled there
       by the bench's script. Its first run flagged twelve nets, which
       were widened.
   * - 5
     - A numpy trial put the trim-step limit near 45 fs to 68 fs, below the
       steps of a 31-step interpolator; its clock windows were not centred
       on the DAC holds.
     - serious as reported, corrected
     - The study runs before the interpolator is designed, with centred
       windows and band-limited DAC outputs, and sets the step limit.
     - *Trim-Step Study* (``python3 benches/study.py``), whose loss at
       0.5 ps and 1 ps with centred windows is compared there with the
       paper's, sets the limit of the row pdly_largest_step. The row runs
       on the extracted zt_pdly_1 at both corners (*zatrim Programmable
       Delay Code Sweep*).
   * - 6
     - A TopMetal1 stripe, a thin via stack and a 0.5 µm VBIAS track
       dropped 6 mV to 54 mV against 0.25 V of degeneration, moving tail
       currents by 4 % to 17 %.
     - serious
     - 1.4 V of degeneration (RT drops 1.4 V at tt), a 2.40 µm VBIAS
       track, TopMetal2 straps every 50 µm, and a stated fanout per bias
       cell.
     - The row bias_fanout (ten tails at β 300 stated, and the cells fed
       at each condition in *zatrim Cell Specification*, section 5.2). The row wiring_current
       judges the wires that leave the VBIAS track and the rails in each
       cell (*zatrim Cell Specification*, section 3.4). The rail bodies and
       their drops wait for the routed block: pending
       zatrim:spec:rail_drop_vee and zatrim:spec:rail_drop_vbias.
   * - 7
     - A fixed VBIAS ran the slow corner 11 % to 19 % high in tail current.
     - moderate
     - The extracted zt_bias_1 is in zt_buf_1's fixture, with VBIAS left
       open. The headroom bench, the schematic runs and the review cases
       take VBIAS from zt_bias_1 too.
     - The fixture of zt_buf_1 in the sign-off configuration, compared
       with its generator by ``tests/test_headroom.py``. The buffer rows
       that use it are pending: zatrim:spec:buf_swing and the others.
   * - 8
     - Without stated levels the decoder's CMOS pins are driven and judged
       against the 5.2 V supply.
     - moderate
     - Those pins get levels of 0 and vlogic, and VDD gets bias vlogic.
     - Pending: zatrim:logic:zt_dec_1* and zatrim:logic:zt_pdly_1*.
   * - 9
     - With VDD at ground and VEE up, the decoder's lv devices see 5 V and
       no clock passes.
     - moderate
     - VDD is derived from VEE, stays within VEE + 1.32 V, and EN is held
       low until VDD is valid.
     - Pending: zatrim:spec:dec_unpowered.
   * - 10
     - A tail at 2.16 mA per emitter and VCE 0.5 V is at 144 % of the
       PCell's collector-current limit.
     - moderate
     - Current sources run at ≤ 1.2 mA per emitter. QT has three emitters
       at 0.8 mA each.
     - The headroom bench prints current per emitter, and the row
       headroom_source holds every source at or below 1.2 mA per emitter.
   * - 11
     - Holding both the on switch and the on common-base device below
       1.4 V left a 60 mV window for the common-base base level.
     - moderate
     - The limit is 1.6 V, and VCB is made in the cell from VCC by the
       divider RB1 and RB2.
     - The headroom bench, row headroom_margin.
   * - 12
     - The tap-spacing rule rejected an interpolator that stayed monotonic
       at twice its edge time.
     - moderate
     - The rule is removed; monotonicity and the largest step are judged
       by benches.
     - The rows pdly_monotonic and pdly_largest_step on the bench
       pdly_codes, over every code on the extracted zt_pdly_1 at tt and
       slow (*zatrim Programmable Delay Code Sweep*). The extracted cell
       reverses at its top codes (finding 27): pending
       zatrim:spec:pdly_monotonic.
   * - 13
     - With a weight switch of zt_pdly_1 off, the npn13G2 above it follows
       VBIAS and lifts the drain of the thin-oxide switch to 1.881 V at tt
       and 27 °C, past its 1.32 V rating, while logic and delay still pass.
     - serious
     - An sg13_hv_nmos cascode above each switch, its gate on VCAS from an
       rppd divider on VBIAS. In the same run the cascode held the switch
       at 0.727 V and took 1.185 V itself.
     - ``benches/review_cases.py``, case 1. The locked row headroom_mos
       holds every MOS device of the extracted zt_pdly_1 over every code,
       with VDD absent and through code steps (*zatrim Programmable Delay*,
       section 4).
   * - 14
     - A selector tail on VBIAS below the selector's stack kept 0.108 V of
       VCE and 1.32 mA of 1.6 mA at slow, −40 °C and 4.94 V. At tt, 27 °C
       and 5.2 V it kept 0.197 V.
     - serious
     - The selector's tails run from a level VSB made in the cell with about
       0.7 V of degeneration (*zatrim Cell Specification*, section 8.2).
     - ``benches/review_cases.py``, case 2. The selector is not drawn:
       pending zatrim:lvs:zt_sel21_1 and its other rows.
   * - 15
     - Every headroom row was an upper limit or a sign, so a tail starved to
       0.087 V at slow, −40 °C and 4.94 V passed with a margin of 1512.7 mV
       and no reversed base current.
     - serious
     - The headroom check reports the least VCE of every conducting device,
       and the locked row headroom_saturation holds it at or above 0.3 V.
       The margin also takes the reverse emitter-base limit of 1.0 V.
     - ``benches/review_cases.py``, case 3, where the floor fails the
       starved tail. Tests at 299 mV and 301 mV, and at 0.99 V and 1.01 V of
       reverse VEB, in ``tests/test_headroom.py``. The row
       headroom_saturation passes in the sign-off run.
   * - 16
     - Feeding the selector's bias diode from a VBIAS source put two sinks
       on one node, which collapsed the selector's currents and loaded
       VBIAS.
     - serious
     - The diode is fed from VCC through an rppd resistor, with a follower
       whose collector returns to VCC through a resistor.
     - The selector is not drawn: pending zatrim:lvs:zt_sel21_1 and its
       other rows. Its DC bench comes with its schematic.
   * - 17
     - A 5-bit weight unit of 77 µA runs far below the replica's density,
       so its emitter sits higher and its VCE fell to 0.284 V when cold with
       1.5 V of degeneration.
     - serious
     - Every VBIAS tail has about 1.4 V of degeneration. RT of zt_buf_1 is
       now w 2.5 µm, l 5.35 µm. With zt_bias_1 its tail keeps 0.717 V at
       slow, −40 °C and 4.94 V.
     - The headroom bench, row headroom_saturation, for zt_buf_1 and
       zt_bias_1, and over every code for the weight bank of the extracted
       zt_pdly_1 (*zatrim Programmable Delay*, section 4).
   * - 18
     - The idle pair of the interpolator shows reverse base currents of
       picoamperes whose sign gmin decides, which would fail a correct
       cell at every corner.
     - moderate
     - A reversal counts only above 1 nA out of the base, and every bench
       states its gmin.
     - Tests at 0.9 nA and 1.1 nA in ``tests/test_headroom.py``. The idle
       pair of zt_pdly_1 is in the row headroom_reversal at every code, and
       the MOS row runs at gmin 1e-12 and 1e-15 (*zatrim Programmable
       Delay*, section 4).
   * - 19
     - A thin-oxide cascode conducts above 1.32 V for 13 ps to 0.54 ns after
       a code step, while its drain discharges, which no DC row sees.
     - moderate
     - The cascode is an sg13_hv_nmos (*zatrim Cell Specification*, section
       8.1).
     - The code-step transient of the row headroom_mos: codes 31, 32, 31,
       0, 63, 0 with 50 ps and 5 ns gate edges, at −40 °C and 125 °C, on
       the extracted zt_pdly_1 (*zatrim Programmable Delay*, section 4).
   * - 20
     - OpenSTA timed the middle stage of an extracted chain of zt_buf_1
       10 % to 15 % slow against ngspice, because the tables held a whole
       fanout-of-one buffer in their fixture and the timer added the next
       input's pin capacitance on top.
     - serious
     - The table fixture holds only the next cell's input resistors, and
       AN has arcs of its own, so the timer takes the later input of a
       skewed pair (*zatrim Cell Specification*, sections 4.3 to 4.5).
     - The rows path_error and path_term_error on the extracted chain at tt
       and slow. The stage into zt_term50_1 stays outside the limit:
       pending zatrim:spec:path_term_error.
   * - 21
     - The extracted zt_bias_1 left VBIAS at 2.189 V at slow, 125 °C and
       4.94 V, under the 2.20 V floor, with the replica 10 µA above its
       floor there and 17 µA below its ceiling at tt and 5.46 V, because the
       reference current followed the supply by about 15 %.
     - moderate
     - The reference splits into RREF through the diode QD and RX straight
       into the replica, which follows the supply less, and both chains are
       made of segments as long as the buffer's input resistor, so their
       contact share matches the loads and the current loses less at wcs
       and at 125 °C. QF has two emitters to run QD's density. The windows
       are unchanged (*zatrim Cell Specification*, section 5).
     - The rows bias_vbias and bias_replica on the extracted cell at both
       corners and both supplies. The least distance to each edge of both
       windows is tabled by the bias bench's script in section 5.2. The
       hand check in tests/test_biasdc.py computes the replica current from
       both chains.
   * - 22
     - Eight mismatch samples of the six-bit schematic bent the code curve:
       in one the rising steps fell from 78 fs to 10.5 fs and the falling
       steps rose from 57 fs to 165 fs, and the worst nonlinearity reached
       1.5 LSB. A row sampled only at carries misses the ends.
     - serious
     - Mismatch rows sweep every code and are judged at three sigma about
       the mean; a failing cell is changed, not the rows.
     - Not yet built: the sampled rows come with the issue on zt_pdly_1 over
       mismatch and duty cycle.
   * - 23
     - A duty-cycle error of about 17 fs costs half a bit at 120 GS/s, and
       the extracted zt_buf_1 already differs by 77 fs between its edges
       without self-heating, and the interpolator by up to 1.04 ps over
       mismatch.
     - serious
     - Every current-mode cell tables its duty-cycle distortion without and
       with mismatch, the study states the limit, and a duty-cycle trim
       cell joins the first release after the selector.
     - Not yet built: the duty-cycle bench comes with the issue on
       zt_pdly_1 over mismatch and duty cycle.
   * - 24
     - The planned interpolator headroom, sweeps, mismatch samples, faults
       and a routed block added up to about 81 CPU-minutes before
       extraction, against 120 on two cores.
     - serious
     - Each change that adds simulation is timed on two cores, and the
       times stand in a table of the specification. The headroom deck runs
       one operating point per code and the second gmin only at the code
       extremes.
     - The run-time tables of *zatrim Cell Specification*, section 10,
       written from each timed run of CI on two cores.
   * - 25
     - signoff's routed check needs every row cell as drawn, but the plan
       built zt_demo six steps after its cells, so the check stood failing
       in between.
     - moderate
     - zt_demo is built right after the repairs, from the four central
       cells, and every later row cell joins it in the change that draws it.
     - signoff's routed check on zt_demo in every CI run (*zatrim Routed
       Block zt_demo*, section 5). The undrawn row cells stand in pending
       under zatrim:routed:CELL until the change that draws each one.
   * - 26
     - Each zt_pdly_1 draws 26 µA to 29 µA from VBIAS for its VCAS divider,
       more than a buffer's base current at β of 1200, and the plan counted
       only base currents on the track.
     - moderate
     - The VBIAS drop counts every DC load on the track from the operating
       point.
     - Not yet built: pending zatrim:spec:rail_drop_vbias, taken by the
       issue on the rail drop of zt_demo.
   * - 27
     - The code sweep of the extracted zt_pdly_1 at tt: the steps fall from
       the bottom codes to the top, and the delay no longer grows over the
       last codes (*zatrim Programmable Delay Code Sweep*). With a few units
       left on pair A its switch pair is slow: its common emitter carries
       the wiring and collector capacitance of the whole weight bank, and
       its small current cannot move it with the input's common mode as the
       pair switches, so its late contribution delays the output more than
       the next unit on pair B. The schematic, without the wiring, stays
       monotonic.
     - serious
     - None in the drawn cell yet. The tail lines were narrowed and spread,
       which lowered their capacitance but did not restore the top codes.
       Candidates that change the plan are a few units always on under each
       pair, so that neither pair runs below them, the tail lines on an
       upper metal, and a bank that keeps each pair's sources nearer its
       switch pair. Each needs the fresh review of a changed architecture.
     - The row pdly_monotonic on the extracted cell at tt and slow: pending
       zatrim:spec:pdly_monotonic.
   * - 28
     - The datasheet gave zt_buf_1's rate, bandwidth and transitions without
       their ideal drive; zt_demo was listed as not started.
     - minor
     - The datasheet and specification name the drive; zt_demo is listed as
       routed.
     - The cell-state test; the drive is text only.
