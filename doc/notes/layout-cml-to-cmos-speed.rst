====================================================
Extracted converter stopped at 4.6 GHz, ss and -40 C
====================================================

Cause
=====

At the slow_cold crossing (ss, 1.14 V, -40 C, wcs passives) the duty bench on the extracted divider and converter gave no clock at 4.6 GHz, where the schematic had given 48.75% in the Crossing Runs document (section 3.2). The 1 kohm loads swung an from 0.80 to 1.14 V, and behind the coupling capacitor and the 61 fF of drawn wiring gn swung only 0.42 to 0.70 V about the 0.57 V switching point of the self-biased inverters. Near threshold at -40 C the first inverter had a gain of about 2, the cross-coupled keepers then held cn high and cp low, and the converter output peaked at 0.87 V, too low for clk_buffer to switch. In a scratch deck on the same extracted netlist, doubling the first inverters or raising the loads brought the clock back (51.3% and 48.9%), and removing the keepers gave full swings but 41% duty.

Fix
===

The loads are now 1.5 kohm (rppd 5.4 um long). They give 0.5 V of preamp swing and 0.36 V at the inverter gates at slow_cold, and the tail and inverters are unchanged. In the scratch deck, loads of 1.25 kohm also met 4.6 GHz but stopped at 5.0 GHz, where 1.5 kohm still gave 49.3%. The redrawn block carries 61.4 fF of wiring, passes DRC and LVS, and its converter_duty row in the run of signoff/cml_to_cmos.toml is 49.55, 50.30 and 50.04% at tt, slow and fast. At tt the converter draws 0.86 mA from vdd against 0.88 mA before, measured in the scratch deck at 4.0 GHz.

The output duty of the duty bench on the extracted divider and the redrawn, extracted converter is listed in the table below, from signoff sim of signoff/pll.toml at the signoff corners and of benches/crossings.toml at the crossings, with each crossing's tank amplitudes from its own dco run.

========= ======== ======== ======== =========
corner    3.4 GHz  4.0 GHz  4.6 GHz  ratio 4.6
========= ======== ======== ======== =========
tt        49.72    49.66    49.66    2.0003
slow      50.27    50.50    50.78    2.0000
fast      50.27    50.20    50.08    2.0000
slow_cold 49.29    48.88    48.89    2.0000
fast_hot  50.61    50.67    50.78    2.0000
tt_wcs    49.59    49.63    49.66    2.0000
tt_bcs    49.87    49.75    49.69    2.0000
ss_bcs    50.29    50.47    50.63    2.0000
ff_wcs    49.93    49.94    49.93    2.0000
========= ======== ======== ======== =========

Over 25 mismatch samples at tt, the mean less and plus 3 sigma is 48.33 to 50.70%.
