* bias bench: start-up, power-down and restart, ib_fix and vtap over supply and temperature,
* ib_fix's temperature coefficient, vtap's output resistance, power.
* A make target, not a signoff bench: a wrapper prepends the corner's header
* (.include build/hdr/<corner>.spice: models, .temp, .param vdd). Runs, at that corner's process:
*   1. run 0, the header's supply and temperature: start-up, pd = 1 at 2 us, pd = 0 at 3 us
*   2. runs 1 to 4, the same transient at vdd 1.14 and 1.26 V, each at -40 and 125 C
*   3. after run 0: operating points at -40, 27, 125 C (header's vdd): ib_fix TC; vtap's resistance
* Prints name = number, one a line.
.include ../blocks/bias.sp

.param vsup=vdd
* supply through 0.5 ohm (bond wire and grid), ramped 0 -> vdd in 100 ns; 0 V in DC so that
* the transient starts cold (the operating points set its DC value by alter)
Vsup vs 0 dc 0 pwl(0 0 100n {vsup})
Rsup vs vdd 0.5
* pd from the sequencer through 50 ohm, 100 ps edges: low at power-up, high 2 to 3 us
Vpd pds 0 pulse(0 {vsup} 2u 100p 100p 1u 10u)
Rpd pds pd 50

Xb vdd 0 pd ibf vtap bias
* ib_fix load: stand-in for the v2i's NMOS diode (w=2u l=2u), through a 0 V meter
Vmi ibf ibd 0
XMd ibd ibd 0 0 sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* vtap load: the preset's switch junctions (stand-in until both are in the same deck) and a
* 1 A AC probe for the tap's output resistance (zero in DC and transient)
Cpre vtap 0 20f
Iac 0 vtap dc 0 ac 1

.control
set num_threads=1
* ---- transients (trap, 1 ns steps: the core's time constants are ~10 ns); run 0 at the
* header's vdd and temperature, operating points after it, then runs 1 to 4
foreach run 0 1 2 3 4
  if $run = 1
    alterparam vsup = 1.14
  end
  if $run = 2
    alterparam vsup = 1.14
  end
  if $run = 3
    alterparam vsup = 1.26
  end
  if $run = 4
    alterparam vsup = 1.26
  end
  if $run > 0
    reset
  end
  if $run = 1
    option temp = -40
  end
  if $run = 2
    option temp = 125
  end
  if $run = 3
    option temp = -40
  end
  if $run = 4
    option temp = 125
  end
  tran 1n 4u 0 1n
  * settled values just before pd rises
  meas tran ibf_ua avg i(vmi) from=1.8u to=1.99u
  meas tran vtap_v avg v(vtap) from=1.8u to=1.99u
  meas tran idd_ua avg i(vsup) from=1.8u to=1.99u
  meas tran vsup_v avg v(vs) from=1.8u to=1.99u
  * power-down: currents and vtap at 2.8 to 3.0 us
  meas tran ibf_pd avg i(vmi) from=2.8u to=2.99u
  meas tran vtap_pd avg v(vtap) from=2.8u to=2.99u
  meas tran idd_pd avg i(vsup) from=2.8u to=2.99u
  * start-up: last time outside 1% of the settled value, from t = 0 (supply ramp start)
  let ib = i(vmi)
  let eb = abs(ib / ibf_ua - 1)
  let et = abs(v(vtap) / vtap_v - 1)
  meas tran tsu_ib when eb=0.01 fall=last from=0 to=1.99u
  meas tran tsu_tap when et=0.01 fall=last from=0 to=1.99u
  * restart after pd falls at 3.0001 us, against the values settled before pd
  let etr = abs(v(vtap) / vtap_v - 1)
  meas tran tre_ib when eb=0.01 fall=last from=3u to=3.99u
  meas tran tre_tap when etr=0.01 fall=last from=3u to=3.99u
  let t_su_ns = 1e9 * max(tsu_ib, tsu_tap)
  let t_re_ns = 1e9 * (max(tre_ib, tre_tap) - 3.0001e-6)
  let ib_ua = 1e6 * ibf_ua
  let ib_pd_na = 1e9 * abs(ibf_pd)
  let idd_pd_na = 1e9 * abs(idd_pd)
  let p_uw = -1e6 * idd_ua * vsup_v
  let vd = vsup_v
  echo "run $run: vdd = $&vd"
  echo "startup_ns_r$run = $&t_su_ns"
  echo "restart_ns_r$run = $&t_re_ns"
  echo "ib_fix_ua_r$run = $&ib_ua"
  echo "vtap_v_r$run = $&vtap_v"
  echo "power_uw_r$run = $&p_uw"
  echo "pd_ib_fix_na_r$run = $&ib_pd_na"
  echo "pd_idd_na_r$run = $&idd_pd_na"
  echo "pd_vtap_v_r$run = $&vtap_pd"
  if $run = 0
    * operating points at the header's vdd: ib_fix and vtap over temperature, TC
    option temp = -40
    * (each analysis makes a new plot: values are kept as strings)
    alter vsup dc = $&vsup_v
    op
    let x = 1e6 * i(vmi)
    set ibm40 = $&x
    set vtm40 = $&v(vtap)
    option temp = 27
    op
    let x = 1e6 * i(vmi)
    set ib27 = $&x
    set vt27 = $&v(vtap)
    * vtap's output resistance at 1 kHz (1 A AC into the node), 27 C
    ac lin 1 1k 1k
    let x = abs(v(vtap))
    set rout = $&x
    option temp = 125
    op
    let x = 1e6 * i(vmi)
    set ib125 = $&x
    set vt125 = $&v(vtap)
    let tc_ppm = 1e6 * ($ib125 - $ibm40) / ($ib27 * 165)
    echo "ib_fix_ua_m40 = $ibm40"
    echo "ib_fix_ua_27 = $ib27"
    echo "ib_fix_ua_125 = $ib125"
    echo "ib_fix_tc_ppm_per_k = $&tc_ppm"
    echo "vtap_v_m40 = $vtm40"
    echo "vtap_v_27 = $vt27"
    echo "vtap_v_125 = $vt125"
    echo "vtap_rout_ohm = $rout"
  end
end
echo "runs: r0 = header vdd and temp, r1 = 1.14 V -40 C, r2 = 1.14 V 125 C, r3 = 1.26 V -40 C, r4 = 1.26 V 125 C"
.endc
.end
