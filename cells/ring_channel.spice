.subckt ring_channel top vss vdd en run hold t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10

xring top vss run hold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 ring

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
.ends ring_channel
