Tail bias kicked when bias_fast falls
=====================================

The tail current read 3.4 % low 100 ns after bias_fast fell in the wake
testbench at tt (``wake_tt.sp``, bias_en and bias_fast rising at 10 ns,
bias_fast falling at 260 ns). vtail stepped up by about 11 mV on the falling
edge and then recovered with the 150 ns time constant of the single diode.

Two causes were found. The boost node pull-up was driven by bias_fast and
turned on while the join switch was still closed, so it pulled vtail towards
avdd. After that was removed, the boost leg was still switched at its drains,
and its gate pull-down (driven by the complement, which rises first) drained
the reference node from 0.99 V to 0.40 V for about 10 ns, starving the vtail
leg.

The boost node is now pulled up in sleep only, the boost leg is switched at
its gates through a weak pull-down (0.42/8 um), and a half-size dummy on the
join switch takes back its charge. The same run then gave a tail error of
0.02 % at tt and -0.12 % at ff_hot, before the cascode bias was made faster
(see the note on wake slewing).

The testbenches named here were scratch decks of bias and vi_core with stand-ins for the rings, run by hand with ngspice and not kept in the repository.
