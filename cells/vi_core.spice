.subckt vi_core avdd vss inp inn vtail vcas vsink vhdr ra rb

* main pair, n-wells on own sources for tail headroom
XM1 ib inp s1p s1p sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 nf=12 ad=20.3 as=20.3 pd=144.06 ps=144.06 $ 240 um2 for offset
XM2 ia inn s1n s1n sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 nf=12 ad=20.3 as=20.3 pd=144.06 ps=144.06 $ 240 um2 for offset

* small pair, q = 0.25
XM3 ia inp s2p s2p sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 nf=4 ad=5.44 as=5.44 pd=38.95 ps=38.95 $ even fingers, so it splits into two wells
XM4 ib inn s2n s2n sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2 nf=4 ad=5.44 as=5.44 pd=38.95 ps=38.95 $ even fingers, so it splits into two wells

* degeneration, 25 kohm units
XR1_0 s1p r1m vss sky130_fd_pr__res_high_po w=1.41 l=108
XR1_1 r1m s1n vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_0 s2p r2m1 vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_1 r2m1 r2m2 vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_2 r2m2 r2m3 vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_3 r2m3 r2m4 vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_4 r2m4 r2m5 vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_5 r2m5 r2m6 vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_6 r2m6 r2m7 vss sky130_fd_pr__res_high_po w=1.41 l=108
XR2_7 r2m7 s2n vss sky130_fd_pr__res_high_po w=1.41 l=108

* main tail p, 20 units of 0.5 uA
XMT1p0 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p1 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p2 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p3 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p4 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p5 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p6 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p7 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p8 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p9 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p10 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p11 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p12 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p13 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p14 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p15 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p16 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p17 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p18 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1p19 t1p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC1p s1p vcas t1p avdd sky130_fd_pr__pfet_g5v0d10v5 w=20.0 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38

* main tail n, 20 units of 0.5 uA
XMT1n0 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n1 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n2 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n3 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n4 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n5 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n6 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n7 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n8 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n9 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n10 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n11 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n12 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n13 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n14 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n15 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n16 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n17 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n18 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT1n19 t1n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC1n s1n vcas t1n avdd sky130_fd_pr__pfet_g5v0d10v5 w=20.0 l=0.5 nf=20 ad=3.19 as=3.19 pd=28.38 ps=28.38

* small tail p, 3 units
XMT2p0 t2p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2p1 t2p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2p2 t2p vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC2p s2p vcas t2p avdd sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* small tail n, 3 units
XMT2n0 t2n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2n1 t2n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMT2n2 t2n vtail avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=8.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC2n s2n vcas t2n avdd sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* sink a, 3 units of 1 uA
XMSa0 ia vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSa1 ia vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSa2 ia vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sink b, 3 units of 1 uA
XMSb0 ib vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSb1 ib vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSb2 ib vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* headers, 11 fingers each so that the bias replica is one finger
XMHa ia vhdr ra vss sky130_fd_pr__nfet_g5v0d10v5 w=22.0 l=0.5 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48
XMHb ib vhdr rb vss sky130_fd_pr__nfet_g5v0d10v5 w=22.0 l=0.5 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48

.ends vi_core
