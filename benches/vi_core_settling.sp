Biltick drawn V/I core: settling of the ring-top currents after a full-scale input step, fixed ring loads
.param avdd=3.3
.include ring_loads.inc

* bias at the corner's operating point
* Read from the bias block awake with both rings held and the inputs at 0.7 V, an op of the drawn core with
* its bias, headers and held rings (2026-12-23, working tree after commit c8cee52 with the drawn channel).
* The ring current there is 8.61, 8.47 and 8.77 uA at tt, ss_cold and ff_hot. The three corners differ
* in avdd, which picks the set.
.param vtail={avdd < 3.15 ? 1.5396 : avdd > 3.45 ? 2.3046 : 1.9068}
.param vcas={avdd < 3.15 ? 1.2289 : avdd > 3.45 ? 1.9480 : 1.5833}
.param vsink={avdd < 3.15 ? 1.3102 : avdd > 3.45 ? 1.2513 : 1.2822}
.param vhdr={avdd < 3.15 ? 2.5950 : avdd > 3.45 ? 1.8546 : 2.2995}

xvi avdd 0 inp inn vtail vcas vsink vhdr ra rb vi_core

vavdd avdd 0 {avdd}
vvtail vtail 0 {vtail}
vvcas vcas 0 {vcas}
vvsink vsink 0 {vsink}
vvhdr vhdr 0 {vhdr}

* -FS to +FS at 20 ns, 1 ns edges, through the column model
vinp inp_source 0 pwl(0 0.6 20n 0.6 21n 0.8)
vinn inn_source 0 pwl(0 0.8 20n 0.8 21n 0.6)
rcolumn_p inp_source inp 10k
ccolumn_p inp 0 200f
rcolumn_n inn_source inn 10k
ccolumn_n inn 0 200f

.tran 0.1n 300n 0 0.1n

.control
set num_threads=1
save i(vsense_a) i(vsense_b)
run

* last crossing of the 0.1 % band around the final difference
let idiff = i(vsense_a) - i(vsense_b)
meas tran idiff_before avg idiff from=10n to=20n
meas tran idiff_after avg idiff from=280n to=300n
let error = abs(idiff - idiff_after)/abs(idiff_after - idiff_before)
meas tran band_exit when error=1e-3 cross=last
let settle_ns = (band_exit - 20e-9)*1e9
let step_ua = (idiff_after - idiff_before)*1e6
print settle_ns step_ua
rusage all
.endc
.end
