Biltick ring channel: ring frequency at the mid-scale ring current, fed through a header
* The converter is an ideal source at the ring current of zero input (iring), and the header a copy of
* the converter's own, its gate held at the bias's vhdr. Both come from an op of the drawn core with its
* bias, headers and held rings at each corner, and are parameters of the corners, because vhdr follows
* the process and temperature more than avdd.
.param vdd=1.8 avdd=3.3 iring=8.61u vhdr=2.2995
.param release=200n
.include ../cells/ring_channel.spice
.include ../cells/ring.spice
.include ../cells/ring_stage.spice
.include ../cells/tap_buffer.spice

* supplies, ring current and header
vavdd avdd 0 {avdd}
vvdd vdd 0 {vdd}
vhdr vhdr 0 {vhdr}
iring avdd ia {iring}
xheader ia vhdr top 0 sky130_fd_pr__nfet_g5v0d10v5 w=22.0 l=0.5 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48

* hold, then release
vrun run 0 pwl(0 0 {release} 0 {release+200p} {vdd})
vhold hold 0 pwl(0 {vdd} {release} {vdd} {release+200p} 0)
ven en 0 {vdd}

xchan top 0 vdd en run hold tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 ring_channel

* flip-flop input and route on each tap, outside the channel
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

.options method=gear

.control
set num_threads=1
save v(tap0) v(top)
tran 0.2n 2.3u 0 0.2n

* ten periods after the ring top has settled from the release, down to 9 MHz
meas tran ten_periods trig v(tap0) val=0.9 rise=1 td=1.2u targ v(tap0) val=0.9 rise=11 td=1.2u
let freq_mhz = 10/ten_periods*1e-6
print freq_mhz
meas tran top_v avg v(top) from=1.2u to=2.3u
rusage all
.endc
.end
