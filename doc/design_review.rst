=============
Design Review
=============

1  Findings
===========

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers
it. Where nothing covers a finding yet, the row names its pending row in
signoff/pending.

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
     - tt operating point of zt_buf_1 (*zt_buf_1 Operating Point*, run by
       ``benches/op_check.py``). Over corners: pending rows
       zatrim:spec:headroom_margin and zatrim:spec:headroom_reversal.
   * - 2
     - The off switch half and the on common-base device span three VBE,
       2.92 V to 2.99 V at −40 °C, above 2 × 1.4 V.
     - serious
     - The binding limit is the model's vce_max of 1.6 V with a forward
       base current, and the supply is −5.2 V. VCB is set 0.73 VBE below
       VCC, which kept the off switch half at 1.47 V or less and its base
       current forward at −40 °C in a schematic trial.
     - tt operating point of zt_buf_1. Over corners: pending rows
       zatrim:spec:headroom_margin and zatrim:spec:headroom_reversal.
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
     - Template in *zatrim Cell Specification*, section 3. The wiring
       check is pending as zatrim:spec:wiring_current.
   * - 5
     - A numpy trial put the trim-step limit near 45 fs to 68 fs, below the
       steps of a 31-step interpolator; its clock windows were not centred
       on the DAC holds.
     - serious as reported, corrected
     - The study runs before the interpolator is designed, with centred
       windows and band-limited DAC outputs, and sets the step limit.
     - Pending: zatrim:spec:pdly_largest_step (study and zt_pdly_1 not
       built).
   * - 6
     - A TopMetal1 stripe, a thin via stack and a 0.5 µm VBIAS track
       dropped 6 mV to 54 mV against 0.25 V of degeneration, moving tail
       currents by 4 % to 17 %.
     - serious
     - 1.5 V of degeneration (RT drops 1.5 V at tt), a 2.40 µm VBIAS
       track, TopMetal2 straps every 50 µm, and a stated fanout per bias
       cell.
     - Pending: zatrim:spec:rail_drop_vee, zatrim:spec:rail_drop_vbias
       and zatrim:spec:bias_fanout.
   * - 7
     - A fixed VBIAS ran the slow corner 11 % to 19 % high in tail current.
     - moderate
     - The extracted zt_bias_1 joins every current-mode fixture with VBIAS
       left open. Until it exists, the benches use a replica reference,
       stated per corner in *zatrim Cell Specification*, section 4.3.
     - Pending: zatrim:spec:buf_swing and the other buffer rows, which
       wait for the fixture with the extracted bias cell.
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
     - tt operating point of zt_buf_1, which prints current per emitter.
   * - 11
     - Holding both the on switch and the on common-base device below
       1.4 V left a 60 mV window for the common-base base level.
     - moderate
     - The limit is 1.6 V, and VCB is made in the cell from VCC by the
       divider RB1 and RB2.
     - tt operating point of zt_buf_1. Over corners: pending row
       zatrim:spec:headroom_margin.
   * - 12
     - The tap-spacing rule rejected an interpolator that stayed monotonic
       at twice its edge time.
     - moderate
     - The rule is removed; monotonicity and the largest step are judged
       by benches.
     - Pending: zatrim:spec:pdly_monotonic.
