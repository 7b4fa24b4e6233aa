.subckt ring top vss run hold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10

* stage k drives stage k+1, stage 10 closes both loops
Xstage0 top vss p10 n10 p0 n0 ring_stage
Xstage1 top vss p0 n0 p1 n1 ring_stage
Xstage2 top vss p1 n1 p2 n2 ring_stage
Xstage3 top vss p2 n2 p3 n3 ring_stage
Xstage4 top vss p3 n3 p4 n4 ring_stage
Xstage5 top vss p4 n4 p5 n5 ring_stage
Xstage6 top vss p5 n5 p6 n6 ring_stage
Xstage7 top vss p6 n6 p7 n7 ring_stage
Xstage8 top vss p7 n7 p8 n8 ring_stage
Xstage9 top vss p8 n8 p9 n9 ring_stage
Xstage10 top vss p9 n9 p10 n10 ring_stage

* hold switches
Xhold_n n0 hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ full 1.8 V gate drive
Xhold_p p0 run top top sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate drive is only the ring top, so wide

.ends
