.. ==============================================================================
.. registers.rst    Register map of pll_ctrl
.. ==============================================================================

============
Register Map
============

1. Register Port
================

pll_ctrl holds sixteen 16-bit registers behind a port that is synchronous to
ref_clk. A register is written on the rising edge of ref_clk while cfg_sel and
cfg_write are high, and cfg_rdata shows the addressed register while cfg_sel
is high (it reads 0 otherwise). Bits that a register does not hold read 0, and
writes to the read-only addresses 0xE and 0xF are ignored. The integrator and
the band step are unsigned fine codes with 8 fractional bits (8.8 format), so
0x0100 is one fine code. A gain is held as a mantissa in bits [2:0] and a
shift in bits [7:4], and is mantissa x 2^shift / 256 codes, so a gain below
8/256 reads the same as in 8.8 format. Shifts above 13 with a mantissa over 1
overflow the 16-bit gain.

2. Registers
============

The registers, their fields and their reset values are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 6 14 22 6 8 44

   * - addr
     - name
     - bits
     - access
     - reset
     - function
   * - 0x0
     - CTRL
     - [0] enable, [1] warm start, [2] restart
     - rw
     - 0x0000
     - start, stop and restart commands (section 3); bit 2 reads 0
   * - 0x1
     - COARSE
     - [5:0] coarse, [13:8] amplitude, [14] amplitude hold
     - rw
     - 0x2020
     - coarse code of a warm start, and the tail DAC's code itself, which a
       write loads and a read returns as it stands (section 7); with the hold
       bit set the code takes no amplitude step
   * - 0x2
     - INTEGRATOR
     - [15:0], 8.8
     - rw
     - 0x8000
     - integrator of a warm start
   * - 0x3
     - GEAR
     - [1:0]
     - rw
     - 0x0001
     - gear of a warm start: 1 high, 2 middle, 3 low (0 acts as high)
   * - 0x4
     - KP_HIGH
     - [2:0] mantissa, [7:4] shift
     - rw
     - 0x00C1
     - high-gear proportional gain, 16 codes
   * - 0x5
     - KI_HIGH
     - [2:0] mantissa, [7:4] shift
     - rw
     - 0x0081
     - high-gear integral gain, 1 code
   * - 0x6
     - KP_LOW
     - [2:0] mantissa, [7:4] shift
     - rw
     - 0x0035
     - low-gear proportional gain, 5/32 code
   * - 0x7
     - KI_LOW
     - [2:0] mantissa, [7:4] shift
     - rw
     - 0x0021
     - low-gear integral gain, 1/64 code
   * - 0x8
     - WINDOW
     - [7:0]
     - rw
     - 0x0040
     - high-gear test window in decisions (values below 16 act as 16)
   * - 0x9
     - KP_MIDDLE
     - [2:0] mantissa, [7:4] shift
     - rw
     - 0x0091
     - middle-gear proportional gain, 2 codes
   * - 0xA
     - KI_MIDDLE
     - [2:0] mantissa, [7:4] shift
     - rw
     - 0x0051
     - middle-gear integral gain, 1/8 code
   * - 0xB
     - BAND_STEP
     - [15:0], 8.8
     - rw
     - 0x0000
     - fine codes per coarse code, written by the band search when its
       binary steps end, which takes precedence over a port write on the
       same edge
   * - 0xC
     - MANUAL
     - [5:0] coarse, [6] coarse on, [7] fine on, [15:8] fine
     - rw
     - 0x8020
     - manual codes, which drive the bank lines while their enable is set
   * - 0xD
     - LOCK_WINDOW
     - [9:0]
     - rw
     - 0x0100
     - lock test window in decisions (values below 16 act as 16)
   * - 0xE
     - STATUS
     - [3:0] state, [4] lock, [5] cal_fail, [7:6] gear, [13:8] coarse
     - r
     - 0x2000
     - sequencer state (section 4), which also gives the cause of cal_fail,
       status outputs, gear (0 while idle, calibrating or failed) and the
       coarse code on the bank. The DAC code reads in COARSE.
   * - 0xF
     - LIVE
     - [15:0], 8.8
     - r
     - 0x8000
     - integrator, whose upper byte is the fine code without the proportional
       kick

3. Commands
===========

A write to CTRL with enable set starts the sequence when the sequencer is
idle, and a write with enable clear stops it at once (DCO and bias off,
divider held in reset, lock and cal_fail cleared). The command acts on the
edge of the write itself, so a boot clock may stop right after it.

A write with enable set while the sequencer is running leaves the sequence and
lock as they are.

A start without warm start runs the whole sequence: bias settle (64 cycles),
DCO settle (32 cycles) with the tail DAC at its mid code 32, the amplitude
calibration (section 7), the coarse search with the fine code at mid-scale, up
to three one-band corrections, the fine set, alignment of the divider and the
three gears. The search writes BAND_STEP when it ends.

A start with warm start loads COARSE, INTEGRATOR and GEAR, enables the DCO and
bias, releases the divider and enters the preset gear on the same edge. The
tail DAC keeps the code that COARSE holds, and no amplitude calibration runs. The
first decision after it is discarded. In high or middle gear the integrator is
then held at the preset while the proportional path pulls the phase in
(section 5). A warm start with BAND_STEP at 0 runs
the whole sequence instead, because a later band hop would offset the
integrator by nothing. To store a lock for a later warm start, the coarse
field of STATUS, the amplitude field of COARSE, LIVE and BAND_STEP are read
and written back to COARSE, INTEGRATOR and BAND_STEP.

A write with enable and restart set runs the whole sequence again from the
bias settle, from any state. It clears lock and cal_fail.

4. States
=========

The state codes of STATUS are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - code
     - state
     - meaning
   * - 0
     - idle
     - DCO and bias off, divider held in reset
   * - 1
     - bias settle
     - bias_en high for 64 cycles
   * - 2
     - DCO settle
     - dco_en high for 32 cycles
   * - 3
     - search
     - coarse search, corrections and fine set, divider running, with the
       amplitude read at the end of every count (section 7)
   * - 4
     - align
     - divider held in reset for two cycles and released on a ref_clk edge
   * - 5
     - high gear
     - kp 16, ki 1, until a window of balanced decisions with a settled
       integrator; the integrator is held after a warm start
   * - 6
     - middle gear
     - kp 2, ki 1/8, until the mean applied code over a whole limit cycle is
       known, 8 to 64 decisions
   * - 7
     - low gear
     - kp 5/32, ki 1/64, lock detection and band hops
   * - 8
     - band hop
     - 64 cycles of high gear after a coarse step, loss of lock masked
   * - 9
     - calibration failed
     - cal_fail high until a stop or restart, after a band search that found
       no tap edge in a count window, ran out of bands in the correction or
       set the fine code beyond an end
   * - 10
     - out of reach
     - cal_fail high until a stop or restart, after the loop stayed out of
       reach through a restart (section 6)
   * - 11
     - amplitude calibration
     - the tail DAC walks to the middle of amp_det's window, divider held in
       reset
   * - 12
     - amplitude failed
     - cal_fail high until a stop or restart, after the DAC reached an end
       with the window missed, in the calibration or at the chosen band
   * - 13
     - tank dead
     - cal_fail high until a stop or restart, after a count ended with the
       tank under the window five times in a row

5. Gear Changes
===============

High gear shifts when a window of WINDOW decisions (at least 16) ends with 25%
to 75% of its decisions early, no run longer than 8 and an integrator that has
moved less than 2 codes between limit-cycle centres. The run that pulls the
phase in before the first change of decision is left out of the balance and
run tests. After a warm start the integrator is held at the preset through
high gear, so a window passes without the movement test. A window that fails
after the first change, or 16 decisions without a change, frees the integrator.

A passing window arms the shift at the next change of decision, and the shift
follows half a run later. Every gear change loads the integrator with the
estimate of the static code. On a change that falls on the edge after the
arming one, the code of that single cycle is three times the estimate less the
last two applied codes, with half a proportional step of the old gear in the
direction of the latest decision, which returns the phase to the balance point.

Middle gear holds its integrator until its first change of decision. It sums
the applied code between two changes of decision of the same kind, in separate
sums for changes to early and to late, and leaves on the edge after the first
sum that spans enough decisions, loading its mean. A middle gear whose phase
has not turned after 16 decisions returns to high gear with the integrator
free, because the code is then more than kp off. The limits are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - limit
     - value
     - applies to
   * - hold without a change of decision
     - 16
     - high gear after a warm start, middle gear
   * - span of the middle-gear mean
     - 8
     - middle gear after a high gear that held a warm-start preset, or a warm
       start in middle gear
   * - span of the middle-gear mean
     - 24
     - every other middle gear
   * - middle-gear length
     - 8 to 64
     - decisions, low gear with the integrator as it stands at 64


6. Loss of Lock and Out of Reach
================================

Lock is lost at a cycle slip in low gear, or at a long run of decisions of one
sign while locked. The sequencer then returns to high gear and tests lock again
from low gear. A slip in low gear before lock also returns to high gear once
the first lock window has ended, because a low gear that slips cannot pull the
frequency in. The first window is left out because the divider restarts at a
warm start and can leave its first cycles a count or two short.

In lock, a fine code near either end hops the band at once. The coarse code
steps by one, the integrator is offset by BAND_STEP and the band hop state
follows with loss of lock masked.

Without lock, the time that the fine code spends near an end is counted in
high gear and in low gear, and a full count hops the band in the same way. Each
cycle away from the end takes one off the count, and middle gear holds it. High
gear without lock is also timed, and its limit hops the band towards the end of
the half of the range that the code is in. A target far beyond the band makes
high gear slip so often that its code never stays at an end, and only this
limit catches it.

A second hop in the same direction without lock restarts the whole sequence
from the bias settle instead, as the restart command does, and hops are counted
afresh after it. A hop with no band left or with BAND_STEP at 0 restarts in the
same way. When a restart falls due again before lock, the sequencer stops in
state 10 with cal_fail set, and a restart command or a stop clears it. Lock in
low gear clears every count, hop and restart. The limits are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - limit
     - value
   * - run of one sign in lock
     - 1024 decisions
   * - fine code near an end
     - integrator below 8 codes or from 248 codes
   * - time near an end without lock
     - 256 cycles
   * - high gear without lock
     - 2048 decisions
   * - hops in one direction without lock
     - 1, the second restarts
   * - restarts without lock
     - 1, the second sets cal_fail


7. Amplitude Calibration
========================

The tail DAC sets the DCO's tail current in 64 codes (amp[5:0]). amp_det
compares the tank amplitude with two thresholds, about 0.25 V (amp_lo) and
0.30 V (amp_hi), and the amplitude is in its window while amp_lo is high and
amp_hi low. amp_en follows dco_en, so the detector loads the tank in the same
way in calibration and in lock. The logic registers both levels once a cycle,
and a read counts only when two successive registered levels agree.

The DAC is set to code 32 as the DCO is enabled. After the DCO settle, the
calibration reads amp_det every 16 cycles and steps one code at a time. It
walks towards the window, crosses it while counting the codes inside it, and
steps back by half that count, so it ends on the middle code of the window. A
walk that starts inside the window first steps down out of it, so that both
edges are found. A read below the window at code 63, or above it at code 0,
sets cal_fail in state 12. A window that reaches an end of the DAC ends the
walk at that end.

The guard in lock is the whole window. Because the calibration lands on the
middle code, the guard is wider than the calibration target by about half the
window on each side (two codes, or about 25 mV), which is the reading of a
guard wider than the calibration window that two comparators allow. In low
gear with lock set, amp_det is read at the end of every lock window (256
decisions by default), and the DAC steps one code towards the window on a read
outside it.

During the search every count window ends with a read. A tank below the window
raises the DAC one code and the count is repeated, because a dead tank leaves
cml_div2 free-running near 1.86 GHz and its tap would count as a live band.
The amplitude at one code rises about as the cube of the frequency, so at slow
the band at 4.0 GHz reads several codes above the window found at coarse 32. A
tank above the window at the count that would end the correction is walked to
the middle of the window at that band, as in the calibration, while the search
waits, and that count is then taken again, so that the fine set's count
includes the DAC's push on the frequency. A loss of lock with the tank below
the window restarts at the calibration at once, from the present code, and
then runs the whole search.

Setting the hold bit of COARSE stops every amplitude step. The calibration
then ends at its first read with the code as written, and the search takes
neither repeats nor walks for the amplitude. The search stores its band step
within 25% of the coarse bank's design step, 65 fine codes (13 MHz at
4.0 GHz), so a count outside 48.75 to 81.25 codes is stored at the nearer
bound. The limits are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - limit
     - value
   * - DAC code at DCO enable
     - 32
   * - cycles between reads in calibration and at the band
     - 16
   * - calibration walk to the window
     - at most 32 steps, to an end of the DAC
   * - repeats of one count for a low tank
     - 4, the fifth low read sets state 13
   * - walk at the band before the fine set
     - to the middle of the window, state 12 past code 0
   * - guard read in lock
     - once a lock window, one step
   * - stored band step
     - 48.75 to 81.25 fine codes
