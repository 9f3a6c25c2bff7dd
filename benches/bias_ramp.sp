* bias ramp bench - the bias with its loads powered up by a linear supply ramp, every node from 0 V
* Circuit: the lines of blocks/pll.sp that the bias drives: bias, preset (preset_en high), loop
* filter and v2i (settle = preset_en, as in pll), the ring's tail line held at the supply through a
* 0 V meter (the ring stopped; the v2i's shares still sink their current). pd low through 1 kohm and
* preset_en high through 1 kohm, as the logic drives them out of reset; preset_en follows the supply.
* Supply: an ideal source ramped linearly from 0 V to vdd in tramp, through 0.2 ohm; the transient
* starts with every node at 0 V (uic, no operating point).
* Runs: tramp = 10 ns (the other benches ramp in 50 to 100 ns), 1 us, 10 us, 100 us and 1 ms,
* each read 1.5 us after the supply is up (the 75-cycle wait after rst_n at 50 MHz: the earliest
* the search can read the preset).
* Prints (judged): vtap_v, the tap at that time, once for each ramp. Not judged, at that time:
* vtap_v_r<ramp>, vtune_v_r<ramp> (the preset holds vtune there), itail_ua_r<ramp> (the v2i's
* shares); and t_tap_us_r<ramp>, the last time point, from the supply's arrival, at which vtap was
* outside 0.75 to 0.85 V.
* signoff's bench bias_ramp (row preset_after_ramp); make bias-ramp (design runs, benches/corner.sh).
.include ../blocks/bias.sp
.include ../blocks/preset.sp
.include ../blocks/lf.sp
.include ../blocks/v2i.sp

.param tramp=100u
Vsup vs 0 dc 0 pwl(0 0 {tramp} {vdd})
Rsup vs vdd 0.2
* the logic's outputs: pd low, preset_en high (a logic high follows the supply)
Rpd pd 0 1k
Een ens 0 vs 0 1
Ren ens preset_en 1k

Xbias vdd 0 pd ib_fix vtap bias
Xpre  vtap vctrl vc1 preset_en vdd 0 preset
Xlf   vctrl vc1 vtune 0 lf
Xv2i  vtune ib_fix itail preset_en pd vdd 0 v2i
* the ring's tail line at the supply through a 0 V meter
Vtail vdd itail 0
* the wire loads of blocks/pll.sp on these lines
Cw_vctrl vctrl 0 10f
Cw_vc1   vc1 0 6f
Cw_vtune vtune 0 6f
Cw_itail itail 0 16f
Cw_ibfix ib_fix 0 10f
Cw_vtap  vtap 0 6f

.control
set num_threads=1
set wr_singlescale
foreach tr 10n 1u 10u 100u 1m
  let tr = $tr
  alterparam tramp = $tr
  reset
  let tup = tr
  let tend = tr + 1.5u
  * steps no longer than a thousandth of the ramp, or 1 ns (at a two-hundredth, the start-up
  * at ss, 1.14 V, -40 C stopped on a time step in the bandgap's PNP 45 us into the 100 us ramp)
  let tmax = tr / 1000
  if tmax < 1n
    let tmax = 1n
  end
  let tstop = tend + 0.1u
  tran 1n $&tstop 0 $&tmax uic
  meas tran vtap_at find v(vtap) at=$&tend
  meas tran vtune_at find v(vtune) at=$&tend
  meas tran ib_at find i(vtail) at=$&tend
  * last time vtap was outside 0.75 to 0.85 V between the supply's arrival and the reading
  * (0 if never)
  let outside = (abs(v(vtap) - 0.80) gt 0.05) * (time ge tup) * (time le tend)
  let tlast = vecmax(outside * (time - tup))
  let t_tap_us = 1e6 * tlast
  let ib_ua = 1e6 * ib_at
  echo "vtap_v = $&vtap_at"
  echo "vtap_v_r$tr = $&vtap_at"
  echo "vtune_v_r$tr = $&vtune_at"
  echo "itail_ua_r$tr = $&ib_ua"
  echo "t_tap_us_r$tr = $&t_tap_us"
end
.endc
.end
