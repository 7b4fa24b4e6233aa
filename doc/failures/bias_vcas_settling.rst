Cascode bias settled in about 300 ns
====================================

In the wake testbench at tt (``wake_tt.sp``) vcas was still 65 mV above its
final 1.55 V when the first window opens, 350 ns after bias_en rises, and the
sink bias followed it. The replica drove 1 uA into about 150 fF, most of it
the gates of its triode tail strings (two strings of three tail units each).

The strings were replaced by one device of the same ratio to the tail
density (1.0/8.5 um against 1.5/8.5 um per 0.5 uA unit), which cuts the gate
area from 76 um2 to 8.5 um2. vcas now settles within 1 mV by 300 ns, and the
tails keep 0.64 V across them at tt and 0.59 V at ss_cold.

The testbenches named here were scratch decks of bias and vi_core with stand-ins for the rings, run by hand with ngspice and not kept in the repository.
