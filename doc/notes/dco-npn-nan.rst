==============================================
npn13G2 NaN warning in the DCO operating point
==============================================

Cause
=====

"The temperature limiting function received NaN" comes from the limiter on the thermal node of the npn13G2 model (VBIC with self-heating through rth, switched by selft) and is printed once per ngspice process. A lone npn13G2 prints it in an operating point at V_BE of 0.1 V or below (V_CE of 1.8 V, or every terminal at 0 V), but not at 0.15 V or above, and never with selft=0. In the dco deck it is printed while the operating point passes through such off states on its way in. Its first Newton pass fails and gmin stepping finishes it. With self-heating left on in any one of the six core devices alone it still appears, so no single instance of the core causes it, and the deck without bias_gen and cml_div2 converges directly without it. Where gmin stepping succeeds, the operating point matches the directly converged one within 1 uV on ibias, and a device switched off during a transient does not print it. At slow, with the tank preset by .ic, gmin stepping failed at coarse code 49 and the transient stopped at its first point on xq1 of bias_gen.

Fix
===

The dco bench starts the tank with a 20 ps current kick in place of the .ic preset, so that the operating point is the circuit's own. The warning is still printed once per run of the deck, and the bench fails on any aborted run. Nothing in the circuit was changed for it, because no device sits off at its operating point.
