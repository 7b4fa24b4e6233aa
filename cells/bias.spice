.subckt bias avdd vdd vss iref bias_en bias_fast vtail vcas vsink vhdr ra rb

* control levels on avdd
XLSE avdd vdd vss bias_en en en_b level_shifter
XLSF avdd vdd vss bias_fast fast fast_b level_shifter

* reference switch and diode
XMSW iref en nref vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the pin path in sleep
XMNR0 nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR1 nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate charge of the kick capacitor lifts nref near its level when en rises,
* because the 2 uA pin current alone takes about 70 ns to charge the mirror gates
* sized for the drawn core's tail line: a kick that falls short at ss_cold delays the tail boost
* and leaves the tail low when the first window opens, and a larger one overshoots at ff_hot
XMKR nref en nref vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNRD nref en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vtail diode, 2 uA into 4 tail units
XMNT0 nt nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT1 nt nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWT vtail en nt vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD0 vtail vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD1 vtail vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD2 vtail vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPD3 vtail vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPUT vtail en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake boost, 54 diode units and 27 uA at the same density
* the boost leg is switched at its gates, so that its drains do not kick nref when it stops
XMSWF nfg fast nref vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-down, because fast_b rises before fast falls and a strong one drains nref
XMNFD nfg fast_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNF0 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF1 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF2 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF3 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF4 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF5 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF6 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF7 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF8 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF9 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF10 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF11 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF12 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF13 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF14 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF15 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF16 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF17 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF18 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF19 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF20 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF21 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF22 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF23 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF24 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF25 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF26 fast_g nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF1 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF2 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF3 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF4 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF5 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF6 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF7 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF8 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF9 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF10 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF11 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF12 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF13 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF14 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF15 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF16 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF17 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF18 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF19 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF20 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF21 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF22 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF23 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF24 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF25 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF26 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF27 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF28 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF29 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF30 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF31 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF32 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF33 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF34 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF35 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF36 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF37 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF38 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF39 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF40 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF41 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF42 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF43 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF44 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF45 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF46 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF47 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF48 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF49 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF50 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF51 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF52 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPF53 fast_g fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMJF fast_g fast_b vtail avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ joins the boost diodes to vtail
XMJD vtail fast vtail avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy takes back the charge of the join switch
* the boost node is released when bias_fast falls and held at avdd only in sleep,
* because a pull-up on bias_fast overlaps the join switch and kicks vtail
XMPUF fast_g en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias replica, tail device in triode under a cascode diode
XMNC0 nc nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWC vcas en nc vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB vcas vcas ycas avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCA ycas vcas avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three times the tail density, so the tails keep about 0.65 V
XMPUC vcas en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias boost, four replicas at the same density
XMNCF0 ncf nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCF1 ncf nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCF2 ncf nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNCF3 ncf nfg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWCF vcasf fast ncf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCBF0 vcasf vcasf ycasf0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCAF0 ycasf0 vcasf avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCBF1 vcasf vcasf ycasf1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCAF1 ycasf1 vcasf avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCBF2 vcasf vcasf ycasf2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCAF2 ycasf2 vcasf avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCBF3 vcasf vcasf ycasf3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMCAF3 ycasf3 vcasf avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=8.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJC vcasf fast_b vcas avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPUCF vcasf en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink bias, tail copy into two sink units
XMPS0 ts vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPS1 ts vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPS2 ts vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPS3 ts vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMCS vsink vcas ts avdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5 nf=4 ad=0.87 as=0.87 pd=7.74 ps=7.74
XMNS0 vsink vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNS1 vsink vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSD vsink en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sink bias boost, four times the leg while bias_fast is high
* the boost units are diodes on their own node, because units left on vsink
* pulled it down by about 50 mV when their drains fell at the end of the boost
XMPSF0 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF1 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF2 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF3 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF4 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF5 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF6 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF7 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF8 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF9 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF10 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF11 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF12 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF13 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF14 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPSF15 vsx fast_g avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF0 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF1 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF2 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF3 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF4 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF5 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF6 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNSF7 vsx vsx vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMJS vsx fast vsink vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSXD vsx en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJSD vsink fast_b vsink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half-size dummy for the join switch

* header bias, low-overdrive feed into one header finger and the ring replica
XMNH nh nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=2.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWH ph en nh vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH ph ph avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, below 0.15 V overdrive
XMPUH ph en avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHF vhdr ph avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHR vhdr vhdr rrep vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one header finger
* ring replica, one stage with each inverter tied input to output, at the ring's current per stage
* The static stage needs more top voltage than the running ring at 11 times its current, by about
* 0.3 V at tt and 0.13 V at ff_hot, so the header keeps a gate drive margin at every corner.
xrep rrep vss rep_p rep_n rep_p rep_n ring_stage
XMHD vhdr en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ring top clamps in sleep
XMDA ra en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB rb en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
