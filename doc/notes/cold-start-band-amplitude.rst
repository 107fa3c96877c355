==================================================
Cold start at slow stopped at the trim of the band
==================================================

Cause
=====

The calibration walk sets tail_dac at coarse 32, fine 128, which is 3.709 GHz
at slow, and the search then ends at the 4.0 GHz band. The amplitude at one
code rises about as the cube of the frequency, so the tank there read about
ten codes above amp_det's window. The trim before the fine set stepped one code
every 16 cycles, at most four times, which is about 25 mV at slow's 6 mV a
code. The fifth read above the window set state 12, and the cold start never
locked.

The model bench did not show it. Its plant kept a stated 15 mV a code whenever
the first amplitude run at the band landed in the window, and it scaled the
amplitude as (f / 4.0 GHz)^2.2 with a stated power, so four trim steps reached
the window. The logic bench runs at tt, where the band lies near coarse 32.

With the plant's step and power taken from transistor runs at the band (two
codes) and at coarse 32, fine 128, the model bench at slow gave 6.27 mV a code
and a power of 3.60, the window at codes 43 to 51 at coarse 32 and 30 to 37 at
the band, and state 12 in all eight start phases on the logic as it then was
(development run on eb6a19c, schematic).

Fix
===

A tank above the window at the count that would end the search now runs the
calibration's walk at that band. The walk steps down into the window, crosses
it and steps back by half, so it lands on the window's middle code at the
band, and the count is then taken again. Only the ends of the DAC bound it. The
dco bench runs the same walk at its 4.0 GHz codes, and the logic bench's case
trim_at_band uses slow's 6 mV a code, with which four steps fall short.

With the walk at the band, the model bench's 24 cold starts lock at tt, slow
and fast, worst 23.81, 25.33 and 21.01 us, and at the supply and temperature
crossings slow_cold (ss, 1.14/1.71 V, -40 C) and fast_hot (ff, 1.14/1.71 V,
125 C), worst 24.12 and 18.63 us (development runs of ``signoff sim`` on the
logic and model of fd65751, schematic, the crossings by ``--at`` on the slow
and fast corners). The dco bench at slow calibrates to code 48 at coarse 32,
reads 0.367 V there at the 4.0 GHz codes, and walks to code 33 at 0.277 V
(development run on fd65751).
