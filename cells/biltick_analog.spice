.subckt biltick_analog avdd vdd vss inp inn iref bias_en bias_fast ring_run ring_hold
+ ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10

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
.ends
