* osc_fit.sp - behavioural oscillator and divider of the loop bench's settling run (run (a) of
* benches/loop.sh); it stands in for v2i, ring, d2s and div at N = 20 and is fitted by that script
* to the ring it measures at the same corner. Not an IP block; no row reads it alone.
* Ports: vtune  filter output (the v2i's input)      ifix  the bias's 20 uA output
*        itail  the ring's tail line (real diode)     rop ron clk  tied low (no clock waveform)
*        fb     divided clock to the PFD               vdd vss
* Parameters (from the ring runs at the corner, in the chosen band, vtune 0.70 to 0.90 V):
*   lf0..lf3  ln f(vtune) as a cubic in x = vtune - 0.80 V, f in Hz
*   it0..it3  the tail current that the v2i sinks from the diode line, same cubic form, in A
*   cin       the v2i's input capacitance at vtune (small-signal, at the corner)
*   vlo vhi   vtune is clamped to the fitted range before the cubics are evaluated
*   nd fref   divide ratio and reference frequency: the output phase is kept as its deviation
*             from nd * fref, so the integrator node stays near 0
.subckt osc_fit vtune ifix itail rop ron clk fb vdd vss
+ lf0=20.72 lf1=1.6 lf2=0 lf3=0 it0=326u it1=500u it2=0 it3=0 cin=41f vlo=0.65 vhi=0.95
+ nd=20 fref=50e6

.func xv(v) {min(max(v, vlo), vhi) - 0.80}

* --- v2i: the bias's load is the v2i's own diode (blocks/v2i.sp, XMd); the tuning and fixed
* shares are one fitted current sunk from the ring's tail line; the input is a capacitor
XMd ifix ifix vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Cwfix ifix vss 10f
Cin vtune vss {cin}
Bit itail vss I = max(0, it0 + it1*xv(v(vtune)) + it2*xv(v(vtune))**2 + it3*xv(v(vtune))**3)

* --- ring: the real tail diode (27 units, blocks/ring.sp XMd), so the pump mirrors Icp from it;
* the three stage tails (3 x 54 units) as gate load on the line (drain at vdd: no current)
XMdi itail itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=27 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMtg vdd itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=162 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Cwd itail vss 20f
Rop rop vss 10k
Ron ron vss 10k
Rclk clk vss 10k

* --- fb: an XSPICE d_osc at f(vtune)/nd and a dac_bridge. The script writes both models:
* osc_fit_vco, a table of the same cubic in 10 mV steps with the initial phase, and osc_fit_dac,
* 0 to vdd with 50 ps edges (vdd to 0 when the output chain inverts, so that fb rises with the
* d_osc); their delays are set (XSPICE's default is 1 ns). d_osc puts a time
* point at each of its edges, so fb's edges are not tied to the time step (an ideal edge from a
* B-source was: the solver stepped over it, +-0.2 ns at 0.5 ns steps).
aosc vtune fbd osc_fit_vco
adac [fbd] [fbi] osc_fit_dac
* --- output phase for the spur: th integrates (f(vtune) - nd fref) in cycles of the output clock
* (1 pF, 1 V a cycle), so the output's phase is nd*fref*time + v(th)
Cth th vss 1p
Bth vss th I = 1p*(exp(lf0 + lf1*xv(v(vtune)) + lf2*xv(v(vtune))**2 + lf3*xv(v(vtune))**3)
+ - nd*fref)

* --- output: a stand-in for the divider's output flop (blocks/div.sp, XF: div_tspc 0.6u/1.0u)
* drives fbn, then the divider's own output chain from fbn to fb (subckt osc_fit_out, taken from
* the cells by benches/loop/fb_chain.awk: buffers and output gate with its mask input low), so
* fb reaches the PFD with the divider's real edge and output impedance
XMn1 fbn fbi vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMp1 fbn fbi vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
Xout fbn fb vdd vss osc_fit_out
.ends osc_fit
