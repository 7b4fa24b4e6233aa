Biltick ring gain: one ring channel at one ring current from an ideal source
* A design aid only. The ideal current source stands in for the V/I converter and header,
* so no model parameter may be taken from this testbench.
.param vdd=1.8 avdd=3.3 iring=8.5u
.param release=200n settle=1u window=2u cycles=10
.include ../cells/ring_channel.spice
.include ../cells/ring.spice

* supplies and ring current
vavdd avdd 0 {avdd}
vvdd vdd 0 {vdd}
iring avdd top {iring}

* hold, then release
vrun run 0 pwl(0 0 {release} 0 {release+200p} {vdd})
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+200p} 0)
ven en 0 {vdd}

xchan top 0 vdd en run hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 ring_channel

* flip-flop input and route on each tap, outside the channel, as in the top netlist
cff0 tap0 0 5f
cff1 tap1 0 5f
cff2 tap2 0 5f
cff3 tap3 0 5f
cff4 tap4 0 5f
cff5 tap5 0 5f
cff6 tap6 0 5f
cff7 tap7 0 5f
cff8 tap8 0 5f
cff9 tap9 0 5f
cff10 tap10 0 5f

* one sleeping tap buffer, inputs at vss as in sleep
* The 22 buffers of both rings are identical at this bias, so their leakage is 22 times this one.
vdd_sleep vdd_sleep 0 {vdd}
ven_sleep en_sleep 0 0
xsleep vdd_sleep 0 en_sleep 0 0 sleep_out tap_buffer

* gear, the setting of the ring gain record
.options method=gear
.tran 0.2n {release+settle+window}
.save v(top) v(tap0) i(vvdd) i(vdd_sleep)

.meas tran t_start when v(tap0)={vdd/2} rise=1 td={release+settle}
.meas tran t_stop when v(tap0)={vdd/2} rise={cycles+1} td={release+settle}
.meas tran freq_mhz param='cycles/(t_stop-t_start)/1e6'
.meas tran top_v avg v(top) from={release+settle} to={release+settle+window}
.meas tran vdd_current avg i(vvdd) from={release+settle} to={release+settle+window}
.meas tran tap_ua param='-vdd_current/11/1u'
.meas tran sleep_current avg i(vdd_sleep) from={release+settle} to={release+settle+window}
.meas tran sleep_na param='-22*sleep_current/1n'

.end
