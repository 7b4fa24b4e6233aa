.subckt tap_buffer vdd vss en p n out

* input pair
Xinput_p drain_p p tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ flips the load at a 0.6 V ring top, ff_hot
Xinput_n drain_n n tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ flips the load at a 0.6 V ring top, ff_hot

* load limiters
* Each side has its own limiter. A shared one is drained by the side being pulled
* down and starves the side rising, which slowed the falling output to 6.5 ns at ff_hot.
Xlimit_p head_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA, below what a near-threshold input pair sinks
Xlimit_n head_n vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA, below what a near-threshold input pair sinks

* cross-coupled load
Xload_p drain_p drain_n head_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the limiter sets the strength
Xload_n drain_n drain_p head_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the limiter sets the strength

* footer and sleep pull-up
Xfooter tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop under one input device
* drain_p is pulled to vdd in sleep, so the output inverter never sees a floating gate.
Xsleep_up drain_p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter
* Every pfet here is at least 0.22 um long. At 0.15 um an off pfet_01v8 leaks
* about 44 nA/um at ff_hot, against 18 pA/um at 0.22 um.
* drain_p rises only through its limiter, far slower than the input pair pulls it down, so the
* output falls late. A minimum pull-up lowers the threshold to meet the slow edge earlier and
* delays the fast one, which evens the tap steps that a conversion counts.
Xout_up out drain_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, for the low threshold
Xout_down out drain_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
