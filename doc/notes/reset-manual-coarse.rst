==========================================
Unknown port write reached the coarse bank
==========================================

Cause
=====

The gains of the next gear and the coarse port lines were made flops to meet setup at slow (doc/notes/logic-setup-slack.rst). The new coarse flop took its next value through a conditional operator on the register port's write decode, ``writing[ADDR_MANUAL] ? cfg_wdata[6:0] : stored``. The reset test holds every input but rst_n unknown, so the decode was unknown after reset, and Icarus merged both arms of the operator bit by bit. The six coarse bank lines went unknown from the first edge after reset (reset_unknown_outputs failed with 6 bits in the CI run on c96fec5).

Fix
===

The forward is an ``always_comb`` with ``if (write && cfg_addr == ADDR_MANUAL)``, the same form as the register's own write. An unknown write then leaves the stored manual setting in force in simulation, as it already did in the register, and the synthesised logic is the same multiplexer. The reset bench then gave 0 unknown bits of 46, the RTL testbench passed (4 tests) and the logic bench passed its 26 cases with no failure (development runs on 593e9b3).

Note that this is the simulator's reading of an unknown condition in an ``if``, and the hardware still needs the register port to be driven, or its write held low, once reset is released.
