* preset bench: bias + preset + loop filter from 0 V; preset_en rises with the bias settled.
* Prints vctrl's and vc1's distance from vtap 0.5 us after closing, the time each takes to
* come within 1%, the step that opening leaves on them, and the open gates' leakage at
* vctrl = vc1 = 0.70 and 0.90 V.
* A make target, not a signoff bench: a wrapper prepends the corner's header
* (.include build/hdr/<corner>.spice: models, .temp, .param vdd). Settling runs at the
* header's temperature, then at -40 and 125 C; leakage at 125 C (and -40 C for reference).
* Prints name = number, one a line.
.include ../blocks/bias.sp
.include ../blocks/preset.sp
.include ../blocks/lf.sp

* ---- settling deck: supply through 0.5 ohm, ramped 0 -> vdd in 100 ns (0 V in DC: the
* transient starts with every node at 0 V)
Vsup vs 0 dc 0 pwl(0 0 100n {vdd})
Rsup vs vdd 0.5
* pd held low from the sequencer through 50 ohm
Vpd pds 0 0
Rpd pds pd 50
* preset_en from the sequencer through 50 ohm, 100 ps edges: rises at 1.0 us, falls at 2.5 us
Ven ens 0 pulse(0 {vdd} 1u 100p 100p 1.5u 20u)
Ren ens preset_en 50
Xb vdd 0 pd ibf vtap bias
* ib_fix load: stand-in for the v2i's NMOS diode (w=2u l=2u)
XMd ibf ibf 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xp vtap vctrl vc1 preset_en vdd 0 preset
Xf vctrl vc1 vtune 0 lf
* stand-ins until the blocks join: the pump's output (20 fF, junctions of its steering
* switches) on vctrl; the v2i's input (50 fF, counted in the filter's C3) on vtune
Cpump vctrl 0 20f
Cv2i vtune 0 50f

* ---- leakage deck: its own bias (running, vtap = 0.80 V) and an open preset; vctrl and vc1
* held by sources through 0 V meters at the preset's pins (the filter's capacitors pass no DC
* and would only slow the operating point, so they are left out here)
Vdd2 vs2 0 {vdd}
Rsup2 vs2 vdd2 0.5
Vpd2 pd2 0 0
Ven2 en2 0 0
Xb2 vdd2 0 pd2 ibf2 vtap2 bias
XMd2 ibf2 ibf2 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Xp2 vtap2 pa pb en2 vdd2 0 preset
Vma pa vctrl2 0
Vmb pb vc12 0
Vhold vctrl2 0 0.70
Vhold1 vc12 0 0.70

.control
set num_threads=1
foreach run 0 1 2
  if $run > 0
    reset
  end
  if $run = 1
    option temp = -40
  end
  if $run = 2
    option temp = 125
  end
  * trap, 1 ns steps (the fastest time constant, the tap into C1, is ~80 ns)
  tran 1n 3u 0 1n
  meas tran vtap_0 avg v(vtap) from=0.9u to=0.999u
  meas tran vtap_1 find v(vtap) at=1.5001u
  meas tran vctrl_1 find v(vctrl) at=1.5001u
  meas tran vc1_1 find v(vc1) at=1.5001u
  * distance from vtap 0.5 us after closing, in % of vtap (against vtap's settled value)
  let e_ctrl = 100 * abs(vctrl_1 / vtap_0 - 1)
  let e_c1 = 100 * abs(vc1_1 / vtap_0 - 1)
  * time to within 1% of vtap's settled value, from closing (1.0001 us)
  let ec = abs(v(vctrl) / vtap_0 - 1)
  let e1 = abs(v(vc1) / vtap_0 - 1)
  meas tran t_ctrl when ec=0.01 fall=last from=1u to=2.4u
  meas tran t_c1 when e1=0.01 fall=last from=1u to=2.4u
  let t_ctrl_ns = 1e9 * (t_ctrl - 1.0001e-6)
  let t_c1_ns = 1e9 * (t_c1 - 1.0001e-6)
  * vtap's dip while it charges the filter
  meas tran vtap_min min v(vtap) from=1u to=2.4u
  let dip_mv = 1000 * (vtap_0 - vtap_min)
  * opening at 2.5 us: vctrl's and vc1's step from charge injection (the pump stand-in holds
  * no current, so the step stays)
  meas tran vctrl_a find v(vctrl) at=2.49u
  meas tran vctrl_b find v(vctrl) at=2.9u
  meas tran vc1_a find v(vc1) at=2.49u
  meas tran vc1_b find v(vc1) at=2.9u
  let step_ctrl_mv = 1000 * (vctrl_b - vctrl_a)
  let step_c1_mv = 1000 * (vc1_b - vc1_a)
  echo "run $run"
  echo "vtap_v_r$run = $&vtap_0"
  echo "vctrl_err_pct_r$run = $&e_ctrl"
  echo "vc1_err_pct_r$run = $&e_c1"
  echo "vctrl_settle_ns_r$run = $&t_ctrl_ns"
  echo "vc1_settle_ns_r$run = $&t_c1_ns"
  echo "vtap_dip_mv_r$run = $&dip_mv"
  echo "open_step_vctrl_mv_r$run = $&step_ctrl_mv"
  echo "open_step_vc1_mv_r$run = $&step_c1_mv"
end
echo "runs: r0 = header temperature, r1 = -40 C, r2 = 125 C (header's process and vdd)"

* ---- leakage, gates open, bias running: current out of the preset's vctrl and vc1 pins
* into the filter (positive = into vctrl or vc1); the settling deck's supply is 0 V in DC
option temp = 125
foreach mv 700 900
  let vv = $mv / 1000
  alter vhold dc = $&vv
  alter vhold1 dc = $&vv
  op
  let la = 1e9 * i(vma)
  let lb = 1e9 * i(vmb)
  let lt = la + lb
  echo "leak_vctrl_na_125c_mv$mv = $&la"
  echo "leak_vc1_na_125c_mv$mv = $&lb"
  echo "leak_total_na_125c_mv$mv = $&lt"
end
option temp = -40
foreach mv 700 900
  let vv = $mv / 1000
  alter vhold dc = $&vv
  alter vhold1 dc = $&vv
  op
  let la = 1e9 * i(vma)
  let lb = 1e9 * i(vmb)
  let lt = la + lb
  echo "leak_total_na_m40c_mv$mv = $&lt"
end
.endc
.end
