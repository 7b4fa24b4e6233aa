Biltick drawn V/I core: systematic input offset, loaded by its header, bias and held rings
.param avdd=3.3
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/ring_stage.spice
.include ../cells/tap_buffer.spice
.include ../cells/bias.spice
.include ../cells/level_shifter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include analog_parts.inc
.include static_controls.inc

* inp stepped around inn at 0.7 V
vinp inp_source 0 0.7
vinn inn_source 0 0.7

* awake with the rings held, because a running ring has no operating point
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 0
vring_run ring_run_source 0 0

.control
set num_threads=1
save xvi:ra#branch xvi:rb#branch v(inp_source)
dc vinp 0.695 0.7051 5m

* balance of the ring currents, one Newton step from the middle point on the chord slope
let imbalance = xvi:rb#branch - xvi:ra#branch
let slope = (imbalance[2] - imbalance[0])/(v(inp_source)[2] - v(inp_source)[0])
let offset_mv = (v(inp_source)[1] - imbalance[1]/slope - 0.7)*1e3
let ring_ua = -(xvi:ra#branch[1] + xvi:rb#branch[1])*0.5e6
let gain_ua_per_v = slope*1e6
print offset_mv ring_ua gain_ua_per_v
rusage all
.endc
.end
