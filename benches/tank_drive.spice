* ==============================================================================
* tank_drive.spice    DCO tank as a driven resonator, for the clock-path benches
* ==============================================================================
* Each side is 0.8 nH, 148 ohm (half of the 296 ohm differential Rp) and the
* capacitance that resonates at fdco less the 38 fF that the divider input
* adds, about the centre tap at vdda. Sine currents set the single-ended
* amplitude atank; they build up from zero, so the first 2 ns are not
* measured.

.subckt tank_drive tankp tankn vdda params: fdco=4g atank=0.3
.param ltank = 0.8n
.param rtank = 148
.param ctank = {1/((6.2831853*fdco)**2*ltank) - 38f}
.param itank = {atank/rtank}
itankp  vdda  tankp sin(0 {itank}  {fdco})
itankn  vdda  tankn sin(0 {-itank} {fdco})
ltankp  tankp vdda  {ltank}
ltankn  tankn vdda  {ltank}
rtankp  tankp vdda  {rtank}
rtankn  tankn vdda  {rtank}
ctankp  tankp 0     {ctank}
ctankn  tankn 0     {ctank}
.ends tank_drive
