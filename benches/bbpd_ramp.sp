hysteresis bench, bbpd decision flips on a slow fb skew ramp
* ==============================================================================
* bbpd_ramp.sp    detector flip points on a rising and falling skew
* ==============================================================================

.param tref  = 8n
.param tclk  = 500p
.param tref0 = 0.8n
.param span  = 15
.param rate  = 0.25
.param lead  = 4
.param ncyc  = {2*span/rate}
.param tup   = {lead*tref}
.param tturn = {tup + ncyc*tref}
.param tdown = {tturn + ncyc*tref}
.param tstop = {tdown + 1.6*tref}
.csparam half  = {vdd/2}
.csparam span  = {span}
.csparam lead  = {lead}
.csparam rate  = {rate}
.csparam tup   = {tup}
.csparam tturn = {tturn}
.csparam tstop = {tstop}
.csparam tmax  = 10p

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vdd   vdd    0      {vdd}

* ------------------------------------------------------------------------------
* 2 GHz clock with a slow phase ramp
* ------------------------------------------------------------------------------
* v(shift) is the clock delay in ps. It holds -span for the lead cycles, then
* moves rate ps every reference cycle up to +span and back. The clock is
* written as a function of time because two pulse sources switched at the
* turn leave near-coincident breakpoints, which moved fb by up to 2.7 ps.
bsh   shift  0      v = pwl(time, 0, {-span}, {tup}, {-span}, {tturn}, {span}, {tdown}, {-span})
bclk  clks   0      v = {vdd/2}*(1 + tanh(6*sin(2*pi*(time - 0.2n - v(shift)*1p)/{tclk})))
rclk  clks   clk0   50
xck1  clk1   clk0   vdd   0  sg13g2_inv_2
xck2  clk    clk1   vdd   0  sg13g2_inv_4

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------
vrst  rst0   0      0
xrst  rst    rst0   vdd   0  sg13g2_buf_1
xdiv  clk    rst    fb    fbb   tap  vdd  0  tspc_div16
xtap  tapn   tap    vdd   0  sg13g2_inv_1
xwfb  fb     0      cparasitic c=10f
xwfbb fbb    0      cparasitic c=10f

* The divider starts at count 0 with its reset released, so fb rises in the
* first reference cycle rather than 14 clk edges after a reset.
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0 v(xdiv.q4)=0
.ic v(xdiv.sync1)={vdd} v(xdiv.sync2)=0

* ------------------------------------------------------------------------------
* Reference and detector
* ------------------------------------------------------------------------------
vref  refs   0      pulse(0 {vdd} {tref0} 30p 30p {tref/2 - 30p} {tref})
rref  refs   ref0   50
xref  ref    ref0   vdd   0  sg13g2_buf_4
xwref ref    0      cparasitic c=10f
xpd   ref    fb     fbb   early vdd  0  bbpd

* early drives one flop input of the logic
xlog  eq     eqn    ref   early vdd  vdd  0  sg13g2_dfrbp_1

.control
set num_threads=1
option method=trap

* The solver keeps to the max step through every edge here, so tmax sets the
* accuracy. At 10 ps the measured skews sit within 0.25 ps of a 5 ps run and
* move by the same steps, at 0.6 of the cost. At 20 ps early chattered near
* its flips at tt and slow.

* ------------------------------------------------------------------------------
* Alignment run
* ------------------------------------------------------------------------------
* The third fb edge is used because the first one, from the preset count,
* comes about 16 ps early. ref is then placed so that the skew at the detector
* pins equals v(shift).
tran 1p 18.5n 0 $&tmax
meas tran tfb when v(fb)=$&half rise=3
meas tran tr when v(ref)=$&half rise=3
let tnew = 0.8e-9 + tfb - tr + $&span*1e-12
alterparam tref0 = $&tnew
reset

* ------------------------------------------------------------------------------
* Ramp run
* ------------------------------------------------------------------------------
tran 1p $&tstop 0 $&tmax

* early flips, falling on the way up and rising on the way down
let tsettle = $&tup
meas tran tfall when v(early)=$&half fall=1 td=$&tsettle
meas tran trise when v(early)=$&half rise=1 td=$&tturn

* crossings of early after the lead cycles, two when the detector is clean
let high = v(early) gt $&half
let last = length(high) - 1
let before = last - 1
let late = time[1,$&last] gt $&tsettle
let flips = mean(late*abs(high[1,$&last] - high[0,$&before]))*$&last

* skew at the detector pins in the cycles either side of each flip
let tfrom = tfall - 6e-9
meas tran rup1 when v(ref)=$&half rise=1 td=$&tfrom
let tfrom = tfall - 14e-9
meas tran rup0 when v(ref)=$&half rise=1 td=$&tfrom
let tfrom = rup1 - 1e-9
meas tran fup1 when v(fb)=$&half rise=1 td=$&tfrom
let tfrom = rup0 - 1e-9
meas tran fup0 when v(fb)=$&half rise=1 td=$&tfrom
let tfrom = trise - 6e-9
meas tran rdn1 when v(ref)=$&half rise=1 td=$&tfrom
let tfrom = trise - 14e-9
meas tran rdn0 when v(ref)=$&half rise=1 td=$&tfrom
let tfrom = rdn1 - 1e-9
meas tran fdn1 when v(fb)=$&half rise=1 td=$&tfrom
let tfrom = rdn0 - 1e-9
meas tran fdn0 when v(fb)=$&half rise=1 td=$&tfrom

* ------------------------------------------------------------------------------
* Result
* ------------------------------------------------------------------------------
* hysteresis_ps is flip_up_ps minus flip_down_ps, positive when early flips
* at a larger skew on the way up than on the way down.
let flip_up = (fup0 - rup0 + fup1 - rup1)*0.5e12
let flip_down = (fdn0 - rdn0 + fdn1 - rdn1)*0.5e12
let offset = (flip_up + flip_down)/2
let hysteresis = flip_up - flip_down
if tfall lt $&tturn and flips lt 2.5 and flips gt 1.5
  echo flip_up_ps = $&flip_up
  echo flip_down_ps = $&flip_down
  echo offset_ps = $&offset
  echo hysteresis_ps = $&hysteresis
else
  echo error: early crossed $&flips times after the lead cycles, the first fall at $&tfall s
end
.endc

.end
