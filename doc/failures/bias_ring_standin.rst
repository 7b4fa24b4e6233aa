Ring stand-in of the header replica sat at 1.6 V
================================================

The first operating point at tt (``op_tt.sp``) gave vhdr = 2.70 V and a
replica ring top of 1.61 V at 1 uA, against the 1.0 to 1.2 V intended for the
ring top at 11 uA. The pfet_01v8 of the stand-in had its drain and source
swapped, and the 2/0.5 um pfet_01v8 alone needs about 1.0 V at 1 uA.

The diode was rewired and the stand-in resized to a pfet_01v8 of 8/0.15 um
over an nfet_01v8 of 4/0.5 um, which gives 1.19 V at tt, 1.35 V at ss_cold and
0.92 V at ff_hot, and vhdr = 2.22 V at tt. The stand-in is to be replaced by a
replica of the ring once the ring is sized.

The testbenches named here were scratch decks of bias and vi_core with stand-ins for the rings, run by hand with ngspice and not kept in the repository.

The stand-in was later replaced by a replica of the ring: one ring_stage with each inverter tied input to output, fed through the header replica finger at 1 uA, which is the ring's current per stage at +FS.
The stand-in had left 86 mV between its top and the faster ring's top at ff_hot and +FS.
The replica leaves 0.30 V at tt, 0.40 V at ss_cold and 0.13 V at ff_hot (ring_frequency testbench, header_margin_v, 2026-12-22), and the row header_margin holds it above 80 mV at every corner.
