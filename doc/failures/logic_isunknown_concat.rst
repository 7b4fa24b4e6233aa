Unknown-output check fails on known outputs
===========================================

The first run of the control logic's self-checking Icarus testbench reported an unknown output on every cycle from cycle 29 to the end, while every output printed as 0 or 1. The cause is Icarus Verilog 13.0, whose ``$isunknown`` returns 1 for a concatenation of known values and 0 for a single known vector, as a three-line module shows. The check was rewritten as a reduction XOR compared with ``1'bx`` through ``===``, and the same testbench then passed with no unknown output. A reset test in Icarus must not apply ``$isunknown`` to a concatenation.
