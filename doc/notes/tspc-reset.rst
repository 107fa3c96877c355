====================================
Divider reset needed a running clock
====================================

Cause
=====

A reset that only acted on clock edges left the divider state undefined while the DCO was stopped, and the warm start releases div_rst together with dco_en.

Fix
===

The reset is asserted at once and released through two TSPC flops on clk.
