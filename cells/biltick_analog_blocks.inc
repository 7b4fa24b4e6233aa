* converter and bias
xvi avdd vss inp inn vtail vcas vsink vhdr ra rb vi_core
xbias avdd vdd vss iref bias_en bias_fast vtail vcas vsink vhdr ra rb bias

* rings with their tap buffers
xchan_a ra vss vdd bias_en ring_run ring_hold ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ring_channel
xchan_b rb vss vdd bias_en ring_run ring_hold tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 ring_channel

* estimated wire loads between blocks
cw_vtail vtail vss 30f
cw_vcas vcas vss 30f
cw_vsink vsink vss 20f
cw_vhdr vhdr vss 20f
cw_ra ra vss 15f
cw_rb rb vss 15f

* estimated flip-flop input and route from each tap buffer to the logic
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
