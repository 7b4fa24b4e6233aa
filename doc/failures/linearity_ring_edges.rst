Third harmonic read from the ring edges
=======================================

The first vi_linearity testbench sampled the header drain currents every 0.5 ns and summed three bins around 3 MHz under a Hann window. A ring draws its current as one charge packet per half-stage step, about 16 fC some 500 million times a second, and point samples fold those packets onto the tone. In the tt record of the whole run the rectangular spectrum's bins at 2.67 and 3.33 MHz, where no harmonic lies, stood at -69 and -68 dBc, and a fit at exactly the harmonic frequencies gave -63.2 dBc where the figure read -61.7. The header devices also vanish from the netlist once the core is drawn.

The testbench now places vi_core, bias and the two ring channels at the top level, with the wire loads of biltick_analog, and reads the header currents at vi_core's ring-top pins with ``.probe``. The record keeps the simulator's own time points. The measure fits an offset, a ramp and harmonics 1 to 7 at exactly 1 MHz over four whole periods, each point weighted by its share of time, so that every edge is integrated whole instead of sampled. It also prints floor_margin_db, the level of the third harmonic over the median of the bins between the second and fourth harmonics.

On synthetic records of two rings at 24 to 30 MHz that draw their whole current as 22 packets a period, the measure reads a -64 dBc third harmonic within 0.1 dB, and within 0.3 dB at -70 dBc (tests/test_measure.py). The repaired testbench at tt (``signoff sim signoff/biltick.toml vi_linearity --corner tt``, 2026-12-22, ring nodes with their wire loads) reads -65.2 dBc, with the floor 13.4 dB below the harmonic. Over three periods the floor stood only 11.3 dB below, which is why the record has four.
The record was later lengthened to five periods, for the reason given in the failure note "Spectral floor beside the third harmonic below its row at tt".
