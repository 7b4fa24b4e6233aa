* supplies of the macro, and of the logic with its output buffers
vavdd avdd 0 {avdd}
vvdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* host reference current, a pfet_01v8 mirror on vdd that cannot rise above vdd
* the output leg has a source of its own so that the pin current is known and counted with vdd
vref_host vdd_host 0 {vdd}
viref_pin vdd_pin 0 {vdd}
iref_host host_gate 0 2u
xhost_diode host_gate host_gate vdd_host vdd_host sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhost_out iref host_gate vdd_pin vdd_pin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* column model
rcolumn_p inp_source inp 10k
ccolumn_p inp 0 200f
rcolumn_n inn_source inn 10k
ccolumn_n inn 0 200f
