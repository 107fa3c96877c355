============================================================
Boot stimulus lost its first lines and took a stale decision
============================================================

Cause
=====

ngspice's d_source handles each line 100 ps ahead of its time, so lines before 100 ps were lost. A boot_clk tick after the enable write let the filter take a decision on the stale early input, and the fine code fell from 128 to 111.

Fix
===

The boot starts at 150 ps and no boot_clk tick follows the enable write.
