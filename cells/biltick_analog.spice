.subckt biltick_analog avdd vdd vss inp inn iref bias_en bias_fast ring_run ring_hold
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10

* converter and bias
xvi avdd vss inp inn vtail vcas vsink vhdr ra rb vi_core
xbias avdd vdd vss iref bias_en bias_fast vtail vcas vsink vhdr ra rb bias

* rings
xring_a ra vss ring_run ring_hold
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa9 pa10
+ na0 na1 na2 na3 na4 na5 na6 na7 na8 na9 na10 ring
xring_b rb vss ring_run ring_hold
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 nb9 nb10 ring

* tap buffers
xtap_a0 vdd vss bias_en pa0 na0 ta0 tap_buffer
xtap_a1 vdd vss bias_en pa1 na1 ta1 tap_buffer
xtap_a2 vdd vss bias_en pa2 na2 ta2 tap_buffer
xtap_a3 vdd vss bias_en pa3 na3 ta3 tap_buffer
xtap_a4 vdd vss bias_en pa4 na4 ta4 tap_buffer
xtap_a5 vdd vss bias_en pa5 na5 ta5 tap_buffer
xtap_a6 vdd vss bias_en pa6 na6 ta6 tap_buffer
xtap_a7 vdd vss bias_en pa7 na7 ta7 tap_buffer
xtap_a8 vdd vss bias_en pa8 na8 ta8 tap_buffer
xtap_a9 vdd vss bias_en pa9 na9 ta9 tap_buffer
xtap_a10 vdd vss bias_en pa10 na10 ta10 tap_buffer
xtap_b0 vdd vss bias_en pb0 nb0 tb0 tap_buffer
xtap_b1 vdd vss bias_en pb1 nb1 tb1 tap_buffer
xtap_b2 vdd vss bias_en pb2 nb2 tb2 tap_buffer
xtap_b3 vdd vss bias_en pb3 nb3 tb3 tap_buffer
xtap_b4 vdd vss bias_en pb4 nb4 tb4 tap_buffer
xtap_b5 vdd vss bias_en pb5 nb5 tb5 tap_buffer
xtap_b6 vdd vss bias_en pb6 nb6 tb6 tap_buffer
xtap_b7 vdd vss bias_en pb7 nb7 tb7 tap_buffer
xtap_b8 vdd vss bias_en pb8 nb8 tb8 tap_buffer
xtap_b9 vdd vss bias_en pb9 nb9 tb9 tap_buffer
xtap_b10 vdd vss bias_en pb10 nb10 tb10 tap_buffer

* estimated wire loads between blocks
cw_vtail vtail vss 30f
cw_vcas vcas vss 30f
cw_vsink vsink vss 20f
cw_vhdr vhdr vss 20f
cw_ra ra vss 15f
cw_rb rb vss 15f

* estimated flip-flop input and wire on each tap output
cff_a0 ta0 vss 5f
cff_a1 ta1 vss 5f
cff_a2 ta2 vss 5f
cff_a3 ta3 vss 5f
cff_a4 ta4 vss 5f
cff_a5 ta5 vss 5f
cff_a6 ta6 vss 5f
cff_a7 ta7 vss 5f
cff_a8 ta8 vss 5f
cff_a9 ta9 vss 5f
cff_a10 ta10 vss 5f
cff_b0 tb0 vss 5f
cff_b1 tb1 vss 5f
cff_b2 tb2 vss 5f
cff_b3 tb3 vss 5f
cff_b4 tb4 vss 5f
cff_b5 tb5 vss 5f
cff_b6 tb6 vss 5f
cff_b7 tb7 vss 5f
cff_b8 tb8 vss 5f
cff_b9 tb9 vss 5f
cff_b10 tb10 vss 5f
.ends
