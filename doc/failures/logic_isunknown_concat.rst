Unknown-output check fails on known outputs
===========================================

A scratch Icarus testbench of the control logic, written while the logic was first designed and not kept in the repository, reported an unknown output on every cycle from cycle 29 to the end, while every output printed as 0 or 1. The cause is Icarus Verilog 13.0, whose ``$isunknown`` returns 1 for a concatenation of known values and 0 for a single known vector, as a three-line module showed. With the check rewritten as a reduction XOR compared with ``1'bx`` through ``===``, the same scratch testbench reported no unknown output.

The Icarus reset test of biltick_ctrl, which the logic bench runs beside the Verilator testbench, now makes this check. It tests every output bit on its own, as the bit XORed with 0 compared with ``1'bx`` through ``===`` (which also catches a floating bit), and applies ``$isunknown`` to nothing.
