Lines that stop one column short
================================

The first extraction found one finger of MC2p with its source on a floating net, and one finger of the header MHa likewise.
The source line of each was drawn from its first source column to the second-last column of the device, which is the last source column only when the finger count is even.
MC2p has three fingers and MHa eleven, so the via on the last source column was never reached.

Every line now runs from the first to the last column of its device, so it reaches every via whatever the finger count.
The planted layout fault tests/faults/layout_header_source.patch brings back the header case, and LVS refuses it.
