ring gain: one ring and its 11 tap buffers at one ring current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ring_stage.spice
.include ../cells/ring.spice
.include ../cells/tap_buffer.spice

.param vdd=1.8 avdd=3.3 iring=8.5u
.param release=200n settle=1u window=2u cycles=10

* supplies and ring current
Vavdd avdd 0 {avdd}
Vdd vdd 0 {vdd}
Iring avdd top {iring}

* hold, then release
Vrun run 0 pwl(0 0 {release} 0 {release+200p} {vdd})
Vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+200p} 0)
Ven en 0 {vdd}

Xring top 0 run hold p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 ring

* tap buffers with flip-flop input and wire estimates
Xtap0 vdd 0 en p0 n0 tap0 tap_buffer
Xtap1 vdd 0 en p1 n1 tap1 tap_buffer
Xtap2 vdd 0 en p2 n2 tap2 tap_buffer
Xtap3 vdd 0 en p3 n3 tap3 tap_buffer
Xtap4 vdd 0 en p4 n4 tap4 tap_buffer
Xtap5 vdd 0 en p5 n5 tap5 tap_buffer
Xtap6 vdd 0 en p6 n6 tap6 tap_buffer
Xtap7 vdd 0 en p7 n7 tap7 tap_buffer
Xtap8 vdd 0 en p8 n8 tap8 tap_buffer
Xtap9 vdd 0 en p9 n9 tap9 tap_buffer
Xtap10 vdd 0 en p10 n10 tap10 tap_buffer
Cload0 tap0 0 5f
Cload1 tap1 0 5f
Cload2 tap2 0 5f
Cload3 tap3 0 5f
Cload4 tap4 0 5f
Cload5 tap5 0 5f
Cload6 tap6 0 5f
Cload7 tap7 0 5f
Cload8 tap8 0 5f
Cload9 tap9 0 5f
Cload10 tap10 0 5f

* one sleeping tap buffer, inputs at vss as in sleep
* The 22 buffers of both rings are identical at this bias, so their leakage is 22 times this one.
Vdd_sleep vdd_sleep 0 {vdd}
Ven_sleep en_sleep 0 0
Xsleep vdd_sleep 0 en_sleep 0 0 sleep_out tap_buffer

.tran 0.2n {release+settle+window}
.save v(top) v(tap0) i(Vdd) i(Vdd_sleep)

.meas tran t_start when v(tap0)={vdd/2} rise=1 td={release+settle}
.meas tran t_stop when v(tap0)={vdd/2} rise={cycles+1} td={release+settle}
.meas tran freq_mhz param='cycles/(t_stop-t_start)/1e6'
.meas tran top_v avg v(top) from={release+settle} to={release+settle+window}
.meas tran vdd_current avg i(Vdd) from={release+settle} to={release+settle+window}
.meas tran tap_ua param='-vdd_current/11/1u'
.meas tran sleep_current avg i(Vdd_sleep) from={release+settle} to={release+settle+window}
.meas tran sleep_na param='-22*sleep_current/1n'

.end
