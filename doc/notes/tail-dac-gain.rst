=======================
tail_dac top code low
=======================

Cause
=====

The input diode's drain sat at its gate (0.69 V at tt), while the branch drains sat at 0.32 to 0.45 V behind their switches, and the pmos diode ran at |V_GS| 1.15 V against the output's 0.98 V at the reference diode. The ratio at code 63 was 1.229 against 1.33, which left slow's 1.19 two codes from the top.

Fix
===

The input diode's drain is taken through a device like the branch switches at the same current a finger, the offset branch has its own always-on switch, and the pmos diode has eight units. The end ratios are 0.335 and 1.323 at tt.
