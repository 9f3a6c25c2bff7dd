* pfd.sp - tristate phase-frequency detector: two NAND D flip-flops (D = 1) with a
* common clear through an rppd/cap_cmim reset delay against the dead zone.
* Ports: ref fb    reference and divider clocks (rising edges count)
*        en        1 enables; 0 clears both flip-flops and holds up = dn = 0
*        up upb    UP and its complement, full-swing CMOS, delay-matched
*        dn dnb    DN and its complement, full-swing CMOS, delay-matched
*        vdd vss
* Flip-flop (per side, clk = buffered input, clrb = common active-low clear):
*   n1 = nand(n4, n2)   n2 = nand(n1, clk, clrb)   n3 = nand(n2, clk, n4)
*   n4 = nand(n3, clrb) q  = nand(n2, qb)          qb = nand(n3, q', clrb)
*   (q' = q through two inverters: a set delay that shortens the pulse, see Reset)
* A rising clk drops n2, sets q and then drops qb (the state output, active low).
* clrb low lifts qb and n2 (q falls) and drops n3, so that a clk still high cannot
* set the flip-flop again when clrb returns (the edge is consumed).
* Reset: x = oai21(n2u, n2d, en) rises when both n2 have fallen (or en = 0) and
* charges r through R into C; an NMOS-heavy inverter reads r and drives clrb low.
* The pulse on qb is x + RC + detector + clear-to-qb minus the set path
* n2 -> q -> q' -> qb: the RC time less about two gates. The gates' spread then
* partly cancels the rppd/cap_cmim spread (0.80 to 1.23 over corners, itself partly
* cancelled by the detector's Vtn), and the pulse stays in 150 to 250 ps at tt, ss_hot and
* ff_cold (162 to 242 ps, pfd bench with the pump as load, schematic). Not at the crossings,
* where the resistor corner and temperature pair the other way: 260 ps at x_ss_cold, 134 ps at
* x_ff_hot, and a dead zone at x_ss_bcs (open; the detector's Vtn then adds to the spread).
* Outputs: qb -> inv -> inv -> inv -> up ; qb -> inv -> transmission gate -> inv -> upb;
* the always-on gate is sized to match the middle inverter (upb aligned with up).
* Device rows: nmos/pmos sg13_lv, L = 0.13u (minimum: speed; no analog role);
* junctions ad = as = W x 0.29u, pd = ps = 2 (W + 0.29u), one finger.

* ---- gates used below (local to this block) ----
* inverter: wn/wp set per instance
.subckt pfd_inv y a vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pfd_inv
* 2-input NAND: series NMOS (a at the output), parallel PMOS
.subckt pfd_nand2 y a b vdd vss wn=0.6u wp=0.5u
XMna y a s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb s1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pfd_nand2
* 3-input NAND: series NMOS (a at the output), parallel PMOS
.subckt pfd_nand3 y a b c vdd vss wn=0.8u wp=0.5u
XMna y a s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb s1 b s2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc s2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pfd_nand3
* 3-input NAND with its own PMOS width on c (the clear input)
.subckt pfd_nand3c y a b c vdd vss wn=0.8u wp=0.5u wpc=0.5u
XMna y a s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb s1 b s2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc s2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpc y c vdd vdd sg13_lv_pmos w={wpc} l=0.13u ng=1 ad={wpc*0.29u} as={wpc*0.29u} pd={2*(wpc+0.29u)} ps={2*(wpc+0.29u)}
.ends pfd_nand3c
* OAI21: y = not((a + b).c); NMOS (a || b) in series with c; PMOS a-b in series,
* built as two half-width stacks in opposite order so that a and b see equal loads
.subckt pfd_oai21 y a b c vdd vss wn=0.5u wp=2u wnc=1u wpc=0.5u
XMna y a s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc s1 c vss vss sg13_lv_nmos w={wnc} l=0.13u ng=1 ad={wnc*0.29u} as={wnc*0.29u} pd={2*(wnc+0.29u)} ps={2*(wnc+0.29u)}
XMpa1 s2 a vdd vdd sg13_lv_pmos w={wp/2} l=0.13u ng=1 ad={wp/2*0.29u} as={wp/2*0.29u} pd={2*(wp/2+0.29u)} ps={2*(wp/2+0.29u)}
XMpb1 y b s2 vdd sg13_lv_pmos w={wp/2} l=0.13u ng=1 ad={wp/2*0.29u} as={wp/2*0.29u} pd={2*(wp/2+0.29u)} ps={2*(wp/2+0.29u)}
XMpb2 s3 b vdd vdd sg13_lv_pmos w={wp/2} l=0.13u ng=1 ad={wp/2*0.29u} as={wp/2*0.29u} pd={2*(wp/2+0.29u)} ps={2*(wp/2+0.29u)}
XMpa2 y a s3 vdd sg13_lv_pmos w={wp/2} l=0.13u ng=1 ad={wp/2*0.29u} as={wp/2*0.29u} pd={2*(wp/2+0.29u)} ps={2*(wp/2+0.29u)}
XMpc y c vdd vdd sg13_lv_pmos w={wpc} l=0.13u ng=1 ad={wpc*0.29u} as={wpc*0.29u} pd={2*(wpc+0.29u)} ps={2*(wpc+0.29u)}
.ends pfd_oai21
* always-on transmission gate: the delay twin of one inverter
.subckt pfd_tg y a vdd vss wn=0.5u wp=1u
XMn y vdd a vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y vss a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pfd_tg


.subckt pfd ref fb en up upb dn dnb vdd vss
* ---- input buffers: same two inverters on both inputs so that the flip-flops see
* equal edges whatever drives ref (50 ohm source) and fb (divider inverter)
* first stage NMOS-heavy (2u/0.4u, switching point ~0.4 V): only the rising input edge
* counts, and a low threshold takes back most of the delay that a slower rising edge adds
* (ref: 50 ohm, 100 ps; fb: the divider's NOR2). With 0.5u/1u, fb's edge from the divider
* arrived 10.6 / 25.5 / -0.9 ps later than ref's at tt / ss_hot / ff_cold (divider stage
* 2.4u); with 2u/0.4u and the divider's 4.8u stage -2.6 / 3.6 / -5.8 ps (input-edge design
* run, schematic). Second stage drives two NAND3 inputs
Xiu1 refb ref vdd vss pfd_inv wn=2u wp=0.4u
Xiu2 clku refb vdd vss pfd_inv wn=1u wp=2u
Xid1 fbb fb vdd vss pfd_inv wn=2u wp=0.4u
Xid2 clkd fbb vdd vss pfd_inv wn=1u wp=2u
* ---- UP flip-flop. NAND2 0.6u/0.5u, NAND3 0.8u/0.5u: small (internal nodes only);
* n2 (sets q) and q (sets qb, drives x) wider: 1.2u series NMOS, 1u PMOS
Xu1 n1u n4u n2u vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xu2 n2u n1u clku clrb vdd vss pfd_nand3 wn=1.2u wp=0.5u
Xu3 n3u n2u clku n4u vdd vss pfd_nand3 wn=0.8u wp=0.5u
Xu4 n4u n3u clrb vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xu5 qu n2u qbu vdd vss pfd_nand2 wn=1.2u wp=1u
* set delay: q reaches qb through two inverters (0.5u/1u, then 0.5u/2u, ~35 ps each at tt).
* These gates subtract from the reset pulse, RC adds to it: the gates' spread over corners
* (0.74 to 1.3) partly cancels the RC's (0.80 to 1.23) and the pulse spread narrows. The
* second one's PMOS is 2u so that qdl rises sharply and qb falls fully: with 1u, at ss_hot the
* later side's qb reached only 0.13 V before the clear, and its output pulse fell to 126 to
* 137 ps for e = 0.1 to 0.3 ns (221 ps at e = 0), the complement dnb not crossing mid-rail
Xu7 qu1 qu vdd vss pfd_inv wn=0.5u wp=1u
Xu8 qdlu qu1 vdd vss pfd_inv wn=0.5u wp=2u
* qb: the output state; series NMOS 3u (sharp set edge through the three-stack),
* PMOS 1.5u on n3 and qdl, 3u on clrb (sharp clear edge: with 1.5u qb rose 120 to 130 ps
* after clrb at ss_hot, fighting the stack until clrb fell below Vtn)
Xu6 qbu n3u qdlu clrb vdd vss pfd_nand3c wn=3u wp=1.5u wpc=3u
* ---- DN flip-flop: the same devices (skew by symmetry)
Xd1 n1d n4d n2d vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xd2 n2d n1d clkd clrb vdd vss pfd_nand3 wn=1.2u wp=0.5u
Xd3 n3d n2d clkd n4d vdd vss pfd_nand3 wn=0.8u wp=0.5u
Xd4 n4d n3d clrb vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xd5 qd n2d qbd vdd vss pfd_nand2 wn=1.2u wp=1u
Xd7 qd1 qd vdd vss pfd_inv wn=0.5u wp=1u
Xd8 qdld qd1 vdd vss pfd_inv wn=0.5u wp=2u
Xd6 qbd n3d qdld clrb vdd vss pfd_nand3c wn=3u wp=1.5u wpc=3u
* ---- reset delay
* x = not((n2u + n2d).en) rises when both n2 are low (both set: taken one gate before
* q, so that the set path's gates subtract from the reset loop's) or when en = 0.
* Series PMOS 3u each (~1.7 k, small beside R), split in two stacks of opposite order
* (n2u and n2d see equal loads); NMOS 0.5u pull x down after the pulse (re-arm, not
* timing-critical), en's NMOS 1u
Xr1 x n2u n2d en vdd vss pfd_oai21 wn=0.5u wp=3u wnc=1u wpc=0.5u
* R: rppd 0.5u x 18.5u ~ 9.8 k at tt (37 squares + heads); sets the pulse, about 16 ps per um
* of length at tt (20 at ss_hot, 12 at ff_cold). With the sharper qb above, 18u gave 229/220 ps
* at ss_hot and 156/163 ps at ff_cold (UP/DN at zero error, pfd bench quick points, schematic);
* 18.5u centres the pulse in 150 to 250 ps
XRd x r vss rppd w=0.5u l=18.5u b=0
* C: cap_cmim 3u x 3u = 13.5 fF, beside the detector's gate and the wire
XCd r vss cap_cmim w=3u l=3u
* detector and clear driver in one: NMOS-heavy inverter (3u/0.3u) trips low on the
* rising ramp, near Vtn: Vtn is least at 125 C (earlier trip) and most at -40 C
* (later), which cancels part of the rppd/cap_cmim spread (wcs hot, bcs cold); its
* 3u NMOS pulls clrb (six NAND inputs, ~12 fF) down sharply; the weak PMOS only re-arms
Xr2 clrb r vdd vss pfd_inv wn=3u wp=0.3u
* ---- output chains, up side: qb -> inv -> [inv | tg] -> inv
* first inverter 1.5u/3u and middle 1.5u/3u: nodes settle within ~100 ps at tt, so a
* pulse leaves little trace on the next edge (a 0.7u/1.4u chain skewed the later
* output's fall by 35 ps); TG 1.5u/3u, same as the middle inverter;
* last stage 2.5u/5u drives the pump's input buffers (about 2 um of gate on each of the four
* outputs: equal loads, so UP and DN stay aligned) + route + pwin. With the pump's drivers on the
* outputs instead (up/upb 11 to 25 um of gate, dn/dnb 2 to 13 um) dn rose 11 to 17 ps before up
* and needed matching dummy gates on dn and dnb (pfd bench, tt and ff_cold, schematic)
Xou1 qui qbu vdd vss pfd_inv wn=1.5u wp=3u
Xou2 quj qui vdd vss pfd_inv wn=1.5u wp=3u
Xou3 up quj vdd vss pfd_inv wn=2.5u wp=5u
Xou4 qut qui vdd vss pfd_tg wn=1.5u wp=3u
Xou5 upb qut vdd vss pfd_inv wn=2.5u wp=5u
Xod1 qdi qbd vdd vss pfd_inv wn=1.5u wp=3u
Xod2 qdj qdi vdd vss pfd_inv wn=1.5u wp=3u
Xod3 dn qdj vdd vss pfd_inv wn=2.5u wp=5u
Xod4 qdt qdi vdd vss pfd_tg wn=1.5u wp=3u
Xod5 dnb qdt vdd vss pfd_inv wn=2.5u wp=5u
* ---- estimated wire loads, 0.2 fF per um of route
* inputs and clocks: 5 um and 10 um
Cwrb refb vss 1f
Cwfb fbb vss 1f
Cwcu clku vss 2f
Cwcd clkd vss 2f
* flip-flop internal nets: 4 um each
Cwu1 n1u vss 0.8f
Cwu2 n2u vss 0.8f
Cwu3 n3u vss 0.8f
Cwu4 n4u vss 0.8f
Cwd1 n1d vss 0.8f
Cwd2 n2d vss 0.8f
Cwd3 n3d vss 0.8f
Cwd4 n4d vss 0.8f
* q and its set delay, 4 um each; qb to the output chain, 6 um
Cwqu qu vss 0.8f
Cwqd qd vss 0.8f
Cwq1u qu1 vss 0.8f
Cwq1d qd1 vss 0.8f
Cwq2u qdlu vss 0.8f
Cwq2d qdld vss 0.8f
Cwbu qbu vss 1.2f
Cwbd qbd vss 1.2f
* reset: x and r 4 um, clrb spans both flip-flops 20 um
Cwx x vss 0.8f
Cwr r vss 0.8f
Cwcl clrb vss 4f
* output chain internals 3 um
Cwo1 qui vss 0.6f
Cwo2 quj vss 0.6f
Cwo3 qut vss 0.6f
Cwo4 qdi vss 0.6f
Cwo5 qdj vss 0.6f
Cwo6 qdt vss 0.6f
* outputs inside the block to its edge, 5 um (the route to the pump is the bench's)
Cwo7 up vss 1f
Cwo8 upb vss 1f
Cwo9 dn vss 1f
Cwo10 dnb vss 1f
.ends pfd
