==========================================
zatrim Programmable Delay zt_pdly_1
==========================================

1  Circuit
==========

zt_pdly_1 delays a current-mode pair by a 6-bit code. The buffer x1 makes
tap A from the input pair, and the buffer x2 delays tap A by one zt_buf_1
stage into tap B, across the load pair RLB and RLBN. Each tap drives two
follower pairs and a switch pair, drawn as in zt_buf_1. The two switch pairs
share the common-base pair Q4A and Q4B, so the output current is the sum of
the two pairs' tails.

Each pair's tail is the sum of six binary-weighted sources. Weight k is a
pair of npn13G2 sources of 2^k unit emitters on VBIAS, one under pair A and
one under pair B. Each source reaches VEE through its rppd degeneration, an
sg13_hv_nmos cascode with its gate on VCAS and an sg13_lv_nmos switch. The
decoder turns exactly one switch of each weight on, so the total tail is
constant and bit k moves 2^k units from pair A to pair B. Code 0 selects
tap A alone and code 63 puts 63 of 63 units on tap B.

The pins are listed below. The select pins are CMOS levels between VEE and
vlogic, driven by zt_dec_1.

===========  =========  =====================================================
Pin          Direction  Function
===========  =========  =====================================================
A, AN        input      current-mode input pair, loaded inside by x1
SA[5:0]      input      switch of weight k under pair A, on at vlogic
SB[5:0]      input      switch of weight k under pair B, on at vlogic
VBIAS        input      tail bias from zt_bias_1
Y, YN        output     current-mode output pair
VCC, VEE     supply     VCC at vdd above VEE
===========  =========  =====================================================

The schematic xschem/zt_pdly_1.sch and its symbol are drawn by
``python3 -m zatrim.schematic zt_pdly_1`` from the description in
zatrim/pdly.py, which the benches also read.

2  Sizing
=========

The trim-step study limits the largest step to 300 fs at both corners
(*zatrim Trim-Step Study*, section 5). With one zt_buf_1 stage as the tap
spacing, 4.95 ps at tt and 6.48 ps at slow, five bits would give a mean
step of 209 fs at slow and a largest step near 326 fs. Six bits give
103 fs and about 160 fs, so N is 6 and the tap spacing is one stage.

The tail is the buffer's, so the output swing into the next cell's input
resistors is the buffer's. A unit therefore carries 1/63 of a zt_buf_1
tail, 39 µA at tt and 27 °C. Its current density is about a twentieth of
the replica's, so its VBE is about 80 mV smaller and its emitter sits that
much higher above VEE. This costs the weight sources collector-emitter
voltage when cold, and it is the reason the degeneration stays at 1.4 V.

The values are listed below. Every weight resistor is 1.0 µm wide, so the
rppd width delta does not change the weights' ratios. A device of Nx
emitters has 1/Nx of the unit length, and no device has more than eight
emitters.

=========================  ========================================  ==========================
Item                       Value                                     Reason
=========================  ========================================  ==========================
Bits                       6, 63 units                               largest step under 300 fs
Unit current               39 µA per emitter at tt, 27 °C            one zt_buf_1 tail over 63
Weight resistor            rppd w 1.0 µm, l 145 µm / Nx              2.47 mA total at tt
Weight 3 to 5 sources      1, 2 and 4 devices of Nx 8                emitters per device ≤ 8
Cascode                    sg13_hv_nmos l 0.45 µm, w 7.5 µm × 2^k    35 mV on-drop at weight 5
Switch                     sg13_lv_nmos l 0.13 µm, w 1.5 µm × 2^k    17 mV on-drop at weight 5
VCAS divider               rppd w 0.5 µm, l 100 µm and 90 µm         VCAS 1.09 V, 24 µA
=========================  ========================================  ==========================

The on-drops of the cascode and the switch together are 51 mV at tt and
27 °C, 3.4 % of the degeneration, and the same share at every weight, so
they lower the tail but not the ratios. The divider current is drawn from
VBIAS, where it counts as about three buffer tails against the bias cell's
fanout.

An off switch carries only leakage, so its source follows VBIAS and its
emitter floats to about 1.9 V above VEE. The cascode holds the off switch at
VCAS less its threshold, about 0.7 V, and takes the rest itself.

3  Headroom Over Every Code
===========================

The bench pdly_headroom (``benches/pdly_headroom.sp``, written by
``python3 -m zatrim.headroom``) holds one zt_pdly_1 on its own bias cell
with a fanout-of-one load, and alters its select lines through every code.
It runs three cases over all 64 codes and over every gate at VEE (VDD
absent): A high and A low at gmin 1e-12, and A high at gmin 1e-15. The MOS
stress does not depend on the input state, so the second gmin runs one
state. A transient then steps the code 31, 32, 31, 0, 63, 0 with 50 ps gate
edges and again with 5 ns edges, and the MOS figure takes the peak of each
voltage. The step runs with the gear method and with charge and current
tolerances of 1e-16 C and 1e-13 A. With the trapezoidal method, and with
gear at the default tolerances, it stopped on the 50 ps edges at 125 °C with
a timestep too small in the bias cell.

Each npn13G2 table is judged by the headroom rules of *zatrim Cell
Specification*, section 2, and each MOS device by 1.32 V (sg13_lv_nmos)
or 3.63 V (sg13_hv_nmos) in the magnitudes of VGS, VGD and VDS. Until the cell is
drawn, its rows pdly_headroom_margin, pdly_headroom_reversal,
pdly_headroom_saturation, pdly_headroom_mos, pdly_headroom_source and
pdly_headroom_rail name zt_pdly_1, so that the sign-off run holds its
schematic to them. When the cell is drawn, the section joins the headroom
deck and the locked rows, headroom_mos among them.

The runs are ``signoff sim signoff/zatrim.toml pdly_headroom --schematic
--corner tt --at temp=-40,125 --at vdd=4.94,5.46`` and the same at slow.
They take the schematics of zt_bias_1, zt_buf_1 and zt_pdly_1. Every row is
met at every point, as listed below.

====================  ===========  ==============  ===========  ========================
Condition             Margin (mV)  Least VCE (mV)  MOS (mV)     Least VCE at
====================  ===========  ==============  ===========  ========================
slow, −40 °C, 4.94 V  117.72       633.71          240.00       QWA3_0, weight 3
slow, −40 °C, 5.46 V  136.70       898.25          240.00
slow, 125 °C, 4.94 V  289.52       803.47          240.00
slow, 125 °C, 5.46 V  275.75       802.66          240.00
tt, −40 °C, 4.94 V    154.97       668.77          119.30       QWA3_0, weight 3
tt, −40 °C, 5.46 V    178.36       938.07          117.25       QWA3_0, weight 3
tt, 125 °C, 4.94 V    359.10       800.91          120.00       Q3C, pair B
tt, 125 °C, 5.46 V    249.67       802.02          119.61       Q3C, pair B
====================  ===========  ==============  ===========  ========================

No base current reverses by more than 1 nA, no source runs above 1.2 mA per
emitter, and the delay draws 26 µA to 29 µA from VBIAS at every code. The
worst npn13G2 margin is at Q4A of x1 or x2, the same device as in zt_buf_1,
except at tt, 125 °C and 5.46 V, where it is an off unit source (QWB0_0).
The least VCE is a unit source when cold, 634 mV at slow, −40 °C and
4.94 V, as section 2 expects.

The worst MOS margin is the gate of an on switch, which sits at vlogic:
1.08 V at slow and 1.2 V at tt against 1.32 V. The code steps add at most
3 mV to it (tt, −40 °C, 5.46 V). In the tt runs an off switch holds at
most 0.84 V, and the largest stress on a cascode is 2.01 V of VDS while its
drain discharges after a step, 1.6 V inside the thick-oxide limit.

4  Code Sweep
=============

The bench pdly_codes (``benches/pdly_codes.sp``, written by
``python3 -m zatrim.pdlycodes``) drives the delay from a zt_buf_1 with the
edge of buf_tran, loads it with a fanout-of-one zt_buf_1, and sets every code
in turn. For each code a rising and a falling edge each start from their own
operating point. The npn13G2 self-heating settles over some nanoseconds, so
an edge taken soon after the opposite one would see the other input level's
temperatures. The delay is taken between the zero crossings of the
differential input and output on a 0.15 ps time step, which a 0.01 ps run
matches to 0.35 fs in every step.

The runs are ``signoff sim signoff/zatrim.toml pdly_codes --schematic
--corner tt`` and the same at slow. Their figures are below. The rising and
falling edges give the same delays on the schematic, where the two runs
mirror each other, so one column is shown for each corner.

=====================  ===========  ===========
Figure                 tt           slow
=====================  ===========  ===========
Delay at code 0        7.4847 ps    9.9240 ps
Delay at code 63       10.7417 ps   14.4094 ps
Range                  3.257 ps     4.485 ps
Mean step              51.70 fs     71.20 fs
Largest step           62.60 fs     86.60 fs
Step margin to 300 fs  237.40 fs    213.40 fs
Worst DNL              0.211 LSB    0.249 LSB
Reversals              0            0
=====================  ===========  ===========

The range is the schematic delay of one zt_buf_1 stage, 3.20 ps at tt and
4.38 ps at slow in buf_tran, within 2 %. The extracted buffer is 4.95 ps and
6.48 ps, so the extracted steps will be about 1.5 times these. With the
largest step 1.22 times the mean, that is about 130 fs at slow, less than
half the limit. The largest steps of a plan trial were 1.56 times the mean;
here the steps are flatter because each weight's current is set by the same
degeneration per emitter.

The delay at every code is listed below. The DNL of each step is its
difference from the mean step, in mean steps.

====  ==========  =========  ======  ==========  =========  ======
Code  tt (ps)     Step (fs)  DNL     slow (ps)   Step (fs)  DNL
====  ==========  =========  ======  ==========  =========  ======
   0      7.4847                         9.9240
   1      7.5473      62.60   0.211      9.9917      67.66  -0.050
   2      7.6052      57.99   0.122     10.0593      67.61  -0.050
   3      7.6595      54.29   0.050     10.1253      66.00  -0.073
   4      7.7148      55.21   0.068     10.1931      67.80  -0.048
   5      7.7672      52.50   0.015     10.2597      66.60  -0.065
   6      7.8214      54.15   0.047     10.3284      68.70  -0.035
   7      7.8739      52.51   0.016     10.3968      68.40  -0.039
   8      7.9285      54.55   0.055     10.4668      70.00  -0.017
   9      7.9820      53.53   0.035     10.5376      70.80  -0.006
  10      8.0380      55.98   0.083     10.6113      73.70   0.035
  11      8.0926      54.63   0.057     10.6846      73.30   0.030
  12      8.1514      58.81   0.138     10.7624      77.80   0.093
  13      8.2071      55.64   0.076     10.8383      75.90   0.066
  14      8.2657      58.60   0.133     10.9173      79.00   0.110
  15      8.3221      56.43   0.092     10.9955      78.20   0.098
  16      8.3822      60.13   0.163     11.0774      81.90   0.150
  17      8.4396      57.40   0.110     11.1576      80.20   0.126
  18      8.4996      60.01   0.161     11.2409      83.30   0.170
  19      8.5575      57.88   0.120     11.3226      81.70   0.148
  20      8.6197      62.24   0.204     11.4092      86.60   0.216
  21      8.6775      57.79   0.118     11.4919      82.70   0.162
  22      8.7378      60.30   0.166     11.5771      85.20   0.197
  23      8.7951      57.25   0.107     11.6599      82.80   0.163
  24      8.8561      61.00   0.180     11.7458      85.90   0.207
  25      8.9125      56.44   0.092     11.8282      82.40   0.157
  26      8.9715      58.96   0.140     11.9129      84.70   0.190
  27      9.0272      55.71   0.078     11.9943      81.40   0.143
  28      9.0869      59.68   0.154     12.0801      85.80   0.205
  29      9.1415      54.58   0.056     12.1600      79.90   0.122
  30      9.1977      56.29   0.089     12.2420      82.00   0.152
  31      9.2507      52.98   0.025     12.3201      78.10   0.097
  32      9.3070      56.29   0.089     12.4020      81.90   0.150
  33      9.3583      51.32  -0.007     12.4781      76.10   0.069
  34      9.4117      53.34   0.032     12.5561      78.00   0.096
  35      9.4620      50.36  -0.026     12.6302      74.10   0.041
  36      9.5152      53.20   0.029     12.7081      77.90   0.094
  37      9.5641      48.84  -0.055     12.7802      72.10   0.013
  38      9.6146      50.55  -0.022     12.8539      73.70   0.035
  39      9.6620      47.40  -0.083     12.9241      70.20  -0.014
  40      9.7112      49.22  -0.048     12.9960      71.90   0.010
  41      9.7579      46.62  -0.098     13.0643      68.30  -0.041
  42      9.8056      47.77  -0.076     13.1340      69.70  -0.021
  43      9.8511      45.46  -0.121     13.2008      66.80  -0.062
  44      9.8992      48.13  -0.069     13.2700      69.20  -0.028
  45      9.9438      44.62  -0.137     13.3353      65.30  -0.083
  46      9.9899      46.01  -0.110     13.4015      66.20  -0.070
  47     10.0340      44.15  -0.146     13.4655      64.00  -0.101
  48     10.0785      44.50  -0.139     13.5297      64.20  -0.098
  49     10.1220      43.50  -0.159     13.5923      62.60  -0.121
  50     10.1667      44.70  -0.135     13.6557      63.40  -0.110
  51     10.2100      43.30  -0.162     13.7171      61.40  -0.138
  52     10.2545      44.50  -0.139     13.7797      62.60  -0.121
  53     10.2974      42.90  -0.170     13.8401      60.40  -0.152
  54     10.3414      44.00  -0.149     13.9008      60.70  -0.147
  55     10.3843      42.90  -0.170     13.9602      59.40  -0.166
  56     10.4256      41.30  -0.201     14.0173      57.10  -0.198
  57     10.4685      42.90  -0.170     14.0754      58.10  -0.184
  58     10.5123      43.80  -0.153     14.1333      57.90  -0.187
  59     10.5559      43.60  -0.157     14.1902      56.90  -0.201
  60     10.5995      43.60  -0.157     14.2461      55.90  -0.215
  61     10.6446      45.10  -0.128     14.3014      55.30  -0.223
  62     10.6915      46.90  -0.093     14.3559      54.50  -0.235
  63     10.7417      50.20  -0.029     14.4094      53.50  -0.249
====  ==========  =========  ======  ==========  =========  ======
