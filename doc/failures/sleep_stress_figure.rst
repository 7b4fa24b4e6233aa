Sleep stress figure read the vdd rail
=====================================

The power-down testbench printed the largest of ra, rb and vdd as the stress on the 1.8 V devices.
vdd is above both ring tops in sleep, so the figure read vdd itself (1.89 V at ff_hot) and never showed the ring tops' margin.
The row ran at ff_hot alone, although vhdr, which bounds the ring tops, is highest at ss_cold.
The header replica's ring stage was not read at all.

The testbench now prints ring_top_v, the largest of ra, rb and the replica top rrep from sleep entry on, as a figure of its own, and lv_stress_v takes it in.
Both rows (ring_top_sleep and device_stress_sleep) hold at every corner.
