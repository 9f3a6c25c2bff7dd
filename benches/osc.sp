* osc bench - oscillator frequency over 16 bands x vtune 0 V to vdd; window figures and drift
* Circuit: bias (ifix) -> v2i -> ring -> d2s, the d2s loaded by the real divider (N = 20,
* running) and the real output stage (into 100 fF). vtune from a source through the loop
* filter's R3 (24 k) with C3 (0.25 pF less the v2i's own ~0.04 pF).
* Prints (judged): fmin_mhz, fmax_mhz, overlap_min_pct, drift_pct; (for the model, not judged):
* f_b<BB>_v<mV> for every band and vtune point, kvco_f_b<BB> at 0.80 V, i_osc_ua_b<BB>_v0800.
* Each point: a transient from the operating point, the ring kicked by an initial condition on
* op/on, 50 steps a cycle or more (checked), frequency from clk's rises 3 to 4 (the third
* period; it agrees with the mean of periods 3 and 4 within 0.02 %).
* vtune points: 0, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0 V and vdd.
* No models, .temp or vdd here: the header supplies them; drift reruns at -40 and 125 C.
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../blocks/ring.sp
.include ../blocks/d2s.sp
.include ../blocks/div.sp
.include ../blocks/outbuf.sp

.param vt=0.8 bb=0
* trap integration; the divider's dynamic nodes defeat gmin stepping at the operating point,
* so source stepping goes first (it also starts the bias the way a supply ramp does). Where a
* source step meets a node without conductance (singular matrix; seen at ss, -40 C), the run is
* repeated with 1 Tohm, then 10 Gohm, then 1 Gohm from every node to ground (rshunt: at most
* 1 nA at 1 V, far below any current in these blocks); see the control section.
.options method=trap noopiter gminsteps=-1 klu

* supplies: each group through 1 ohm (package and grid) with 20 pF of local decoupling
Vosc vosc_s 0 {vdd}
Rosc vosc_s vosc 1
Cosc vosc 0 20p
Vd2s vd2s_s 0 {vdd}
Rd2s vd2s_s vd2s 1
Cd2s vd2s 0 20p
Vdig vdig_s 0 {vdd}
Rdig vdig_s vdig 1
Cdig vdig 0 20p

* bias: running (pd = 0); its vtap is loaded only by its wire here (the preset is open)
Vpd pd 0 0
Xbias vosc 0 pd ifix vtap bias

* v2i: settle = 0 (the locked state: fixed share filtered)
Vset settle 0 0
Vvt vts 0 {vt}
R3 vts vtune 24k
C3 vtune 0 0.21p
Xv2i vtune ifix itail settle vosc 0 v2i
* the pump's mirror unit on itail (one sg13_lv_pmos w=4u l=0.5u, its gate load) - stand-in load
* for the pump's iref input until blocks/cp.sp is put on this bench
XMcp cpd itail vosc vosc sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Vcp cpd 0 0.8

* band bits: static levels from the logic
Vb0 b0 0 {vdd*(bb-2*floor(bb/2))}
Vb1 b1 0 {vdd*(floor(bb/2)-2*floor(bb/4))}
Vb2 b2 0 {vdd*(floor(bb/4)-2*floor(bb/8))}
Vb3 b3 0 {vdd*floor(bb/8)}
Xring itail b0 b1 b2 b3 op on vosc 0 ring
Xd2s op on clk vd2s 0 d2s

* divider, N = 20 (n4..n0 = 10100), running
Vn4 n4 0 {vdd}
Vn3 n3 0 0
Vn2 n2 0 {vdd}
Vn1 n1 0 0
Vn0 n0 0 0
Vrst rst 0 0
Xdiv clk n0 n1 n2 n3 n4 rst fb vdig 0 div
* fb's load: the PFD input and the logic (stand-in: 10 fF)
Cfb fb 0 10f
* output stage: clk selected and enabled, reference 50 MHz through 50 ohm, 100 ps edges
Vref refs 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
Rref refs ref 50
Vbyp byp 0 0
Ven en 0 {vdd}
Xout clk ref byp en out vdig 0 outbuf
Cout out 0 100f

* temperature probe: an rppd bar across 1 V; its current moves -2.8 % from -40 to 125 C, which
* shows that a rerun really changed the temperature
Vrt rt 0 1
XRt rt 0 0 rppd w=1u l=10u b=0

* kick: the ring starts from an unbalanced operating point, its virtual supplies at the running
* value of the previous point (vsic), so the tail line is not disturbed and two cycles settle it
.param vsic=0.86
.ic v(op)={vsic} v(on)=0 v(xring.vs1)={vsic} v(xring.vs2)={vsic} v(xring.vs3)={vsic}

.control
set num_threads=1
op
set vdds = "$&v(vosc_s)"
setplot const
destroy all
let nb = 16
let nv = 8
let vts = vector(8)
let vts[0] = 0
let vts[1] = 0.5
let vts[2] = 0.6
let vts[3] = 0.7
let vts[4] = 0.8
let vts[5] = 0.9
let vts[6] = 1.0
let vts[7] = $vdds
* the vtune points 0.70, 0.80 and 0.90 V sit at these indices
let k7 = 3
let k8 = 4
let k9 = 5
let ntab = nb * nv
let njob = ntab + 2 * nb
let ftab = vector(ntab) * 0
let okt = vector(ntab) * 0
let vstab = vector(ntab) * 0
let itab = vector(nb) * 0
let fdrift = vector(2 * nb) * 0
let okd = vector(2 * nb) * 0
let irt = vector(3) * 0
let nrun = 0
let nbad = 0
let nopfail = 0

* jobs 0 .. ntab-1: the table at the header's temperature, band by band, vtune rising;
* then vtune 0.80 V at -40 C (every band), then at 125 C (every band)
let j = 0
while j < njob
  * a first guess for any point: steps for 1.0 GHz, length for 300 MHz (refined below)
  let fhi = 1.0e9
  let flo = 300e6
  let vsi = 0.86
  if j < ntab
    let b = floor(j / nv)
    let k = j - b * nv
    let vv = vts[k]
    if k = 0
      if b > 0
        if okt[j - nv] = 1
          * the band above at the same vtune, one step faster
          let fhi = 1.05 * ftab[j - nv]
          let flo = ftab[j - nv] / 1.3
          let vsi = vstab[j - nv]
        end
      end
    else
      if okt[j - 1] = 1
        let fhi = 1.5 * ftab[j - 1]
        let flo = ftab[j - 1]
        let vsi = vstab[j - 1]
        if b > 0
          if okt[j - nv] = 1 and okt[j - nv - 1] = 1
            * this band's previous point scaled as the band above moved
            let est = ftab[j - 1] * ftab[j - nv] / ftab[j - nv - 1]
            let fhi = 1.04 * est
            let flo = 0.96 * est
            if ftab[j - 1] < flo
              let flo = ftab[j - 1]
            end
          end
        end
      end
    end
  else
    let it = floor((j - ntab) / nb)
    let b = j - ntab - it * nb
    let vv = vts[k8]
    if okt[b * nv + k8] = 1
      * the ring moves by less than 12 % either way between the header's temperature and these
      let fhi = 1.12 * ftab[b * nv + k8]
      let flo = 0.88 * ftab[b * nv + k8]
      let vsi = vstab[b * nv + k8]
    end
  end
  let tries = 0
  let opt = 0
  let okpt = 0
  let fpt = 0
  let ipt = 0
  let vsm = 0
  while tries < 6
    let tmax = 1 / (50 * fhi)
    let tstop = 4.1 / flo + 0.2n
    alterparam bb = $&b
    alterparam vt = $&vv
    alterparam vsic = $&vsi
    reset
    * operating-point fallbacks (options set after reset; reset clears them)
    if opt = 1
      option rshunt=1e12
    end
    if opt = 2
      option rshunt=1e10
    end
    if opt = 3
      option rshunt=1e9
    end
    if j >= ntab
      if it = 0
        option temp=-40
      else
        option temp=125
      end
    end
    save clk vosc#branch vrt#branch xring.vs1
    tran $&tmax $&tstop 0 $&tmax
    * a transient whose operating point failed leaves no time points
    let npts = 0
    let npts = length(time)
    set s0 = "$&npts"
    let t1 = -1
    let t2 = -1
    let iosc = 0
    let irtm = 0
    let vsa = 0
    meas tran t1 when v(clk)=0.6 rise=3
    meas tran t2 when v(clk)=0.6 rise=4
    meas tran irtm avg vrt#branch
    if t1 > 0 and t2 > t1
      meas tran iosc avg vosc#branch from=t1 to=t2
      meas tran vsa avg xring.vs1 from=t1 to=t2
    end
    set s1 = "$&t1"
    set s2 = "$&t2"
    set s3 = "$&iosc"
    set s4 = "$&irtm"
    set s6 = "$&vsa"
    setplot const
    destroy all
    let nrun = nrun + 1
    let t1 = $s1
    let t2 = $s2
    let npts = $s0
    if npts < 3
      * no operating point: the next fallback
      let opt = opt + 1
      let t1 = -1
      if opt > 3
        let tries = 6
      end
    end
    if npts < 3
      let nopfail = nopfail + 1
    else
    if t1 > 0 and t2 > t1
      let fpt = 1 / (t2 - t1)
      if 1 / (fpt * tmax) >= 50
        let okpt = 1
        let ipt = -($s3)
        let vsm = $s6
        let tries = 6
      else
        * fewer than 50 steps a cycle: rerun finer
        let fhi = 1.05 * fpt
      end
    else
      * fewer than four rises: rerun longer
      let flo = flo / 2.5
    end
    end
    let tries = tries + 1
  end
  if j < ntab
    if okpt = 1
      let ftab[j] = fpt
      let okt[j] = 1
      let vstab[j] = vsm
      if k = k8
        let itab[b] = ipt
      end
    else
      let nbad = nbad + 1
    end
    if okpt = 1
      let irt[0] = -($s4)
    end
  else
    if okpt = 1
      let fdrift[j - ntab] = fpt
      let okd[j - ntab] = 1
    else
      let nbad = nbad + 1
    end
    if okpt = 1
      let irt[it + 1] = -($s4)
    end
  end
  let j = j + 1
end

* ---- the table, for the model (MHz); a point that failed prints a note, never a number
let b = 0
while b < nb
  if b < 10
    set bs = "0{$&b}"
  else
    set bs = "{$&b}"
  end
  let k = 0
  while k < nv
    let idx = b * nv + k
    let mv = floor(vts[k] * 1000 + 0.5)
    if mv = 0
      set ms = "0000"
    else
      if mv < 1000
        set ms = "0{$&mv}"
      else
        set ms = "{$&mv}"
      end
    end
    if okt[idx] = 1
      let fm = ftab[idx] / 1e6
      echo "f_b{$bs}_v{$ms} = $&fm"
    else
      echo "osc: no frequency at band $&b, vtune $&mv mV"
    end
    let k = k + 1
  end
  * Kvco / f at 0.80 V from the 0.70 and 0.90 V points; the oscillator group's supply current
  if okt[b * nv + k7] = 1 and okt[b * nv + k8] = 1 and okt[b * nv + k9] = 1
    let kf = (ftab[b * nv + k9] - ftab[b * nv + k7]) / 0.2 / ftab[b * nv + k8]
    echo "kvco_f_b{$bs} = $&kf"
    let iu = itab[b] * 1e6
    echo "i_osc_ua_b{$bs}_v0800 = $&iu"
  end
  let b = b + 1
end

* ---- judged figures; a figure with a failed point is not printed
if okt[(nb - 1) * nv + k7] = 1
  let fmin = ftab[(nb - 1) * nv + k7] / 1e6
  echo "fmin_mhz = $&fmin"
end
if okt[k9] = 1
  let fmax = ftab[k9] / 1e6
  echo "fmax_mhz = $&fmax"
end
let okov = 1
let ovmin = 1e9
let b = 0
while b < nb - 1
  let i7 = b * nv + k7
  let i9 = b * nv + k9
  let n7 = (b + 1) * nv + k7
  let n9 = (b + 1) * nv + k9
  if okt[i7] = 1 and okt[i9] = 1 and okt[n7] = 1 and okt[n9] = 1
    let span = ftab[i9] - ftab[i7]
    let spann = ftab[n9] - ftab[n7]
    if spann < span
      let span = spann
    end
    let ov = (ftab[n9] - ftab[i7]) / span * 100
    if ov < ovmin
      let ovmin = ov
    end
  else
    let okov = 0
  end
  let b = b + 1
end
if okov = 1
  echo "overlap_min_pct = $&ovmin"
end
* temperature check: the probe's current must differ by more than 1 % between the two runs
let okdr = 1
let tchk = 0
if irt[1] > 0 and irt[2] > 0
  let tchk = (irt[1] - irt[2]) / irt[2] * 100
end
echo "temp_probe_change_pct = $&tchk"
if tchk < 1
  let okdr = 0
  echo "osc: the drift runs did not change the temperature; no drift_pct"
end
let drmax = 0
let b = 0
while b < nb
  if okd[b] = 1 and okd[nb + b] = 1
    let fc = fdrift[b]
    let fh = fdrift[nb + b]
    let fl = fc
    if fh < fc
      let fl = fh
    end
    let dsg = (fh - fc) / fl * 100
    if b < 10
      set bs = "0{$&b}"
    else
      set bs = "{$&b}"
    end
    echo "drift_signed_pct_b{$bs} = $&dsg"
    if abs(dsg) > drmax
      let drmax = abs(dsg)
    end
  else
    let okdr = 0
  end
  let b = b + 1
end
if okdr = 1
  echo "drift_pct = $&drmax"
end
echo "osc_runs = $&nrun"
echo "osc_failed_points = $&nbad"
echo "osc_op_fallbacks = $&nopfail"
.endc
.end
