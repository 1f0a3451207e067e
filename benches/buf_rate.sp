* buf_rate  zt_buf_1 maximum toggle rate and AC bandwidth

* ----------------------------------------------------------------------------
* Drive
* ----------------------------------------------------------------------------
* The ramps of buf_tran (5 ps from 20 % to 80 %) are kept while a whole ramp
* fits in a quarter period. Above 30 GHz each ramp lasts a quarter period, so
* 20 % to 80 % takes 0.15 of the period. The DC levels and AC sources serve
* the small-signal run, which holds both inputs at vdd - 0.15 V.

.param period = 1n
.param ramp   = {min(5p / 0.6, period / 4)}
.param width  = {period / 2 - ramp}
.csparam br_ramp = {ramp}

vsupply  vcc      0        dc {vdd}
va       a        0        dc {vdd-0.15} ac 0.5     pulse({vdd-0.3} {vdd} 10p {ramp} {ramp} {width} {period})
van      an       0        dc {vdd-0.15} ac 0.5 180 pulse({vdd} {vdd-0.3} 10p {ramp} {ramp} {width} {period})

* ----------------------------------------------------------------------------
* Buffer under test in its sign-off fixture
* ----------------------------------------------------------------------------

xdut     a        an       y        yn       vbias    vcc      0        zt_buf_1
xbias    vbias    vcc      0        zt_bias_1
xload    y        yn       load_y   load_yn  vbias    vcc      0        zt_buf_1
xrly     vcc      load_y   0        rppd w=3u l=1.175u m=1 b=0
xrlyn    vcc      load_yn  0        rppd w=3u l=1.175u m=1 b=0

.option gmin=1e-12

.control
set width=200
set nobreak
set numdgt=9

* ----------------------------------------------------------------------------
* Rate search
* ----------------------------------------------------------------------------
* Run 0 sets the 1 GHz reference. The ladder then climbs from 10 GHz by 1.1
* for at most 34 rungs, and the first rung that fails starts 6 halvings of
* the last step on a log scale. The swing at every rate, the reference
* included, is the peak-to-peak of Y, so the overshoot of the settled edges
* raises the reference. The time step is held to 0.25 ps, because a coarser
* step misses the top of that overshoot by a few millivolts.
*
* Loop state is kept in shell variables, because every tran starts a new
* plot and leaves the old vectors behind.

set reference = 1e9
set first     = 1e10
set ratio     = 1.1
set rungs     = 34
set halvings  = 6
set fraction  = 0.7
echo "bufrate search $reference $first $ratio $rungs $halvings $fraction"

set rate   = $reference
set phase  = reference
set run    = 0
set rung   = 0
set halved = 0
set passed = 0
set failed = 0
set limit  = 0
let most   = 1 + $rungs + $halvings
set runs   = "$&most"

while $run < $runs
  let period = 1 / $rate
  alterparam period = $&period
  reset
  save v(y) v(yn)

  * swing over the last period, after seven, or after one at the reference
  let period = 1 / $rate
  let before = 7
  if $limit = 0
    let before = 1
  end
  let begin  = before * period
  let stop   = begin + period
  let most   = period / 200
  if most > 0.25e-12
    let most = 0.25e-12
  end
  tran $&most $&stop $&begin $&most
  let swing = vecmax(v(y)) - vecmin(v(y))
  echo "bufrate run $run $phase $rate $&swing $&br_ramp"
  set swing = "$&swing"
  destroy
  let next = $run + 1
  set run = "$&next"

  if $limit = 0
    let limit = $fraction * $swing
    set limit = "$&limit"
    set phase = ladder
    set rate  = $first
  else
    if $swing >= $limit
      set passed = $rate
    else
      set failed = $rate
    end
    if $failed = 0
      let next = $rung + 1
      set rung = "$&next"
      if $rung >= $rungs
        break
      end
      let next = $rate * $ratio
      set rate = "$&next"
    else
      if $passed = 0
        break
      end
      if $halved >= $halvings
        break
      end
      let next = $halved + 1
      set halved = "$&next"
      let next = sqrt($passed * $failed)
      set rate  = "$&next"
      set phase = bisect
    end
  end
end

* ----------------------------------------------------------------------------
* Small-signal bandwidth
* ----------------------------------------------------------------------------

ac dec 40 100meg 1t
let br_gain = mag(v(y) - v(yn))
let rows    = length(br_gain)
echo "bufrate rows $&rows"
print br_gain
echo "bufrate end"
.endc
.end
