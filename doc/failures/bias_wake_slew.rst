Tail and sink bias not settled when the first window opens
==========================================================

This failure is open. In the wake testbench (``wake_tt.sp`` and
``wake_ffhot.sp``, bias_fast falling 250 ns after bias_en rises) the main tail
current is 1.2 % low at tt and 0.8 % low at ff_hot 350 ns after the wake,
against 0.5 %, and the ring current is 14 % high at tt because vsink is still
0.1 V low.

The boost does not converge before bias_fast falls. vtail must first slew
about 1.4 V on roughly 2 pF with the 20 uA of the boost, which takes close to
150 ns, and the reference node needs another 50 ns to charge through the 2 uA
pin current. Only the last 50 ns of the boost are spent on the 23 ns
exponential settling. vsink is slower still, because the sinks carry about
0.36 pF of gate area for matching and their bias leg carries 2 uA plus a 2 uA
boost.

Candidate fixes are a longer boost (N_FAST near 30 cycles with the window at
40), a larger boost current for the first part of the boost only, and a boost
on the sink bias in proportion to its gate area. None has been run yet.
