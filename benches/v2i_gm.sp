* v2i_gm: the v2i's transconductance as the loop drives it, a DC sweep of the ring's tail line
* What it shows (design review F9, its note on the loop-gain spread): the loop's gain goes as the
* v2i's G = dI_tail/dvtune (Icp is a fixed fraction of the ring's current, so Icp x Kvco / N =
* d ln f / d ln I x (Icp / I_tail) x fref x G), so G's spread over the window and the corners is
* the spread of the bandwidth rows that the circuit sets.
* Circuit: benches/tailfeed.sp (the bias sourcing its 20 uA into the v2i's diode, the v2i running,
* filtered, the ring's own 27-unit tail diode with the stage tails' gates as its load); vtune from
* a source (the loop filter's R3 carries no DC current); supply through 0.5 ohm.
* Prints: itail_ua_v0700 / _v0800 / _v0900 (the tail diode's current) and g_ms_v0700 / _v0800 /
* _v0900 (its slope, ngspice deriv on the 10 mV grid). Seconds on one core (design runs,
* make v2i-gm; results in doc/results/v2i-gm-CORNER.txt). Not judged by any row.
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../benches/tailfeed.sp

Vdd vdds 0 {vdd}
Rsup vdds vdd 0.5
Vtn vtune 0 0.8
Xtf vtune itail vdd 0 tailfeed

.control
set num_threads=1
dc vtn 0.6 1.0 0.01
let it = abs(i(v.xtf.vdi))
let g = deriv(it)
meas dc itail_v0700 find it at=0.70
meas dc itail_v0800 find it at=0.80
meas dc itail_v0900 find it at=0.90
meas dc g_v0700 find g at=0.70
meas dc g_v0800 find g at=0.80
meas dc g_v0900 find g at=0.90
let ia = itail_v0700*1e6
let ib = itail_v0800*1e6
let ic = itail_v0900*1e6
let ga = g_v0700*1e3
let gb = g_v0800*1e3
let gc = g_v0900*1e3
echo "itail_ua_v0700 = $&ia"
echo "itail_ua_v0800 = $&ib"
echo "itail_ua_v0900 = $&ic"
echo "g_ms_v0700 = $&ga"
echo "g_ms_v0800 = $&gb"
echo "g_ms_v0900 = $&gc"
.endc
.end
