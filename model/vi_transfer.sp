Biltick model parameters: DC transfer of the converter to the current that reaches each ring
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../benches/analog_parts.inc
.include ../benches/static_controls.inc

* differential input around 0.7 V
vdiff vd 0 0
einp inp_source 0 vol='0.7 + v(vd)/2'
einn inn_source 0 vol='0.7 - v(vd)/2'

* awake, rings held as between conversions
* a running ring has no stable operating point, so the converter is loaded with held rings
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 0
vring_run ring_run_source 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xvi:ra#branch xvi:rb#branch v(vd)
* 48 points from -0.235 to 0.235 V for a cubic fit, each 5 mV off the comparison levels of the
* transistor reference, so that none of them enters the fit, and 10 mV beyond the outer fit levels
dc vdiff -0.235 0.2351 10m
wrdata vi_transfer.txt xvi:ra#branch xvi:rb#branch
rusage all
.endc
.end
