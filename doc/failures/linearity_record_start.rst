Spectral floor beside the third harmonic below its row at tt
===========================================================

The whole sign-off run with the 16/5 um kick capacitor (``bash .ci/run`` in a clean clone, commit ac22ffb, 2026-12-22) read a floor margin of 9.96 dB at tt, against the project row's 10 dB, where the run before it with the 12/5 um capacitor had read 12.84 dB. The third harmonic itself moved by only 0.26 dB (-65.04 against -65.30 dBc), so the floor beside it had risen.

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

The later start raised the margin at tt and lowered it at ss_cold, where the harmonic is lowest. The third harmonic read by the two records differs by up to 1.7 dB, which is the size of the uncertainty that the floor leaves in the figure. Neither record holds 10 dB at every corner.

Cause
-----

Copies of the testbench that run to 6.51 us and record from 0.5 us (``signoff sim signoff/biltick.toml vi_linearity`` at each corner, 2026-12-22, 18 to 23 minutes of CPU time a run) were read by the same measure over parts of their records, with the fit weighted by a rectangular, a Hann and a Blackman-Harris window in turn.
The bins beside the harmonic stand at about -72 to -80 dBc at tt and ss_cold. Over four to six periods from 0.5 us, the windows raise the margin by at most 3.9 dB at tt and lower it at ss_cold, so the floor is mostly not the leakage of the ring edges cut at the record's ends.
It changes by several dB from one part of a record to the next, as a broadband signal does, and it falls as the record grows:

.. list-table:: Floor margin (dB) of the same records over whole periods from 0.5 us, rectangular fit
   :header-rows: 1

   * - Periods
     - tt
     - ss_cold
     - ff_hot
   * - 3
     - 6.9
     - 8.8
     - 18.1
   * - 4
     - 9.96
     - 12.5
     - 19.5
   * - 5
     - 13.3
     - 12.3
     - 23.0
   * - 6
     - 13.4
     - 14.4
     - 19.1

Fix
---

The testbench records five whole periods from 0.5 us (tran to 5.51 us), which costs a quarter more CPU time than four.
The measure is unchanged: a rectangular fit over whole periods.
The windowed fits were not kept, as they lowered the floor no more than the longer record and read the harmonic up to 3.9 dB apart from the rectangular fit on the same part of a record.
The figures of the testbench as committed are those of the whole sign-off run named in the README.
