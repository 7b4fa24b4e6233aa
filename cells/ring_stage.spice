.subckt ring_stage top vss in_p in_n out_p out_n

* forward inverters
* The pmos is kept at 0.15 um because pfet_01v8 carries about six times less at
* 0.22 um at a 0.8 V gate drive.
Xforward_p_up out_p in_p top top sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ width sets the ring gain with the drawn wiring
Xforward_p_down out_p in_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls down against the latch pfet
Xforward_n_up out_n in_n top top sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.55 as=0.55 pd=4.38 ps=4.38 $ width sets the ring gain with the drawn wiring
Xforward_n_down out_n in_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls down against the latch pfet

* latch pair
* Only pfets couple the two halves. Long latch nfets at minimum width loaded every ring node
* with about 0.95 um2 of gate, and with the drawn wiring the rings lost a quarter of their gain.
Xlatch_p_up out_p out_n top top sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ forward width / 3
Xlatch_n_up out_n out_p top top sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.18 as=0.18 pd=1.84 ps=1.84 $ forward width / 3

.ends
