Ring held in common mode
========================

With the first stage sizing (forward nmos 1.26/0.22 um, forward pmos 2.52/0.22 um, hold pfet 5.04/0.15 um) the hold pfet lost to the forward nmos of stage 0.
In a hold-and-release transient of the ring with its 11 tap buffers at 8.5 uA, p0 sat at 0.28 V under a 0.78 V top at tt and at 0.05 V under a 0.88 V top at ss_cold.
The p half therefore stopped in the state of the n half, and at release p0 fell 42 ns (tt) and 46 ns (ss_cold) after n0 rose.

The cause is the weak pull-up near threshold.
At a 0.8 V gate drive and tt, pfet_01v8 carries 0.36 uA/um at 0.22 um and 2.1 uA/um at 0.15 um, against 8.2 uA/um for nfet_01v8 at 0.22 um.

The stage was rebalanced with 0.15 um pmos and a long nmos (0.42/0.75 um), and the hold pfet was widened to 10 um.
The same transient at ss_cold then held p0 at 0.835 V under a 0.881 V top, and at release n0 rose after 1.0 ns and p0 fell after 1.7 ns.
