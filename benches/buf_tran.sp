* buf_tran  zt_buf_1 swing, delay, transitions, tail current and power

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------
* A and AN are complementary straight ramps between vdd - 0.3 V and vdd. The
* whole ramp lasts 5 ps / 0.6, so 20 % to 80 % takes 5 ps.

.param period = 1n
.param ramp   = {5p / 0.6}
.param start  = 150p
.param width  = {period / 2 - ramp}
.csparam bt_period = {period}
.csparam bt_vdd    = {vdd}

vsupply  vcc      0        dc {vdd}
vdut     vcc      vcc_dut  dc 0
va       a        0        pulse({vdd-0.3} {vdd} {start} {ramp} {ramp} {width} {period})
van      an       0        pulse({vdd} {vdd-0.3} {start} {ramp} {ramp} {width} {period})

* ----------------------------------------------------------------------------
* Buffer under test in its sign-off fixture
* ----------------------------------------------------------------------------
* vdut carries the DUT's own VCC current. The bias cell and the load run
* from vcc directly, and both tails share the one VBIAS rail.

xdut     a        an       y        yn       vbias    vcc_dut  0        zt_buf_1
xbias    vbias    vcc      0        zt_bias_1
xload    y        yn       load_y   load_yn  vbias    vcc      0        zt_buf_1
xrly     vcc      load_y   0        rppd w=3u l=1.175u m=1 b=0
xrlyn    vcc      load_yn  0        rppd w=3u l=1.175u m=1 b=0

.option gmin=1e-12

.control
set width=200
set nobreak
set numdgt=9

* second period only, on a 0.25 ps grid
let step  = 0.25p
let begin = bt_period
let stop  = 2 * bt_period
save v(a) v(an) v(y) v(yn) i(vdut) @q.xdut.xqt.qnpn13g2[ic]
tran $&step $&stop $&begin $&step
linearize

let bt_time   = time
let bt_drive  = v(a) - v(an)
let bt_y      = v(y)
let bt_yn     = v(yn)
let bt_supply = i(vdut)
let bt_tail   = @q.xdut.xqt.qnpn13g2[ic]
let rows      = length(bt_time)
echo "buftran setup $&bt_vdd $&bt_period"
echo "buftran rows $&rows"
print bt_time bt_drive bt_y bt_yn bt_supply bt_tail
echo "buftran end"
.endc
.end
