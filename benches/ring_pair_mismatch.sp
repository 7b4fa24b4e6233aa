Biltick ring pair mismatch: two ring channels at one equal current from ideal sources
* A design aid for mismatch runs. Each ring carries its tap buffers, and only the rings and their
* buffers draw mismatch, so the difference is the rings' own. The ring nodes' wire loads come with the
* channel (its extraction, where signoff has the layout), and the flip-flop loads on the taps are here,
* as in the top netlist.
.param vdd=1.8 avdd=3.3 iring=8.5u
.param release=100n
.include ../cells/ring_channel.spice
.include ../cells/ring.spice

* supplies and two equal ring currents
vavdd avdd 0 {avdd}
vvdd vdd 0 {vdd}
iring_a avdd top_a {iring}
iring_b avdd top_b {iring}

* hold, then release both together
vrun run 0 pwl(0 0 {release} 0 {release+200p} {vdd})
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+200p} 0)
ven en 0 {vdd}

xchan_a top_a 0 vdd en run hold ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ring_channel
xchan_b top_b 0 vdd en run hold tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 ring_channel

* flip-flop input and route on each tap, outside the channel
cff_a0 ta0 0 5f
cff_a1 ta1 0 5f
cff_a2 ta2 0 5f
cff_a3 ta3 0 5f
cff_a4 ta4 0 5f
cff_a5 ta5 0 5f
cff_a6 ta6 0 5f
cff_a7 ta7 0 5f
cff_a8 ta8 0 5f
cff_a9 ta9 0 5f
cff_a10 ta10 0 5f
cff_b0 tb0 0 5f
cff_b1 tb1 0 5f
cff_b2 tb2 0 5f
cff_b3 tb3 0 5f
cff_b4 tb4 0 5f
cff_b5 tb5 0 5f
cff_b6 tb6 0 5f
cff_b7 tb7 0 5f
cff_b8 tb8 0 5f
cff_b9 tb9 0 5f
cff_b10 tb10 0 5f

.control
set num_threads=1
save v(ta0) v(tb0)
* Two rings at one current lock numerically at coarser steps (failure note on the ring lock). Gear at
* 0.05 ns is the setting of the ring pair record (Mismatch records), converged within 0.02 LSB.
option method=gear
tran 0.05n 1.2u 0 0.05n

* twelve periods of each ring after the start has settled
meas tran period_a trig v(ta0) val=0.9 rise=1 td=600n targ v(ta0) val=0.9 rise=13 td=600n
meas tran period_b trig v(tb0) val=0.9 rise=1 td=600n targ v(tb0) val=0.9 rise=13 td=600n
let freq_a_mhz = 12/period_a*1e-6
let freq_b_mhz = 12/period_b*1e-6
let diff_mhz = freq_a_mhz - freq_b_mhz
let diff_codes = 17.6*diff_mhz
print freq_a_mhz freq_b_mhz diff_mhz diff_codes
.endc
.end
