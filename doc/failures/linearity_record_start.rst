Spectral floor beside the third harmonic below its row at tt
===========================================================

This failure is open. The whole sign-off run with the 16/5 um kick capacitor (``bash .ci/run`` in a clean clone, commit ac22ffb, 2026-12-22) read a floor margin of 9.96 dB at tt, against the project row's 10 dB, where the run before it with the 12/5 um capacitor had read 12.84 dB. The third harmonic itself moved by only 0.26 dB (-65.04 against -65.30 dBc), so the floor beside it had risen.

The floor is the median of six bins between the second and the fourth harmonic. Two things lie there besides the converter's own output: the residue of the ring edges, which no whole number of tone periods holds exactly, and the decay of the bias lines, which are still settling when the record starts 500 ns after the bias is switched on. The measure was run again on the tt record of that run over parts of it:

.. list-table::
   :header-rows: 1

   * - Part of the record
     - Third harmonic (dBc)
     - Floor margin (dB)
   * - 4 periods from 0.5 us
     - -65.04
     - 9.96
   * - 3 periods from 0.5 us
     - -65.87
     - 6.65
   * - 3 periods from 1.5 us
     - -65.78
     - 13.10

A copy of the testbench that records four whole periods from 1 us (``signoff sim signoff/biltick.toml vi_linearity`` at each corner, 2026-12-22, 321 to 450 s of CPU time a run) read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Third harmonic (dBc)
     - Floor margin (dB)
   * - tt
     - -63.30
     - 10.8
   * - ss_cold
     - -70.33
     - 2.67
   * - ff_hot
     - -58.53
     - 18.01

The later start raised the margin at tt and lowered it at ss_cold, where the harmonic is lowest, so the ring edges' residue sets the floor there. The third harmonic read by the two records differs by up to 1.7 dB, which is the size of the uncertainty that the floor leaves in the figure. The testbench keeps its record from 0.5 us. Neither record holds 10 dB at every corner, and the row stays in the pending list until the floor is lowered, for example by a longer record or by filtering the edges before the fit. The third-harmonic row itself holds with at least 3.75 dB to spare in both records.
