* divcount.sp - divider bench: counts of N = 10 and N = 20 at one clk frequency
*
* Prints, for each N: the count of every fb period (clk periods per fb period, four
* periods after the first), the first period after rst falls, the latency of the first
* fb, the clk-to-fb delay, fb's high time, the supply power; then count_ok = 1|0.
* count_ok = 1 when every period counts N and the first fb comes N clk periods after the
* last clk edge that sampled rst high (plus the clk-to-fb delay).
*
* No models here: a wrapper prepends a title and the corner's header, e.g. from the
* project root (the run folder holds the kit's .spiceinit, PDK=ihp-sg13g2):
*   ( echo '* divcount tt'; echo '.include /abs/path/build/hdr/tt.spice';
*     echo '.include /abs/path/benches/divcount.sp' ) > run.sp
*   ngspice -b -D fclk=2.0e9 run.sp        (fclk defaults to 1.0 GHz)
* (the make target divcount, CORNER=tt FCLK=2.0e9, is meant to do this in build/work/div/.)
*
.include ../blocks/div.sp

.param fclk=1e9
.param tper={1/fclk}
.param ndiv=10
* rst falls at 17 clk periods, half a period after a clk edge (see the clock below)
.param trel={17*tper}

* supplies through 0.5 ohm: the divider alone on vdd, the stand-ins on vddx
Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Vsupx vsupx 0 {vdd}
Rsupx vsupx vddx 0.5
Vss vss 0 0

* clock through 50 ohm with 100 ps edges; the source falls at (k + 1/2) tper, so the
* div's clk rises then (plus the stand-in's delay)
Vclk clks 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
Rclk clks clkin 50
* stand-in for the d2s output stage (a CMOS inverter): 1.5u/3u
XMcp clk clkin vddx vddx sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XMcn clk clkin vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* clk route from the d2s: about 20 um
Cwclkin clk vss 4f

* rst from the logic (a reference-clocked flop): 50 ohm, 100 ps edge, falls at trel
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
Rrst rsts rst 50

* N = ndiv in binary, from the register block (static), through 100 ohm
Vn0 n0s 0 {vdd*(ndiv-2*floor(ndiv/2))}
Vn1 n1s 0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
Vn2 n2s 0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
Vn3 n3s 0 {vdd*(floor(ndiv/8)-2*floor(ndiv/16))}
Vn4 n4s 0 {vdd*(floor(ndiv/16)-2*floor(ndiv/32))}
Rn0 n0s n0 100
Rn1 n1s n1 100
Rn2 n2s n2 100
Rn3 n3s n3 100
Rn4 n4s n4 100

Xdut clk n0 n1 n2 n3 n4 rst fb vdd vss div

* fb load, stand-in for the PFD's input (its first inverter, 2u/0.4u) and the logic's counter
* (a minimum inverter, the kit's inv_1 sizes), and 10 fF
XMl1p fbl1 fb vddx vddx sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.116p as=0.116p pd=1.38u ps=1.38u
XMl1n fbl1 fb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMl2p fbl2 fb vddx vddx sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.325p as=0.325p pd=2.82u ps=2.82u
XMl2n fbl2 fb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.215p as=0.215p pd=2.06u ps=2.06u
Cl1 fbl1 vss 2f
Cl2 fbl2 vss 2f
Cfb fb vss 10f

* operating point: source stepping first (noopiter gminsteps=-1), as in the osc bench; gmin
* stepping fails on the TSPC's dynamic nodes and the N = 20 point did not converge at x_ss_cold
.option method=trap noopiter gminsteps=-1

.control
set num_threads=1
if $?fclk
  alterparam fclk = $fclk
else
  set fclk = 1e9
end
set okall = 1
* The clk-to-fb delay d may exceed one clk period near the counting limit; the steady
* edges give it only modulo a period. A first run at fclk/4 (N = 10), where d is well
* under a period, gives the whole delay dcal; TSPC delays barely change with frequency.
let fcal = $fclk/4
alterparam ndiv = 10
alterparam fclk = $&fcal
reset
let tper = 4/$fclk
let tstep = tper/50
let tstop = (17 + 2*10 + 3)*tper
tran $&tstep $&tstop 0 $&tstep
let vth = 0.5*v(vsup)[0]
let tc0 = -1
let t2 = -1
meas tran tc0 when v(clk)=$&vth rise=3
meas tran t2 when v(fb)=$&vth rise=2
let dcal = (t2 - tc0) - tper*floor((t2 - tc0)/tper)
set dcalv = $&dcal
if t2 < 0
  set okall = 0
end
alterparam fclk = $fclk
foreach nn 10 20
  alterparam ndiv = $nn
  reset
  let tper = 1/$fclk
  let tstep = tper/50
  let tstop = (17 + 5*$nn + 4)*tper
  tran $&tstep $&tstop 0 $&tstep
  let vth = 0.5*v(vsup)[0]
  let vddv = v(vsup)[0]
  * clear every figure first: a failed meas must not leave a value behind
  let trf = -1
  let tc0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let tf1 = -1
  meas tran trf when v(rst)=$&vth fall=1
  meas tran tc0 when v(clk)=$&vth rise=3
  meas tran t1 when v(fb)=$&vth rise=1
  meas tran t2 when v(fb)=$&vth rise=2
  meas tran t3 when v(fb)=$&vth rise=3
  meas tran t4 when v(fb)=$&vth rise=4
  meas tran t5 when v(fb)=$&vth rise=5
  meas tran tf1 when v(fb)=$&vth fall=1
  meas tran isup avg i(vsup) from=$&t2 to=$&t4
  let ok = 1
  if t5 < 0
    let ok = 0
  end
  let nexp = $nn
  * counts of four whole periods
  let c1 = (t2 - t1)/tper
  let c2 = (t3 - t2)/tper
  let c3 = (t4 - t3)/tper
  let c4 = (t5 - t4)/tper
  if abs(c1 - nexp) > 0.05
    let ok = 0
  end
  if abs(c2 - nexp) > 0.05
    let ok = 0
  end
  if abs(c3 - nexp) > 0.05
    let ok = 0
  end
  if abs(c4 - nexp) > 0.05
    let ok = 0
  end
  * clk-to-fb delay d from the steady edges (modulo a period), made whole with dcal
  let d = (t2 - tc0) - tper*floor((t2 - tc0)/tper)
  let d = d + tper*floor(($dcalv - d)/tper + 0.5)
  * te: last clk edge before rst falls; first count from te to the first fb less d
  let te = tc0 + tper*floor((trf - tc0)/tper)
  let cfirst = (t1 - d - te)/tper
  if abs(cfirst - nexp) > 0.05
    let ok = 0
  end
  let lat = t1 - trf - nexp*tper
  let thigh = (tf1 - t1)/tper
  if thigh < 2
    let ok = 0
  end
  let pwr = -isup*vddv
  if ok = 0
    set okall = 0
  end
  let fmhz = $fclk/1e6
  let lat_ps = lat*1e12
  let d_ps = d*1e12
  let p_uw = pwr*1e6
  echo n{$nn}_fclk_mhz = $&fmhz
  echo n{$nn}_count_1 = $&c1
  echo n{$nn}_count_2 = $&c2
  echo n{$nn}_count_3 = $&c3
  echo n{$nn}_count_4 = $&c4
  echo n{$nn}_count_first = $&cfirst
  echo n{$nn}_latency_ps = $&lat_ps
  echo n{$nn}_clk_to_fb_ps = $&d_ps
  echo n{$nn}_fb_high_periods = $&thigh
  echo n{$nn}_power_uw = $&p_uw
  echo n{$nn}_ok = $&ok
end
echo count_ok = $okall
.endc
.end
