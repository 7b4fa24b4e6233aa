Biltick ring jitter: a ring channel running at the mid-scale current, and one stage held at its switching point
.param avdd=3.3
.include ../cells/ring_channel.spice
.include ../cells/ring.spice

* mid-scale ring current, from an op of the drawn core with its bias and held rings
* (2026-12-23, working tree after commit c8cee52 with the drawn channel)
.param iring={avdd < 3.15 ? 8.467u : avdd > 3.45 ? 8.774u : 8.607u}

vavdd avdd 0 {avdd}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* extracted ring channel fed by an ideal source in place of the converter, released at 20 ns
iring avdd top {iring}
vrun run 0 pwl(0 0 20n 0 20.2n {vdd})
vhold hold 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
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

* schematic stage at its switching point
* The channel's extraction is flat, so the held stage is the schematic stage, with the wiring of p5 and
* n5 from the channel's extraction on its outputs. Each inverter's input is tied to its output, as in
* the bias replica, and the stage drives the next stage and a tap buffer as in the ring. The next
* stage's outputs sit on a third stage tied the same way, so that every node rests at the trip point.
* The top is moved to the ring's average after the transient.
vstage_top stage_top 0 0.9
xstage stage_top 0 out_p out_n out_p out_n ring_stage
xnext stage_top 0 out_p out_n next_p next_n ring_stage
xthird stage_top 0 next_p next_n next_p next_n ring_stage
xtap vdd 0 en out_p out_n tap_out tap_buffer
* drawn wiring of p5 and n5, with every net but the opposite node taken as ground
cw_p out_p 0 5.24f
cw_n out_n 0 5.42f
cw_pn out_p out_n 1.01f
* flip-flop input and route on the tap output
cff_stage tap_out 0 5f
iprobe 0 out_p dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(top) v(xchan.p5) v(xchan.n5)
tran 0.05n 800n 0 0.05n

* ring frequency, top voltage and differential slew at the crossings of stage 5
let stage5 = v(xchan.p5) - v(xchan.n5)
let slope5 = deriv(stage5)
meas tran first_rise when stage5=0 rise=1 td=300n
meas tran last_rise when stage5=0 rise=9 td=300n
meas tran average_top avg v(top) from=300n to=800n
meas tran rise1 find slope5 when stage5=0 rise=1 td=300n
meas tran rise2 find slope5 when stage5=0 rise=2 td=300n
meas tran rise3 find slope5 when stage5=0 rise=3 td=300n
meas tran rise4 find slope5 when stage5=0 rise=4 td=300n
meas tran fall1 find slope5 when stage5=0 fall=1 td=300n
meas tran fall2 find slope5 when stage5=0 fall=2 td=300n
meas tran fall3 find slope5 when stage5=0 fall=3 td=300n
meas tran fall4 find slope5 when stage5=0 fall=4 td=300n
let ring_freq_mhz = 8/(last_rise - first_rise)/1e6
let ring_top_v = average_top
let slew_v_per_ns = (rise1 + rise2 + rise3 + rise4 - fall1 - fall2 - fall3 - fall4)/8/1e9
print ring_freq_mhz ring_top_v slew_v_per_ns

* noise of the stage at the ring's top voltage, on the default sparse solver because KLU breaks .noise
alter vstage_top dc = ring_top_v
delete all
op
let stage_v = v(out_p)
let stage_top_v = v(stage_top)
print stage_v stage_top_v
noise v(out_p, out_n) iprobe dec 20 1meg 100g
setplot noise1
wrdata ring_stage_noise.txt onoise_spectrum
rusage all
.endc
.end
