.include supplies.inc

* The blocks of biltick_analog are placed at the top level, so that .probe can
* read the currents at the converter's pins. Wire loads are those of
* biltick_analog and must follow it.
xvi avdd 0 inp inn vtail vcas vsink vhdr ra rb vi_core
xbias avdd vdd 0 iref bias_en bias_fast vtail vcas vsink vhdr ra rb bias
xchan_a ra 0 vdd bias_en ring_run ring_hold ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ring_channel
xchan_b rb 0 vdd bias_en ring_run ring_hold tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 ring_channel

* estimated wire loads between blocks
cw_vtail vtail 0 30f
cw_vcas vcas 0 30f
cw_vsink vsink 0 20f
cw_vhdr vhdr 0 20f
cw_ra ra 0 15f
cw_rb rb 0 15f

* header currents out of the converter's ring-top pins
.probe i(xvi:9) i(xvi:10)
