* bias_dc  zt_bias_1 level, replica current, load shift, fanout and rail sign

* ----------------------------------------------------------------------------
* Bias cell under a swept load
* ----------------------------------------------------------------------------
* iload stands for the tail base currents of the cells on the rail, swept in
* steps of one zt_buf_1 tail (three replica units) at beta = 300.

vsupply  vcc      0        dc {vdd}
xbias    out      vcc      0        zt_bias_1
vrail    out      rail     dc 0
iload    rail     0        dc 0

* ----------------------------------------------------------------------------
* Bias cell feeding a row of ten buffers
* ----------------------------------------------------------------------------

xrowbias rowout   vcc      0        zt_bias_1
vrow     rowout   row      dc 0
va       a        0        dc {vdd}
van      an       0        dc {vdd-0.3}

vbias1   row      bias1    dc 0
vbias2   row      bias2    dc 0
vbias3   row      bias3    dc 0
vbias4   row      bias4    dc 0
vbias5   row      bias5    dc 0
vbias6   row      bias6    dc 0
vbias7   row      bias7    dc 0
vbias8   row      bias8    dc 0
vbias9   row      bias9    dc 0
vbias10  row      bias10   dc 0

xcell1   a  an   y1  yn1  bias1  vcc 0 zt_buf_1
xcell2   y1 yn1  y2  yn2  bias2  vcc 0 zt_buf_1
xcell3   y2 yn2  y3  yn3  bias3  vcc 0 zt_buf_1
xcell4   y3 yn3  y4  yn4  bias4  vcc 0 zt_buf_1
xcell5   y4 yn4  y5  yn5  bias5  vcc 0 zt_buf_1
xcell6   y5 yn5  y6  yn6  bias6  vcc 0 zt_buf_1
xcell7   y6 yn6  y7  yn7  bias7  vcc 0 zt_buf_1
xcell8   y7 yn7  y8  yn8  bias8  vcc 0 zt_buf_1
xcell9   y8 yn8  y9  yn9  bias9  vcc 0 zt_buf_1
xcell10  y9 yn9  y10 yn10 bias10 vcc 0 zt_buf_1
xrly     vcc      y10      0        rppd w=3u l=1.175u m=1 b=0
xrlyn    vcc      yn10     0        rppd w=3u l=1.175u m=1 b=0

.option gmin=1e-12

.control
version -s
op

* level, replica and the row's port currents, positive when drawn from the bias cell
let replica = @q.xbias.xqr.qnpn13g2[ic]
let step = 3 * replica / 300
echo "biasdc level $&v(rail) $&replica $&step"
echo "biasdc port bias $&i(vrow)"
let k = 1
repeat 10
  let port = i(vbias$&k)
  echo "biasdc port cell$&k $&port"
  let k = k + 1
end

* load sweep, one step per tail; the half step keeps the last point from rounding off
let top = 64.5 * step
dc iload 0 $&top $&step
let rail_v = v(rail)
let collector_v = v(xbias.cf)
let base_v = v(xbias.a)
let k = 0
repeat 65
  let level = rail_v[k]
  let collector = collector_v[k]
  let base = base_v[k]
  echo "biasdc load $&k $&level $&collector $&base"
  let k = k + 1
end
echo "biasdc end"
.endc
.end
