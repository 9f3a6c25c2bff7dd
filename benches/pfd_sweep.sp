* pfd_sweep: the PFD's UP and DN over +-19 ns of phase error, at one reference duty and one fb
* high time (design review F10; run by benches/pfd_sweep.sh, which sets duty and thigh and writes
* fb_steps.inc, fb's PWL, into the run folder).
* Phase error e = t(fb) - t(ref) at the pins in 1 ns steps from 0 to +19 ns, then from 0 to -19 ns,
* three reference cycles a step (the PFD settles on the step's first edge; the script reads the
* second cycle).
* Circuit: ref and fb each through 50 ohm with 100 ps edges; the PFD loaded as in the loop: the
* pump (blocks/cp.sp) with the loop filter (blocks/lf.sp) on vctrl, its iref from the ring's tail
* line as the loop drives it (benches/tailfeed.sp: bias, v2i at vtune 0.80 V, the ring's tail
* diode), and the phase window (blocks/pwin.sp) on up and dn. Supplies through 1 ohm with 10 pF.
* Writes sweep.txt (time, ref, fb, up, dn): the script measures the duties and both-high times.
* Models, .temp, the seed and vdd come from the corner header.
.include ../blocks/pfd.sp
.include ../blocks/pwin.sp
.include ../blocks/cp.sp
.include ../blocks/lf.sp
.include ../blocks/bias.sp
.include ../blocks/v2i.sp
.include ../benches/tailfeed.sp

* duty: the reference's high share; per: 50 MHz; t0: ref's first rising edge. The run is 40 steps x
* 3 cycles after t0: 2406 ns
.param per=20n t0=5n duty=0.5
.option method=trap

* ---- supplies through 1 ohm each, 10 pF of on-chip decoupling each (PFD; pwin; pump and its feed)
Vsp vsp 0 {vdd}
Rsp vsp vdd 1
Cdp vdd 0 10p
Vsw vsw 0 {vdd}
Rsw vsw vddw 1
Cdw vddw 0 10p
Vsc vsc 0 {vdd}
Rsc vsc vddc 1
Cdc vddc 0 10p

* ---- reference through 50 ohm, 100 ps edges; high for duty x per at the 50 % crossings
Vref refs 0 pulse(0 {vdd} {t0} 100p 100p {duty*per-100p} {per})
Rref refs ref 50
* ---- fb through 50 ohm, 100 ps edges: Vfb fbs 0 pwl(...) from the script (its high time and the
* phase steps)
.include fb_steps.inc
Rfb fbs fb 50
* ---- enable from the logic, 50 ohm, 100 ps edges, high from 1 ns (before any clock edge)
Ven ens 0 pwl(0 0 1n 0 1.1n {vdd})
Ren ens en 50
* routes: ref 50 um, fb 40 um (blocks/pll.sp), PFD to pump 15 um each
Cwref ref 0 10f
Cwfb fb 0 8f
Cwu up 0 3f
Cwub upb 0 3f
Cwd dn 0 3f
Cwdb dnb 0 3f

* ---- device under test and its loads
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Xpw up dn en oow vddw 0 pwin
Cwo oow 0 10f
Xtf vtn iref vddc 0 tailfeed
Vtn vtn 0 0.8
Xcp up upb dn dnb vctrl iref vddc 0 cp
Xlf vctrl vc1 vtune 0 lf
* vctrl held near 0.80 V through 1 k: at 95 % UP or DN duty the pump's 11 uA average moves it
* about 11 mV, inside the window (with the pfd bench's 10 k it would leave it)
Vctl vset 0 0.8
Rctl vset vctrl 1k

.control
set num_threads=1
option method=trap
* trtol=1 with a 1 ns longest step: the step control resolves every edge; the both-high times and
* duties agree within 2 ps with 10 ps steps (e = -2 to +2 ns at tt, design run, schematic), at an
* eighth of the steps (the default trtol left 50 ps steps across the edges, 60 ps off)
option trtol=1
tran 2p 2406n 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata sweep.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
