Biltick V/I offset: DC transfer of the converter around balance, loaded by its header, held rings and tap buffers
.param avdd=3.3
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include analog_parts.inc
.include static_controls.inc

* inp stepped around inn at 0.7 V
vinp inp_source 0 0.7
vinn inn_source 0 0.7

* awake, rings held as between conversions
* a running ring has no stable operating point, so the converter is loaded with held rings
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 0
vring_run ring_run_source 0 0

.control
set num_threads=1
save xvi:ra#branch xvi:rb#branch v(inp_source)
* three points 15 mV apart span five sigma of offset, where the transfer is straight to well below 1e-3
dc vinp 0.685 0.7151 15m

* input where the two ring currents are equal, one Newton step from the middle point on the chord slope
* the step is written out because meas dc misses a crossing in the first interval of a sweep
let imbalance = xvi:rb#branch - xvi:ra#branch
let slope = (imbalance[2] - imbalance[0])/(v(inp_source)[2] - v(inp_source)[0])
let offset_mv = (v(inp_source)[1] - imbalance[1]/slope - 0.7)*1e3
print offset_mv
rusage all
.endc
.end
