.subckt ring_channel top vss vdd en run hold t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10

xring top vss run hold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 ring

* estimated route of each ring node to the next stage and its tap buffer
* About 20 um of met1 at 0.13 fF/um: area 25.8 aF/um2 at 0.14 um width, fringe 2 x 40.6 aF/um and
* one neighbour at minimum spacing 44 aF/um (sky130A Magic tech file, ngspice extraction style).
cw_p0 p0 vss 2.6f
cw_p1 p1 vss 2.6f
cw_p2 p2 vss 2.6f
cw_p3 p3 vss 2.6f
cw_p4 p4 vss 2.6f
cw_p5 p5 vss 2.6f
cw_p6 p6 vss 2.6f
cw_p7 p7 vss 2.6f
cw_p8 p8 vss 2.6f
cw_p9 p9 vss 2.6f
cw_p10 p10 vss 2.6f
cw_n0 n0 vss 2.6f
cw_n1 n1 vss 2.6f
cw_n2 n2 vss 2.6f
cw_n3 n3 vss 2.6f
cw_n4 n4 vss 2.6f
cw_n5 n5 vss 2.6f
cw_n6 n6 vss 2.6f
cw_n7 n7 vss 2.6f
cw_n8 n8 vss 2.6f
cw_n9 n9 vss 2.6f
cw_n10 n10 vss 2.6f

* tap buffers
xtap0 vdd vss en p0 n0 t0 tap_buffer
xtap1 vdd vss en p1 n1 t1 tap_buffer
xtap2 vdd vss en p2 n2 t2 tap_buffer
xtap3 vdd vss en p3 n3 t3 tap_buffer
xtap4 vdd vss en p4 n4 t4 tap_buffer
xtap5 vdd vss en p5 n5 t5 tap_buffer
xtap6 vdd vss en p6 n6 t6 tap_buffer
xtap7 vdd vss en p7 n7 t7 tap_buffer
xtap8 vdd vss en p8 n8 t8 tap_buffer
xtap9 vdd vss en p9 n9 t9 tap_buffer
xtap10 vdd vss en p10 n10 t10 tap_buffer

* estimated flip-flop input and wire on each tap output
cff0 t0 vss 5f
cff1 t1 vss 5f
cff2 t2 vss 5f
cff3 t3 vss 5f
cff4 t4 vss 5f
cff5 t5 vss 5f
cff6 t6 vss 5f
cff7 t7 vss 5f
cff8 t8 vss 5f
cff9 t9 vss 5f
cff10 t10 vss 5f
.ends ring_channel
