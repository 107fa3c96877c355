===========================
DCO bench windows too short
===========================

Cause
=====

At slow the fine decoder had not settled before the fine-255 window, so overlap read 12.5% and the fine step 102 kHz. A 0.45 ns window held fewer than two periods at 3.4 GHz and the bench failed.

Fix
===

Each window holds two periods at 3.4 GHz and starts 0.95 ns after the code step.
