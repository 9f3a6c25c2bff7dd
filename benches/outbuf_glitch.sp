* outbuf_glitch.sp - outbuf: no runt pulse when bypass or en changes, and hand-over to ref
* with clk stopped. Prints, for each case, the shortest high and low pulse at out, and
* min_pulse_ns over all cases (limit 0.4 ns); then power and delay at 1.0 GHz.
* Models, .temp and .param vdd come from the header a wrapper puts first
* (.include build/hdr/<corner>.spice); this deck has none of its own.
*
* Cases (one transient each):
*  bypass sweep, k = 0..19: bypass rises at 3 ns + k x 1.05 ns and falls 50 ns later, en = 1.
*    The step of 1.05 ns walks the toggle over clk's period in 50 ps steps and over ref's
*    20 ns period in 1.05 ns steps at once.
*  en sweep, k = 0..19: bypass = 0, en falls at 3 ns + k x 50 ps and rises 6 ns later.
*  stop_low_2ns: clk at 1 GHz, bypass rises, clk stops low about 2 ns later (pd with bypass).
*  stop_low_0ns: as above, clk stops low 0.7 ns after bypass (before the clk flip-flops saw
*    two falling edges: the stopped-clk detector must release ref).
*  stop_high_0ns: bypass rises, clk stops high 0.7 ns later, the d2s is forced low at 30 ns.
*  stop_high:    clk stops high at 4.7 ns, bypass rises at 5 ns, the d2s is forced low at 30 ns
*    (one falling edge after bypass: the stopped-clk detector must release ref).
*  power:        bypass = 0, en = 1, clk 1 GHz: supply power, delay clk -> out, duty at out.

.include ../blocks/outbuf.sp

.param tb   = 3n      $ bypass rise
.param tbw  = 50n     $ bypass high time
.param te   = 1       $ en fall (1 s: never)
.param tew  = 6n      $ en low time
.param npck = 1e6     $ clk pulses before the ring stops
.param ckhi = 0       $ 0: clk stops low; 1: clk stops high
.param tfrc = 1       $ d2s forced low (1 s: never)

* outbuf supply: 0.5 ohm source with 10 pF of local decoupling (stand-in for the rail)
Vdd  vdds 0 {vdd}
Rdd  vdds vdd 0.5
Cdd  vdd 0 10p
* separate supply for the clock source stand-in, so that Vdd carries outbuf alone
Vdd2 vdd2s 0 {vdd}
Rdd2 vdd2s vdd2 0.5
Cdd2 vdd2 0 10p

* 1.0 GHz clock through 50 ohm, 100 ps edges, 0.4 ns flat top: 50% duty at 0.6 V.
* ckin is the inverse of clk; NP pulses, then it rests at its first value.
Vck  cks 0 pulse({vdd*(1-ckhi)} {vdd*ckhi} 0.2n 100p 100p 0.4n 1n {npck})
Rck  cks ckin 50
* d2s force-low (pd) through 50 ohm
Vfrc frcs 0 pulse(0 {vdd} {tfrc} 100p 100p 1 2)
Rfrc frcs frc 50
* stand-in for the d2s's output stage: clk = NOR(ckin, frc), 1u NMOS, 3u series PMOS
XS1n clk ckin 0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XS2n clk frc  0    0    sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XS1p sp  frc  vdd2 vdd2 sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
XS2p clk ckin sp   vdd2 sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
* stand-in for the divider's clock input on the same net (TSPC first stage, about 5 fF)
Cdiv clk 0 5f

* 50 MHz reference through 50 ohm, 100 ps edges
Vref refs 0 pulse(0 {vdd} 10.3n 100p 100p 9.9n 20n)
Rref refs ref 50
* bypass and en from the logic's registers, through 50 ohm with 100 ps edges
Vbyp byps 0 pulse(0 {vdd} {tb} 100p 100p {tbw} 1 1)
Rbyp byps bypass 50
Ven  ens 0 pulse({vdd} 0 {te} 100p 100p {tew} 1 1)
Ren  ens en 50

Xob clk ref bypass en out vdd 0 outbuf
* the SoC's clock input: 100 fF (specification)
Cload out 0 100f

* start in clk mode: clk flip-flops set, ref flip-flops clear, detector discharged
* (1.2 V at every corner: .ic holds only for the operating point, the nodes then settle)
.ic v(xob.xc1.m)=1.2 v(xob.xc1.q)=1.2 v(xob.xc2.m)=1.2 v(xob.xc2.q)=1.2
+   v(xob.xr1.m)=0 v(xob.xr1.q)=0 v(xob.xr2.m)=0 v(xob.xr2.q)=0 v(xob.x)=0
.option method=trap

.control
set num_threads=1
let minall = 1
let nfail = 0

* ---- sweep 1: bypass, sweep 2: en, then the three stop cases ----
let ncase = 44
let c = 0
while c < ncase
  * defaults
  alterparam tb=1
  alterparam tbw=50n
  alterparam te=1
  alterparam tew=6n
  alterparam npck=1e6
  alterparam ckhi=0
  alterparam tfrc=1
  if c < 20
    let tbv = 3e-9 + c*1.05e-9
    alterparam tb=$&tbv
    let tsv = tbv + 96e-9
    set cname = "bypass_$&c"
  end
  if c >= 20 & c < 40
    let k = c - 20
    let tev = 3e-9 + k*0.05e-9
    alterparam te=$&tev
    let tsv = tev + 12e-9
    set cname = "en_$&k"
  end
  if c = 40
    alterparam tb=2.9n
    alterparam npck=5
    let tsv = 110e-9
    set cname = "stop_low_2ns"
  end
  if c = 41
    alterparam tb=4.0n
    alterparam npck=5
    let tsv = 110e-9
    set cname = "stop_low_0ns"
  end
  if c = 42
    alterparam tb=4.0n
    alterparam npck=5
    alterparam ckhi=1
    alterparam tfrc=30n
    let tsv = 110e-9
    set cname = "stop_high_0ns"
  end
  if c = 43
    alterparam tb=5.0n
    alterparam npck=5
    alterparam ckhi=1
    alterparam tfrc=30n
    let tsv = 110e-9
    set cname = "stop_high"
  end
  reset
  tran 20p $&tsv
  let vth = 0.5*mean(v(vdd))
  * count edges at out
  let d = v(out) gt vth
  let n = length(d)
  let e = d[1,n-1] - d[0,n-2]
  let nr = mean(e gt 0)*length(e)
  let nf = mean(e lt 0)*length(e)
  let st = d[0]
  let hmin = 1
  let lmin = 1
  let j = 1
  * start low: high_j = fall_j - rise_j, low_j = rise_(j+1) - fall_j
  * start high: low_j = rise_j - fall_j, high_j = fall_(j+1) - rise_j
  while j <= nr & j <= nf
    meas tran tr when v(out)=$&vth rise=$&j
    meas tran tf when v(out)=$&vth fall=$&j
    let ph = tf - tr
    let pl = tr - tf
    if st = 0 & ph < hmin
      let hmin = ph
    end
    if st = 1 & pl < lmin
      let lmin = pl
    end
    let j2 = j + 1
    if st = 0 & j2 <= nr
      meas tran tr2 when v(out)=$&vth rise=$&j2
      let pl = tr2 - tf
      if pl < lmin
        let lmin = pl
      end
    end
    if st = 1 & j2 <= nf
      meas tran tf2 when v(out)=$&vth fall=$&j2
      let ph = tf2 - tr
      if ph < hmin
        let hmin = ph
      end
    end
    let j = j + 1
  end
  let hns = hmin*1e9
  let lns = lmin*1e9
  if hmin < minall
    let minall = hmin
  end
  if lmin < minall
    let minall = lmin
  end
  * hand-over times (stop and bypass cases): clk enable off, ref enable on, after bypass
  if c < 20 | c >= 40
    meas tran tby when v(bypass)=$&vth rise=1
    meas tran tecoff when v(xob.ec)=$&vth fall=1
    meas tran teron when v(xob.er)=$&vth rise=1
    let ecns = (tecoff - tby)*1e9
    let erns = (teron - tby)*1e9
    echo "case $cname: edges $&nr rise $&nf fall, shortest high $&hns ns, low $&lns ns, ec off +$&ecns ns, er on +$&erns ns"
  else
    echo "case $cname: edges $&nr rise $&nf fall, shortest high $&hns ns, low $&lns ns"
  end
  if c >= 40
    * last clk fall, and the detector's delay from it (when it fired)
    meas tran tfl when v(clk)=$&vth fall=last
    let tflns = tfl*1e9
    meas tran tdead when v(xob.dead)=$&vth rise=1
    let detns = (tdead - tfl)*1e9
    echo "case $cname: last clk fall at $&tflns ns, dead fired $&detns ns later"
  end
  destroy all
  let c = c + 1
end
let minns = minall*1e9
echo "min_pulse_ns = $&minns"

* ---- power and delay, clk mode at 1.0 GHz ----
alterparam tb=1
alterparam te=1
alterparam npck=1e6
alterparam ckhi=0
alterparam tfrc=1
reset
tran 20p 30n
let vth = 0.5*mean(v(vdd))
meas tran ivdd avg i(Vdd) from=10n to=30n
meas tran vavg avg v(vdds) from=10n to=30n
let pmw = -ivdd*vavg*1e3
meas tran dr trig v(clk) val=$&vth rise=12 targ v(out) val=$&vth rise=12
meas tran df trig v(clk) val=$&vth fall=12 targ v(out) val=$&vth fall=12
meas tran thi trig v(out) val=$&vth rise=12 targ v(out) val=$&vth fall=12
meas tran tci trig v(clk) val=$&vth rise=12 targ v(clk) val=$&vth fall=12
let v20 = 0.4*vth
let v80 = 1.6*vth
meas tran tro trig v(out) val=$&v20 rise=12 targ v(out) val=$&v80 rise=12
meas tran tfo trig v(out) val=$&v80 fall=12 targ v(out) val=$&v20 fall=12
let drps = dr*1e12
let dfps = df*1e12
let dutyo = thi/1e-9*100
let dutyc = tci/1e-9*100
let trps = tro*1e12
let tfps = tfo*1e12
echo "power_mw = $&pmw"
echo "delay_rise_ps = $&drps"
echo "delay_fall_ps = $&dfps"
echo "duty_clk_pct = $&dutyc"
echo "duty_out_pct = $&dutyo"
echo "out_rise_20_80_ps = $&trps"
echo "out_fall_80_20_ps = $&tfps"
.endc
.end
