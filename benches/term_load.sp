* term_load  zt_term50_1 legs carrying a zt_buf_1 tail

* ----------------------------------------------------------------------------
* Buffer on its bias cell driving the termination
* ----------------------------------------------------------------------------
* The input state is flipped between the two op runs, so each leg carries
* the tail once. Each leg's current is printed per um of its 10 um rppd
* width, the w of RA and RAN in the schematic.

vsupply  vcc      0        dc {vdd}
va       a        0        dc {vdd}
van      an       0        dc {vdd-0.3}
xbias    vbias    vcc      0        zt_bias_1
xdut     a        an       y        yn       vbias    vcc      0        zt_buf_1
vsy      y        ty       dc 0
vsyn     yn       tyn      dc 0
xterm    ty       tyn      vbias    vcc      0        zt_term50_1

.option gmin=1e-12

.control
op
let density_y = abs(i(vsy)) * 1000 / 10
let density_yn = abs(i(vsyn)) * 1000 / 10
echo "density_ma_um = $&density_y"
echo "density_ma_um = $&density_yn"
let low = v(a) - 0.3
let high = v(a)
alter va dc = $&low
alter van dc = $&high
op
let density_y = abs(i(vsy)) * 1000 / 10
let density_yn = abs(i(vsyn)) * 1000 / 10
echo "density_ma_um = $&density_y"
echo "density_ma_um = $&density_yn"
.endc
.end
