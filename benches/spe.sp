spe bench, static phase error of tspc_div16 and bbpd
* ==============================================================================
* spe.sp    static phase error by bisection on the ref skew
* ==============================================================================

.param tref=4.8n
.csparam half={vdd/2}

* ------------------------------------------------------------------------------
* Supply and 2 GHz clock
* ------------------------------------------------------------------------------
vdd   vdd    0      {vdd}
vclk  clk0   0      pulse(0 {vdd} 0.2n 30p 30p 220p 500p)
xck1  clk1   clk0   vdd   0  sg13g2_inv_2
xck2  clk    clk1   vdd   0  sg13g2_inv_4

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------
vrst  rst0   0      0
xrst  rst    rst0   vdd   0  sg13g2_buf_1
xdiv  clk    rst    fb    fbb   tap  vdd  0  tspc_div16
xtap  tapn   tap    vdd   0  sg13g2_inv_1
xwfb  fb     0      cparasitic c=5f
xwfbb fbb    0      cparasitic c=5f

* Each run starts at count 8 with the reset released, so fb falls on the first
* clk edge and rises 4 ns later instead of 14 edges after a reset.
.ic v(xdiv.q1)=0 v(xdiv.q2)=0 v(xdiv.q3)=0 v(xdiv.q4)={vdd}
.ic v(xdiv.sync1)={vdd} v(xdiv.sync2)=0

* ------------------------------------------------------------------------------
* Reference and detector
* ------------------------------------------------------------------------------
* ref starts high and falls 4 ns before the judged edge, as in the loop. From
* the operating point the comparator tail sat 0.17 V above its value after an
* evaluation and moved the balance by 2.3 ps at tt.
vref  ref0   0      pulse({vdd} 0 {tref - 4.03n} 30p 30p 3.97n 8n)
xref  ref    ref0   vdd   0  sg13g2_buf_4
xpd   ref    fb     fbb   early vdd  0  bbpd
xear  earlyn early  vdd   0  sg13g2_inv_1

.control
set num_threads=1
option method=trap

* ------------------------------------------------------------------------------
* First run, fb edge and ref buffer delay
* ------------------------------------------------------------------------------
tran 1p 5.5n 0 5p
meas tran tfb when v(fb)=$&half rise=1
meas tran tr when v(ref)=$&half rise=1
let delay = tr - 4.8e-9
let tstop = tfb + 1.7e-9
set tfb0 = "$&tfb"
set delay = "$&delay"
set tstop = "$&tstop"

* ------------------------------------------------------------------------------
* Bisection, skew = fb crossing minus ref crossing
* ------------------------------------------------------------------------------
* Loop state is kept in string variables because every tran opens a new plot.
set lo = "-100e-12"
set hi = "100e-12"
set alo = "-100"
set ahi = "100"
repeat 9
  let skew = ($lo + $hi)/2
  let tnew = $tfb0 - $delay - skew
  set skew = "$&skew"
  alterparam tref = $&tnew
  reset
  tran 1p $tstop 0 5p
  meas tran tfb when v(fb)=$&half rise=1
  meas tran tr when v(ref)=$&half rise=1
  * Near balance at slow the StrongARM takes up to 1 ns to resolve, and until
  * then both latch inputs are set and q and qb are both low.
  let tread = tr + 1.5e-9
  meas tran dq find v(xpd.q) at=$&tread
  meas tran dqb find v(xpd.qb) at=$&tread
  let actual = (tfb - tr)*1e12
  if dq > dqb
    set lo = "$skew"
    set alo = "$&actual"
  else
    set hi = "$skew"
    set ahi = "$&actual"
  end
end

* ------------------------------------------------------------------------------
* Result, measured crossings either side of the balance point
* ------------------------------------------------------------------------------
let offset = ($alo + $ahi)/2
echo offset_ps = $&offset
.endc

.end
