=======================================
Tail transistors went into forward V_BC
=======================================

Cause
=====

Emitter degeneration lifted the tail mirror's base line, and the 2f ripple on the tail coupled into ibias, so the tail npn13G2 devices saw 0.33 V forward V_BC.

Fix
===

The mirror has no degeneration and a 1.35 pF cap_cmim holds the ibias line.
