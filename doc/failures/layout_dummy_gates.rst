Dummy fingers left on the bias lines
====================================

In the first drawing the gate bar of each tail row and sink row ran over every finger, dummies included, so each dummy had its drain and source on the supply and its gate on vtail or vsink.
LVS counted them as devices that the schematic does not have (pfet_g5v0d10v5 13 in the layout against 12, nfet_g5v0d10v5 5 against 4, "port vtail also has 1 pfet_g5v0d10v5 gate", from ``signoff extract signoff/vi_core.toml``).
A device is dropped as a shorted dummy only when every terminal is on one net.

The gate bar now stops at the first and last used finger, the gate contact of every dummy is strapped to the ring below it (avdd for the tails, vss for the sinks), and the bar reaches the bias line through metal2 above the dummy contacts.
The layout then matched with 72 devices and 10 ports.
