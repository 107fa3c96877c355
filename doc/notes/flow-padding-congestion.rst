==============================================
Cell padding overflowed global routing repair
==============================================

Cause
=====

A site of placement padding on each side of every cell left the detailed
router more room for pin access, and with the clock relaxed to 32 ns it cut
the router's time by about a third. At the 8 ns reference period, the timing
repair after global routing packs a few hundred buffers around the middle
gear's divider, whose paths it cannot close. With the padding, the
incremental global route then stopped with GRT-0116 (congestion), at a
placement density of 0.60 and again at 0.50 (two runs of
``signoff sim signoff/pll.toml flow``).

Fix
===

The flow runs without padding at a density of 0.60, and routes with no
violation. The padding is worth trying again once the logic meets its
period, because the router's time is most of the flow's CPU time.
