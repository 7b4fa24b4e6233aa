Biltick V/I converter noise: the drawn core with its bias, headers and fixed ring loads
.param avdd=3.3
.include ../cells/bias.spice
.include ../cells/ring_stage.spice
.include ../cells/level_shifter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../benches/supplies.inc
.include ../benches/static_controls.inc
.include ../benches/ring_loads.inc

xvi avdd 0 inp inn vtail vcas vsink vhdr ra rb vi_core
xbias avdd vdd 0 iref bias_en bias_fast vtail vcas vsink vhdr ra rb bias

* estimated wire loads between blocks
cw_vtail vtail 0 30f
cw_vcas vcas 0 30f
cw_vsink vsink 0 20f
cw_vhdr vhdr 0 20f

* awake, rings replaced by their loads
vbias_en bias_en_source 0 {vdd}
vbias_fast bias_fast_source 0 0
vring_run ring_run_source 0 0

* differential input around 0.7 V
vdiff diff 0 0 ac 1
vcm cm 0 0.7
einp inp_source cm diff 0 0.5
einn inn_source cm diff 0 -0.5

* ring-top current difference as a voltage, 1 V per A
hsense_a sense_a 0 vsense_a 1
hsense_b sense_b 0 vsense_b 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsense_a) i(vsense_b)
dc vdiff -10m 10m 5m
let idiff = i(vsense_a) - i(vsense_b)
wrdata vi_core_transfer.txt idiff

* default sparse solver, because KLU breaks .noise
* Every device's share is kept, so that the column model's resistors can be read apart.
delete all
noise v(sense_a, sense_b) vdiff dec 20 100 10g 1
setplot noise1
wrdata vi_core_noise.txt onoise_spectrum onoise_rcolumn_p onoise_rcolumn_n
rusage all
.endc
.end
