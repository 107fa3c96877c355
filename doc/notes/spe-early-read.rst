===========================================
Static phase error bench read an open latch
===========================================

Cause
=====

The bench compared q and qb 0.5 ns after the ref edge. With the NOR latch, near balance at slow both latch inputs stay set until the StrongARM resolves, up to 1 ns, and q and qb were both below 0.2 V in three of the nine bisection steps. The bisection then followed whichever was higher and ended at -1.36 ps (spe bench, slow, schematic).

Fix
===

q and qb are read 1.5 ns after the ref edge, where every step has them at the rails. With this change alone the bench gave +0.99 ps at slow and was unchanged at tt (-3.71 ps) and fast (-2.12 ps). Each bisection run is 1 ns longer.
