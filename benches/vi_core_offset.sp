Biltick drawn V/I core: systematic input offset, loaded by its header, bias and held rings
.param avdd=3.3
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/ring_stage.spice
.include ../cells/tap_buffer.spice
.include ../cells/bias.spice
.include ../cells/level_shifter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include supplies.inc
.include static_controls.inc

* blocks of biltick_analog at the top level, so that .probe reaches the ring tops
xvi avdd 0 inp inn vtail vcas vsink vhdr ra rb vi_core
xbias avdd vdd 0 iref bias_en bias_fast vtail vcas vsink vhdr ra rb bias
xchan_a ra 0 vdd bias_en ring_run ring_hold ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ring_channel
xchan_b rb 0 vdd bias_en ring_run ring_hold tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 ring_channel

* wire loads between blocks, as in biltick_analog
cw_vtail vtail 0 30f
cw_vcas vcas 0 30f
cw_vsink vsink 0 20f
cw_vhdr vhdr 0 20f
cw_ra ra 0 15f
cw_rb rb 0 15f

.probe i(xchan_a:1) i(xchan_b:1)

* inp stepped around inn at 0.7 V
vinp inp_source 0 0.7
vinn inn_source 0 0.7

* awake with the rings held, because a running ring has no operating point
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 0
vring_run ring_run_source 0 0

.control
set num_threads=1
save xchan_a:top#branch xchan_b:top#branch v(inp_source)
dc vinp 0.695 0.7051 5m

* balance of the ring currents, one Newton step from the middle point on the chord slope
let imbalance = xchan_a:top#branch - xchan_b:top#branch
let slope = (imbalance[2] - imbalance[0])/(v(inp_source)[2] - v(inp_source)[0])
let offset_mv = (v(inp_source)[1] - imbalance[1]/slope - 0.7)*1e3
let ring_ua = (xchan_a:top#branch[1] + xchan_b:top#branch[1])*0.5e6
let gain_ua_per_v = slope*1e6
print offset_mv ring_ua gain_ua_per_v
.endc
.end
