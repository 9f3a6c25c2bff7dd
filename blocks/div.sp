* div.sp - TSPC loadable divider, N = 10 to 20, for the surf-clock feedback path
*
* Ports: clk            ring clock from the d2s (full-swing CMOS)
*        n0 .. n4       N in binary (n4 = MSB), static from the register block; N = 10 to 20
*        rst            1 holds the counter loaded and fb low; released on a reference edge
*        fb             to the PFD and the logic's fb counter
*        vdd vss
*
* Structure (N = 4Q + 2 n1 + n0, Q = n[4:2] = 2 to 5):
*   - a TSPC divide-by-2/3 prescaler (FF1, FF2), the only logic at the clk rate;
*     it gives ck2 = clk/2, or clk/3 once a period when mc = 1 (the swallow, n0);
*   - at ck2 (<= half the clk rate): a 3-bit loadable down counter c[2:0] and the
*     output flop F. F toggles at each terminal count (tc), and c reloads Q:
*     fb high for Q ck2 cycles (2Q + n0 clk periods, the first one swallowed),
*     fb low for Q + n1 ck2 cycles (2Q + 2 n1 clk periods): duty 40 to 50 %;
*     tc = (c == 1), or (c == 0) in the low phase when n1 = 1, is itself a flop,
*     set one ck2 cycle ahead, so the load needs only one gate after a flop;
*   - reset: the sync flop S samples rst on clk; rs = 1 freezes the prescaler in the
*     state (Q1, Q2) = (0, 1) with ck2 low, and statically forces the ck2 flops to
*     the state just after an fb edge (F = 1, c = Q, tc = 0, mc = n0), with mask = 1 so that
*     this virtual edge does not reach fb. The ck2 flops are dynamic (TSPC), so the
*     force also keeps their state however long rst is held.
*     The clk-rate flops (S, FF1, FF2) are dynamic too, and in power-down clk stops, high
*     or low: while rst = 1, six hold devices on rst / rstb (none on clk) keep each of their
*     nodes that drives a gate at the rail of the frozen state (S: rsb low and its n2 high;
*     FF1: x1 and f1n1 high; FF2: q2b low and f2n2 high); their other nodes are static in
*     reset whichever level clk stops at. rst sets rs at once (S's output held low), so rs
*     is asserted asynchronously and released on clk as before.
*     On release the first fb rising edge comes exactly N clk periods after the last
*     clk edge that sampled rst high, plus the clk-to-fb delay.
*
* Sizes: L = 0.13 um everywhere (speed). Aims: counts right at 2.0 GHz (ss_hot) and
* 2.8 GHz (ff_cold). The prescaler's loop is sized for speed; the ck2 domain has two
* clk periods or more a cycle and uses 0.3u to 0.8u NMOS. 245 devices, of which
* about 40 switch at the clk rate.
* Junctions: one finger, ad = as = W x 0.29u, pd = ps = 2 (W + 0.29u) on every device.
* Wire loads: Cw* at 0.2 fF per um of route, the length assumed beside each; nodes
* inside a series stack share diffusion and carry none.

* ---- cells used only inside div (prefixed div_ to stay unique in pll.sp) ----------

.subckt div_inv a y vdd vss wn=0.3u wp=0.6u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
.ends div_inv

.subckt div_nand2 a b y vdd vss wn=0.4u wp=0.6u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMna y a x vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnb x b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
.ends div_nand2

.subckt div_nand3 a b c y vdd vss wn=0.45u wp=0.6u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMna y a x1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnb x1 b x2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnc x2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
.ends div_nand3

.subckt div_nand4 a b c d y vdd vss wn=0.8u wp=0.5u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpd y d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMna y a x1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnb x1 b x2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnc x2 c x3 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnd x3 d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
.ends div_nand4

* a drives the series PMOS at the output, b the one at vdd: give a the switching input and b the
* static one, so that b's PMOS sees only x, which stays at vdd while b is low (the output's edges
* couple into a's gate, which is driven, not into b's). Xmcb departs from this: its static input
* rs is on a (see there)
.subckt div_nor2 a b y vdd vss wn=0.3u wp=0.9u
XMpa y a x vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpb x b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
.ends div_nor2

.subckt div_nor3 a b c y vdd vss wn=0.3u wp=1.2u
XMpa x1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpb x2 b x1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpc y c x2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
.ends div_nor3

* y = not(a.b + c.d); with complementary pairs it is the XOR/XNOR and the load mux
.subckt div_aoi22 a b c d y vdd vss wn=0.4u wp=0.9u
XMpa x a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpb x b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpc y c x vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMpd y d x vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMna y a xa vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnb xa b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnc y c xc vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMnd xc d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
.ends div_aoi22

* TSPC rising-edge flop, 9 devices: qb = not d, taken at the rising edge of ck.
* qb is dynamic while ck is low (the n2 node precharged keeps its PMOS off and the
* ck NMOS is off): the caller may force it then without a fight.
* Internal routes n1, n2 about 2 um each (0.4 fF).
.subckt div_tspc d ck qb vdd vss wn=0.4u wp=0.6u
* stage 1: qb's complement follows d while ck is low
XMp1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMp2 n1 ck a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMn1 n1 d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
* stage 2: precharged while ck is low, evaluates at the rising edge; NMOS 2 wn so n2
* falls before stage 3's NMOS pair (on while n2 is still high) dips a held-high qb
XMp3 n2 ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMn2 n2 n1 b vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 ad={2*wn*0.29e-6} as={2*wn*0.29e-6} pd={2*(2*wn+0.29e-6)} ps={2*(2*wn+0.29e-6)}
XMn3 b ck vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 ad={2*wn*0.29e-6} as={2*wn*0.29e-6} pd={2*(2*wn+0.29e-6)} ps={2*(2*wn+0.29e-6)}
* stage 3: output, driven while ck is high
XMp4 qb n2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMn4 qb ck c vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMn5 c n2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
Cwn1 n1 vss 0.4f
Cwn2 n2 vss 0.4f
.ends div_tspc

* div_tspc with its two gate-driving dynamic nodes held while r = 1 (rb = not r): the
* synchroniser S, whose d is r itself (rst), so the holds agree with what it samples.
* With clk stopped low, qb floats (stage 3 off) and leaked up to 0.77 / 0.90 / 1.14 V at
* ff_cold / tt / tt 125 C, which lost the reset (rs fell); with clk stopped high, n2 floats
* (precharge off, n1 = 0) and leaked to 0.71 to 0.84 V, with stage 3 conducting 5.7 uA at
* ff_cold (the divider alone in reset, N = 20, operating points, design runs, schematic). n1 is
* static (d = r).
.subckt div_tspc_r d ck r rb qb vdd vss wn=0.4u wp=0.6u
XMp1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMp2 n1 ck a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMn1 n1 d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMp3 n2 ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMn2 n2 n1 b vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 ad={2*wn*0.29e-6} as={2*wn*0.29e-6} pd={2*(2*wn+0.29e-6)} ps={2*(2*wn+0.29e-6)}
XMn3 b ck vss vss sg13_lv_nmos w={2*wn} l=0.13u ng=1 ad={2*wn*0.29e-6} as={2*wn*0.29e-6} pd={2*(2*wn+0.29e-6)} ps={2*(2*wn+0.29e-6)}
XMp4 qb n2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29e-6} as={wp*0.29e-6} pd={2*(wp+0.29e-6)} ps={2*(wp+0.29e-6)}
XMn4 qb ck c vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
XMn5 c n2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29e-6} as={wn*0.29e-6} pd={2*(wn+0.29e-6)} ps={2*(wn+0.29e-6)}
* qb = 0 (= not d) while r = 1: NMOS to vss, the level the flop itself gives; minimum 0.3u, it
* only outweighs leakage (nA) and, when r rises with clk high and qb high, loses to the 0.8u
* PMOS until clk falls or samples r (it sets rs within a clk cycle, not faster: not timed)
XMhq qb r vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* n2 = 1 while r = 1: PMOS to vdd, the precharge level (n1 = 0 never discharges it); gate rb
* so that it lets go one inverter after r falls, before S can sample r low; minimum 0.3u
XMhn n2 rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Cwn1 n1 vss 0.4f
Cwn2 n2 vss 0.4f
.ends div_tspc_r

* ---- the divider --------------------------------------------------------------------

.subckt div clk n0 n1 n2 n3 n4 rst fb vdd vss

* -- reset input and its clk-rate synchroniser S ------------------------------------
* rstb gates fb asynchronously (fb low at once, even with clk stopped) and the reset holds;
* slow input, min size
Xirst rst rstb vdd vss div_inv wn=0.3u wp=0.6u
* rstb routes to the output NOR and, for the holds, to S, FF1 and FF2: about 25 um
Cwrstb rstb vss 5f
* S: rsb = not rst, taken at clk; it drives one inverter only, so it settles early.
* While rst = 1 its rsb is held low and its n2 high (div_tspc_r): rs stays 1 in power-down
XS rst clk rst rstb rsb vdd vss div_tspc_r wn=0.5u wp=0.8u
Cwrsb rsb vss 0.6f
* rs must reach FF2 and mcb within one clk period of release (357 ps at 2.8 GHz):
* 1.0u/2.0u drives the route (about 40 um) and eight gates, about 14 fF
Xirs rsb rs vdd vss div_inv wn=1.0u wp=2.0u
Cwrs rs vss 8f
* frzb for the PMOS forces of the ck2 flops (five 0.3u gates, 30 um); not timed
Xifrz rs frzb vdd vss div_inv wn=0.4u wp=0.8u
Cwfrzb frzb vss 6f

* -- prescaler /2 or /3 at the clk rate ------------------------------------------------
* FF1: x1 = not Q1. Q1 <- x1.(q2b + mcb)   (Q1 <- not Q1 while mcb = 1: divide by 2;
*      with mcb = 0 the state (Q1, Q2) = (0, 1) holds Q1 low one more clk: divide by 3)
* Stage 1 is an OAI21 with ck's PMOS in series; it must settle within clk low
* (180 ps at 2.8 GHz): PMOS 1.2u, NMOS 0.8u, about 3x the ck2 domain's devices.
XP1a p1a x1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP1b p1b q2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP1c p1a mcb p1b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
* the ck PMOS carries stage 1's pull-up: same width as the data PMOS
XP1k f1n1 clk p1a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XN1a f1n1 x1 n1a vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XN1b n1a q2b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XN1c n1a mcb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
* stage 2: precharge PMOS 1.0u (recharges f1n2 within clk low); evaluate stack 1.0u each
XP1d f1n2 clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XN1d f1n2 f1n1 n1d vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XN1e n1d clk vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* stage 3: drives x1 (own stage 1, the q1 inverter, about 6 fF): PMOS 1.2u, NMOS stack 1.0u
XP1e x1 f1n2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XN1f x1 clk n1f vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XN1g n1f f1n2 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* FF1 internal routes about 2 um, x1 about 5 um
Cwf1n1 f1n1 vss 0.4f
Cwf1n2 f1n2 vss 0.4f
Cwx1 x1 vss 1f

* q1 = Q1: drives FF2's stage 1 and the ck2 buffer; 0.6u/1.2u keeps x1's load small
Xiq1 x1 q1 vdd vss div_inv wn=0.6u wp=1.2u
Cwq1 q1 vss 1f

* FF2: q2b = not Q2, Q2 <- Q1 + rs (rs freezes the prescaler with Q2 = 1)
* Stage 1 NOR2 with ck's PMOS in series: three PMOS in a stack, 1.2u each; NMOS 0.5u
XP2a p2a q1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP2b p2b rs p2a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XP2k f2n1 clk p2b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XN2a f2n1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XN2b f2n1 rs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* stages 2 and 3 as FF1's; q2b has a full clk period to reach FF1, 0.6u/0.8u suffice
XP2d f2n2 clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XN2d f2n2 f2n1 n2d vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XN2e n2d clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XP2e q2b f2n2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XN2f q2b clk n2f vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XN2g n2f f2n2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
Cwf2n1 f2n1 vss 0.4f
Cwf2n2 f2n2 vss 0.4f
Cwq2b q2b vss 1f

* -- reset holds of the prescaler's dynamic nodes (rst = 1): the frozen state (Q1, Q2) = (0, 1)
* at a rail whether clk stops high or low. Each floats in one clk phase while frozen; the levels
* it leaked to are from the divider alone in reset, N = 20, clk held at 0 or vdd (operating
* points at tt, ss_hot, ff_cold and tt 125 C, design runs, schematic).
* Gates on rst / rstb, so they let go as rst falls, a clk period or more before FF1 or FF2 first
* moves (rs falls after S's edge, FF1 toggles at the next). Minimum devices (0.3u): each only
* outweighs leakage (nA against some 20 uA on), and on the clk-rate nodes x1 and f1n1 the
* smallest adds the least (about 0.3 fF each of junction and overlap, an estimate, against about
* 6 and 4 fF there): clk-to-fb grew 1.4 / 0.9 / 0.6 ps at ss_hot / tt / ff_cold, and at ss_hot
* the divider still counts to 2.8 GHz and misses at 2.9 GHz as before (the divcount deck, design
* runs, schematic; 2.8 and 2.9 GHz are beyond the make target's FCLK).
* x1 = 1 (Q1 = 0): floats while clk is low (stage 3 off); leaked to 0.75 to 1.0 V, so the q1
* inverter conducted (12 uA at ff_cold) and ck2 was no longer a firm low. PMOS to vdd
XHx1 x1 rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* f1n1 = 1 (= not D, D = x1.(q2b + mcb) = 0 frozen): floats while clk is high (its clk PMOS off,
* q2b = mcb = 0 cut the pull-down); leaked to 0.66 to 0.84 V. PMOS to vdd. With it held, f1n2 is
* driven in both phases (precharged with clk low, discharged through XN1d/XN1e with clk high)
XHf1 f1n1 rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* q2b = 0 (Q2 = 1): floats while clk is low; leaked to 0.79 to 1.11 V into FF1's stage 1
* (XP1b, XN1b), whose pull-up and pull-down then both conducted (13 uA at ff_cold). NMOS to vss
XHq2 q2b rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* f2n2 = 1 (f2n1 = 0, held by rs through XN2b): floats while clk is high (precharge off,
* evaluate off); leaked to 0.80 to 1.11 V, and FF2's stage 3 conducted 4.1 uA at ff_cold.
* PMOS to vdd, the precharge level
XHf2 f2n2 rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* mcb = not(mc + rs): divide by 3 in the swallow cycle, frozen while rs = 1. rs on a (the PMOS at
* the output), mc on b (the PMOS at vdd); rs is driven hard (Xirs), so the output's edges do not
* move it
Xmcb rs mc mcb vdd vss div_nor2 wn=0.3u wp=0.9u
Cwmcb mcb vss 1f

* clk routes to S, FF1 and FF2: about 15 um
Cwclk clk vss 3f

* -- ck2 buffer: Q1 to the seven ck2 flops (28 ck gates, about 24 fF with route) --------
* two stages, fan-out about 3 each
Xick2b q1 ck2b vdd vss div_inv wn=0.6u wp=1.2u
Xick2 ck2b ck2 vdd vss div_inv wn=1.5u wp=3.0u
Cwck2b ck2b vss 0.6f
* ck2 routes to seven flops: about 30 um
Cwck2 ck2 vss 6f

* -- ck2 domain: counter c[2:0], output flop F, mask, swallow flop mc ------------------
* One ck2 cycle is two clk periods or more; its slowest paths (c0 flop, c0 inverter,
* XOR, NAND4 into the tc flop; tc flop, tcb inverter, load mux) must fit 2 periods of
* 2.0 GHz at ss_hot (1 ns). Flops 0.5u/0.8u, gates 0.3u to 0.8u NMOS.
* The counter flops give the complements (c0b c1b c2b) straight from their output
* stage, which feed the terminal count without an inverter.
* Each flop output: route about 8 um (1.6 fF); gate outputs about 3 um (0.6 fF).

* complements of the static N inputs (load values and reset forces); min size, static
Xin2 n2 n2b vdd vss div_inv wn=0.3u wp=0.6u
Xin3 n3 n3b vdd vss div_inv wn=0.3u wp=0.6u
Xin4 n4 n4b vdd vss div_inv wn=0.3u wp=0.6u
Cwn2b n2b vss 1f
Cwn3b n3b vss 1f
Cwn4b n4b vss 1f

* terminal count, registered one ck2 cycle ahead: tc = (c == 1), or (c == 0) in the
* low phase when n1 = 1. The next state is terminal when no load is due (tcb) and
* c == 2 (ext = 0) or c == 1 (ext = 1), i.e. c2 = 0, c1 != c0 and c0 == ext:
*   tc <- tcb . c2b . xr1 . y,   xr1 = xor(c1, c0), y = xnor(c0, ext), ext = n1 . not F
* (after a load c = Q >= 2, never terminal; ext changes only at tc: two cycles, min size)
Xextb n1 fbn extb vdd vss div_nand2 wn=0.3u wp=0.4u
Xext extb ext vdd vss div_inv wn=0.3u wp=0.6u
Cwextb extb vss 0.6f
Cwext ext vss 0.6f
Xy c0 extb c0b ext y vdd vss div_aoi22 wn=0.4u wp=0.8u
Cwy y vss 0.6f
* Stack order, output to vss: c2b, tcb, y, xr1. c2b is 1 through every terminal cycle (c <= 1
* there) and falls only at a load, so while tcb is low the node under c2b sits near dtcb's high
* level rather than floating between two off devices, and no NMOS of the stack has a high gate
* over a node pushed below vss: at most 1.36 V across its devices and 0.30 V forward bias for
* N = 10 to 20 at ff_cold (clk 1.0 GHz, fb loaded as in pll.sp; stress runs of the divider, one fb
* period each, schematic)
Xdtc c2b tcb y xr1 dtcb vdd vss div_nand4 wn=0.8u wp=0.5u
Cwdtcb dtcb vss 0.6f
* tc drives four muxes, the F and mc gates and its inverter (about 12 fF): 0.8u/1.4u
XTC dtcb ck2 tc vdd vss div_tspc wn=0.8u wp=1.4u
Xtcb tc tcb vdd vss div_inv wn=0.6u wp=1.2u
* tc and tcb each fan out to about six gates: about 15 um each
Cwtc tc vss 3f
Cwtcb tcb vss 3f

* c0 <- tc ? n2 : not c0
Xd0 tc n2b tcb c0 c0n vdd vss div_aoi22 wn=0.5u wp=1.0u
XC0 c0n ck2 c0b vdd vss div_tspc wn=0.5u wp=0.8u
Xc0 c0b c0 vdd vss div_inv wn=0.5u wp=1.0u
Cwc0n c0n vss 0.6f
Cwc0b c0b vss 1.6f
Cwc0 c0 vss 1.6f

* c1 <- tc ? n3 : xnor(c1, c0)   (c1 toggles when c0 = 0: down count); xr1 = xor(c1, c0)
Xx1 c1 c0 c1b c0b xr1 vdd vss div_aoi22 wn=0.4u wp=0.8u
Xd1 tc n3b tcb xr1 c1n vdd vss div_aoi22 wn=0.5u wp=1.0u
XC1 c1n ck2 c1b vdd vss div_tspc wn=0.5u wp=0.8u
Xc1 c1b c1 vdd vss div_inv wn=0.3u wp=0.6u
Cwxr1 xr1 vss 0.6f
Cwc1n c1n vss 0.6f
Cwc1b c1b vss 1.6f
Cwc1 c1 vss 1f

* c2 <- tc ? n4 : xor(c2, nz), nz = c1b . c0b; xr2 = xnor(c2, nz)
Xnzb c1b c0b nzb vdd vss div_nand2 wn=0.4u wp=0.6u
Xnz nzb nz vdd vss div_inv wn=0.3u wp=0.6u
Xx2 c2 nzb c2b nz xr2 vdd vss div_aoi22 wn=0.4u wp=0.8u
Xd2 tc n4b tcb xr2 c2n vdd vss div_aoi22 wn=0.5u wp=1.0u
XC2 c2n ck2 c2b vdd vss div_tspc wn=0.5u wp=0.8u
Xc2 c2b c2 vdd vss div_inv wn=0.3u wp=0.6u
Cwnzb nzb vss 0.6f
Cwnz nz vss 0.6f
Cwxr2 xr2 vss 0.6f
Cwc2n c2n vss 0.6f
Cwc2b c2b vss 1.6f
Cwc2 c2 vss 1f

* F <- xor(F, tc); the flop gives fbn = not F (drives fb), f = F
* F is on the fb edge path and drives six gates (about 7 fF): 0.6u/1.0u
Xdf f tc fbn tcb dfo vdd vss div_aoi22 wn=0.5u wp=1.0u
XF dfo ck2 fbn vdd vss div_tspc wn=0.6u wp=1.0u
Xif fbn f vdd vss div_inv wn=0.3u wp=0.6u
Cwdfo dfo vss 0.6f
Cwfbn fbn vss 1.6f
Cwf f vss 1.6f

* mask <- mask . F  (set by the reset force, cleared in the first low phase); not timed
Xdm mask f dmb vdd vss div_nand2 wn=0.3u wp=0.4u
XM dmb ck2 mask vdd vss div_tspc wn=0.4u wp=0.6u
Ximb mask maskb vdd vss div_inv wn=0.3u wp=0.6u
Cwdmb dmb vss 0.6f
Cwmask mask vss 1f
Cwmaskb maskb vss 1f

* mc <- n0 . tc . not F  (swallow in the first ck2 cycle of the high phase);
* mc reaches FF1 through mcb before the decision edge, 2 clk periods after Q1 rose
Xdmc n0 tc fbn dmcb vdd vss div_nand3 wn=0.5u wp=0.6u
XMC dmcb ck2 mc vdd vss div_tspc wn=0.5u wp=0.8u
Cwdmcb dmcb vss 0.6f
Cwmc mc vss 1f

* -- reset forces: while rs = 1, ck2 is held low, so each flop output floats and is set
*    here without a fight. Minimum devices (0.3u): they only hold, never race.
* tc = 0 (c = Q is never terminal)
XKt tc rs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* F = 1 (fbn = 0)
XKf fbn rs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* mask = 1
XKm mask frzb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* c = Q (c_ib = not n_(i+2)) and mc = n0, through transmission gates from static inputs
XKc0n c0b rs n2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKc0p c0b frzb n2b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKc1n c1b rs n3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKc1p c1b frzb n3b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKc2n c2b rs n4b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKc2p c2b frzb n4b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKmcn mc rs n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XKmcp mc frzb n0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* N inputs route across the block: about 15 um each
Cwn0 n0 vss 3f
Cwn1 n1 vss 3f
Cwn2 n2 vss 3f
Cwn3 n3 vss 3f
Cwn4 n4 vss 3f

* -- output: fb = F . not mask . not rst = not(fbn + mr), mr = mask + rst ----------------
* mr is static in steady state, so the edge path is the F flop, two inverters and one NOR2.
* mr drives the NOR's vdd-side PMOS (div_nor2's b), whose drain stays at vdd while mr is low, so
* fb's edges hardly reach it: mr within -0.05 / +0.05 V, and a minimum NAND2 holds it (a PMOS at
* the output would couple fb's edges into mr and take it below vss; ff at -40 and 125 C, N = 20,
* clk 1.0 GHz, fb loaded as in pll.sp; stress runs of the divider, schematic)
Xmr maskb rstb mr vdd vss div_nand2 wn=0.3u wp=0.4u
Cwmr mr vss 0.6f
* fb drives the PFD's input and the logic's counter (about 15 fF with route). Its rising edge
* is the PFD's timing edge and should be about as sharp as ref's (50 ohm, 100 ps): a slower edge
* reaches the PFD's flip-flops later (the first cut, 2.4u PMOS fed by the flop's 0.6u stack, put
* fb 10.6 / 25.5 ps late at tt / ss_hot even from a sharp input; input-edge design run,
* schematic). So fbn is buffered (0.6u/1.2u, then 1.5u/3u: a sharp edge into the NOR, and fbn's
* own load stays light) and the NOR's PMOS is 4.8u in a stack of two, NMOS 1.2u each: 10-90%
* rise 61 ps at tt, 82 ps at ss_hot from a 100 ps input (same run). The buffer adds about two gate
* delays to clk-to-fb, outside every loop of the divider. fbs on the NOR's output PMOS (a), mr on
* the vdd side (b): x is held at vdd, so fb rises without first charging it; from the divider's own
* chain into the PFD's input and 8 fF, fb's 10-90 % rise 73 / 101 ps at tt / ss_hot (N = 20, clk
* 1.0 GHz; divider block decks at tt and ss_hot, design runs of 2026-12-25, schematic)
Xfo1 fbn fo vdd vss div_inv wn=0.6u wp=1.2u
Xfo2 fo fbs vdd vss div_inv wn=1.5u wp=3u
Cwfo fo vss 0.4f
Cwfbs fbs vss 0.4f
Xfb fbs mr fb vdd vss div_nor2 wn=1.2u wp=4.8u
* fb route to the PFD and logic edge of the block: about 10 um
Cwfb fb vss 2f

.ends div
