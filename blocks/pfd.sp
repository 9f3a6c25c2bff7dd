* pfd.sp - tristate phase-frequency detector: two NAND D flip-flops (D = 1), an rppd/cap_cmim
* reset timer started from both flip-flops' latched states, and a clear gate that also waits for
* both outputs, so that no reset pulse can end before the outputs have swung (no dead zone).
* Ports: ref fb    reference and divider clocks (rising edges count)
*        en        1 enables; 0 clears both flip-flops and holds up = dn = 0
*        up upb    UP and its complement, full-swing CMOS, delay-matched
*        dn dnb    DN and its complement, full-swing CMOS, delay-matched
*        vdd vss
* Flip-flop (per side, clk = buffered input, clrb = common active-low clear):
*   n1 = nand(n4, n2)   n2 = nand(n1, clk, clrb)   n3 = nand(n2, clk, n4)
*   n4 = nand(n3, clrb) q  = nand(n2, qb)          qb = nand(n3, qdl, clrb)
*   q1 = not(q): the latched state that starts the timer (low while set, whatever clk does)
*   qdl = q1 through three inverters (q2, q3, qdl): a set delay that shortens the timer's pulse
* A rising clk drops n2, sets q (held by qb once qb has fallen), drops q1 and then qb (the output
* state, active low). clrb low lifts qb and n2 (q falls, q1 rises) and drops n3, so that a clk
* still high cannot set the flip-flop again when clrb returns (the edge is consumed), and an edge
* that arrives during the clear is consumed in the same way (n2 held high, n3 dropped): no
* flip-flop sets during the clear.
* Reset, two conditions into one clear gate:
*   timer: x = oai21(qu1, qd1, en) rises when both flip-flops hold the set state (or en = 0) and
*     charges r through R into C; rd (NMOS-heavy, trips near Vtn) and rh square the ramp. The
*     timer reads the latched states, not the inputs' levels, so a clear follows the later edge
*     however short the inputs' high phases and however far apart (design review F10: a timer
*     started from n2, low only while its own clk is high, needed ref and fb high together and
*     held UP and DN high for whole cycles when their high phases did not overlap).
*   outputs: up and dn themselves, the nets the pump's buffers read (upb and dnb are aligned
*     with them within 10 ps).
*   ya = not(rh.(up.dn + enb + yb)) falls when the timer has run out and both outputs are high
*   (or en = 0); yb = not(ya) then holds ya low until rh falls, so a clear once begun lasts
*   until the flip-flops are cleared (yb -> clrb clears them, q1 rises, x falls, r discharges:
*   the timer is re-armed from the clear).
*   ya gates the output chains (quj = nand(qui, ya)): up and dn fall two stages after ya,
*   while clrb clears the flip-flops in parallel; quj stays high after the release because
*   qui has fallen by then (qb lifted by clrb).
* The pulse is the longer of two paths:
*   timer: x + RC + rd + rh + ya less the set path q1 -> q2 -> q3 -> qdl -> qb -> qui; the set
*     gates' spread and rd's Vtn (least at 125 C, most at -40 C) partly cancel the rppd/cap_cmim
*     spread (wcs with heat, bcs with cold): it sets the pulse at tt (rh up 15 ps after the
*     later output) and ff_cold;
*   outputs: the later output's rise -> ya -> quj -> tg -> its fall, three gates (about 120 ps
*     at ff_cold): no pulse is shorter, and none begins to end before both outputs are up.
*     It sets the pulse at ss_hot, where rh is up 26 ps before the later output (zero-error
*     points with node crossings, tt and ss_hot, schematic): R hardly moves the pulse there.
* Figures, UP/DN reset pulse at zero phase error (pfd bench, full run, schematic, the pump with
* its iref from the ring's tail line as the load):
*   tt 195.0/199.8 ps, ss_hot 247.3/240.5, ff_cold 154.3/161.7; rise skew -3.7 / +7.7 / -6.4 ps,
*   fall skew +1.1 / +0.8 / +1.0 ps; PFD 0.055 mW at tt. Crossing x_ss_cold 249.6/253.4 ps, over
*   250 (zero-error point of the same bench; the block with the timer from n2: 253.3/257.2).
* Phase sweep (pfd sweep, e = 0 to +-19 ns, reference duty 30/50/70 %, fb high 8 and 10 ns):
*   the longest time both outputs are high is the reset pulse at e = 0 at every step (196.4 ps at
*   tt, 241.1 at ss_hot, 157.3 at ff_cold, where one of the six runs stopped short); UP less DN is
*   monotone over +-18 ns at tt and ff_cold and +-17 ns at ss_hot.
* Open: beyond that the PFD slips a cycle. The clear is released 1.68 ns (tt) and 2.32 ns
*   (ss_hot) after the later input edge, and an edge arriving before that is consumed, so an
*   edge 1 to 2 ns after the clearing edge is lost (blind time).
* Outputs: qb -> inv -> quj = nand(qui, ya) -> inv -> inv -> upb ; quj -> transmission gate
* -> inv -> up; the always-on gate's delay twins the inverter (upb aligned with up).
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


* clear gate with hold: y = not(r.(a.b + c + h)); NMOS (a-b series || c || h) on top of r
* (a, b: the outputs, the later inputs at the output end of the stack); PMOS r || (h - c - (a || b))
.subckt pfd_clrh y r a b c h vdd vss wnr=4u wn=3u wnc=1u wnh=2u wpr=0.3u wp=1u wpc=1u wph=1u
XMna y a s2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb s2 b s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnc y c s1 vss sg13_lv_nmos w={wnc} l=0.13u ng=1 ad={wnc*0.29u} as={wnc*0.29u} pd={2*(wnc+0.29u)} ps={2*(wnc+0.29u)}
XMnh y h s1 vss sg13_lv_nmos w={wnh} l=0.13u ng=1 ad={wnh*0.29u} as={wnh*0.29u} pd={2*(wnh+0.29u)} ps={2*(wnh+0.29u)}
XMnr s1 r vss vss sg13_lv_nmos w={wnr} l=0.13u ng=1 ad={wnr*0.29u} as={wnr*0.29u} pd={2*(wnr+0.29u)} ps={2*(wnr+0.29u)}
XMpr y r vdd vdd sg13_lv_pmos w={wpr} l=0.13u ng=1 ad={wpr*0.29u} as={wpr*0.29u} pd={2*(wpr+0.29u)} ps={2*(wpr+0.29u)}
XMph y h s4 vdd sg13_lv_pmos w={wph} l=0.13u ng=1 ad={wph*0.29u} as={wph*0.29u} pd={2*(wph+0.29u)} ps={2*(wph+0.29u)}
XMpc s4 c s3 vdd sg13_lv_pmos w={wpc} l=0.13u ng=1 ad={wpc*0.29u} as={wpc*0.29u} pd={2*(wpc+0.29u)} ps={2*(wpc+0.29u)}
XMpa s3 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb s3 b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pfd_clrh
* gate-load dummy: the input load of one pfd_clrh data input (NMOS and PMOS gates, channels idle)
.subckt pfd_dum a vdd vss wn=3u wp=1u
XMn vss a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp vdd a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pfd_dum

* 2-input NAND with its own sizes on b (the clear input, at the bottom of the stack)
.subckt pfd_nand2c y a b vdd vss wn=0.6u wp=0.5u wnb=0.6u wpb=0.5u
XMna y a s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb s1 b vss vss sg13_lv_nmos w={wnb} l=0.13u ng=1 ad={wnb*0.29u} as={wnb*0.29u} pd={2*(wnb+0.29u)} ps={2*(wnb+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wpb} l=0.13u ng=1 ad={wpb*0.29u} as={wpb*0.29u} pd={2*(wpb+0.29u)} ps={2*(wpb+0.29u)}
.ends pfd_nand2c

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
* n2 (sets q) and q (drives q1) wider: 1.2u series NMOS, 1u PMOS
Xu1 n1u n4u n2u vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xu2 n2u n1u clku clrb vdd vss pfd_nand3 wn=1.2u wp=0.5u
Xu3 n3u n2u clku n4u vdd vss pfd_nand3 wn=0.8u wp=0.5u
Xu4 n4u n3u clrb vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xu5 qu n2u qbu vdd vss pfd_nand2 wn=1.2u wp=1u
* q1: the latched state into the timer (oai21: 1.5u + 1.5u of PMOS and 1u of NMOS) and the
* re-arm NMOS (1u): 1u/2u, twice the set-delay inverters, for an edge as sharp as n2's was.
* set delay: q1 reaches qb through three inverters (q2, q3 0.5u/1u, qdl 0.5u/2u, ~25 ps each
* at tt). These gates subtract from the timer's pulse, RC adds to it: the gates' spread over
* corners (0.74 to 1.3) partly cancels the RC's (0.80 to 1.23) and the pulse spread narrows
* (without them and with 22u, 197/199 ps at tt but 254/249 at ss_hot, earlier block, pfd
* bench, schematic). q2 and q3 replace the two gates (n2 -> q -> q1) that the timer no longer
* counts since it starts from q1, not n2. qdl's PMOS is 2u so that qdl rises sharply and qb
* falls fully (1u let the later side's qb reach only 0.13 V before the clear at ss_hot in the
* block whose clear came from the timer alone)
* qb: the output state; series NMOS 3u (sharp set edge through the three-stack),
* PMOS 1.5u on n3 and qdl, 3u on clrb (sharp clear edge: with 1.5u qb rose 120 to 130 ps
* after clrb at ss_hot, fighting the stack until clrb fell below Vtn)
Xu7 qu1 qu vdd vss pfd_inv wn=1u wp=2u
Xu9 qu2 qu1 vdd vss pfd_inv wn=0.5u wp=1u
Xu10 qu3 qu2 vdd vss pfd_inv wn=0.5u wp=1u
Xu8 qdlu qu3 vdd vss pfd_inv wn=0.5u wp=2u
Xu6 qbu n3u qdlu clrb vdd vss pfd_nand3c wn=3u wp=1.5u wpc=3u
* ---- DN flip-flop: the same devices (skew by symmetry)
Xd1 n1d n4d n2d vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xd2 n2d n1d clkd clrb vdd vss pfd_nand3 wn=1.2u wp=0.5u
Xd3 n3d n2d clkd n4d vdd vss pfd_nand3 wn=0.8u wp=0.5u
Xd4 n4d n3d clrb vdd vss pfd_nand2 wn=0.6u wp=0.5u
Xd5 qd n2d qbd vdd vss pfd_nand2 wn=1.2u wp=1u
Xd7 qd1 qd vdd vss pfd_inv wn=1u wp=2u
Xd9 qd2 qd1 vdd vss pfd_inv wn=0.5u wp=1u
Xd10 qd3 qd2 vdd vss pfd_inv wn=0.5u wp=1u
Xd8 qdld qd3 vdd vss pfd_inv wn=0.5u wp=2u
Xd6 qbd n3d qdld clrb vdd vss pfd_nand3c wn=3u wp=1.5u wpc=3u
* ---- reset: timer
* x = not((qu1 + qd1).en) rises when both flip-flops hold the set state (both q1 low) or when
* en = 0. Series PMOS 3u each (~1.7 k, small beside R), split in two stacks of opposite order
* (qu1 and qd1 see equal loads); NMOS 1u pull x down once a flip-flop is cleared (re-arm, not
* timing-critical), en's NMOS 1u
Xr1 x qu1 qd1 en vdd vss pfd_oai21 wn=1u wp=3u wnc=1u wpc=0.5u
* R: rppd 0.5u x 20.8u ~ 11 k at tt; sets the timer, about 8 ps per um of length at ff_cold
* and 5 to 8 at ss_hot (22.6u: 212/216 ps at tt, 256/254 at ss_hot, 169/176 at ff_cold; 20.8u:
* 195/200, 247/240, 154/162; UP/DN at zero error, pfd bench points, schematic); 20.8u splits the
* margins to 150 and 250 ps
XRd x r vss rppd w=0.5u l=20.8u b=0
* C: cap_cmim 3u x 3u = 13.5 fF, beside rd's gate and the wire
XCd r vss cap_cmim w=3u l=3u
* re-arm: the NMOS half of the oai21 again, on r: (qu1 || qd1) in series with en discharges r
* directly (not through R) once a flip-flop is cleared, so that the clear is released soon
* after en rises or the flip-flops are cleared (through R alone, 28u, the release took 1.2 ns
* at tt after en rose and the first fb edge 1.1 ns after en was lost, pfd bench, tt,
* schematic). Off from the instant the timer starts (both q1 low): an inverter from x instead
* held r for a gate and added 45 ps to the pulse at ff_cold
XMrz1 r qu1 rz vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrz2 r qd1 rz vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMrz3 rz en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* rd: NMOS-heavy inverter (2u/0.3u) trips low on the rising ramp near Vtn (the temperature
* compensation above); rh (1.5u/3u) gives the clear gate a full-swing edge: with r read
* directly by the gate's stack, the gate fought its partly-on input and PMOS while r was still
* mid-ramp and the pulse at ss_hot grew to 253 ps; with rh it is 242 ps (pfd bench, schematic)
Xr6 rd r vdd vss pfd_inv wn=2u wp=0.3u
Xr7 rh rd vdd vss pfd_inv wn=1.5u wp=3u
* ---- reset: clear gate
* ya = not(rh.(up.dn + enb + yb)). up and dn NMOS 6u and rh 6u: ya falls within ~40 ps of the
* later output once rh is up; 4u on up/dn made the pulse 5 ps longer at ss_hot, and the
* output stages see 6u + 1u of gate each (matched by the dummies below). Hold (yb) and en
* branches 1u: not timing-critical. PMOS: 1.5u on rh re-arms ya after rh falls (0.4u took
* 0.45 ns at tt, the hold branch being off until ya is up); 1u each on the series branch keeps
* ya high while the timer has run out but an output is still low
Xr2 ya rh up dn enb yb vdd vss pfd_clrh wnr=6u wn=6u wnc=1u wnh=1u wpr=1.5u wp=1u wpc=1u wph=1u
* enb for the clear gate's en branch (static)
Xr3 enb en vdd vss pfd_inv wn=0.5u wp=1u
* yb: the hold (one NMOS and one PMOS in the clear gate) and clrb's driver: 0.5u/1u, light on ya
Xr4 yb ya vdd vss pfd_inv wn=0.5u wp=1u
* clrb: six NAND inputs (~12 fF) and 20 um of route; 3u NMOS for a sharp clear, 1.5u PMOS
* releases it after ya rises
Xr5 clrb yb vdd vss pfd_inv wn=3u wp=1.5u
* dummies: upb and dnb carry the same gate load (6u NMOS, 1u PMOS) that the clear gate puts on
* up and dn, so that up/upb and dn/dnb stay aligned whatever the corner
Xdm1 upb vdd vss pfd_dum wn=6u wp=1u
Xdm2 dnb vdd vss pfd_dum wn=6u wp=1u
* ---- output chains, up side: qb -> inv -> nand(., ya) -> [inv -> inv | tg -> inv]
* qui 1u/2u: one NAND input. quj = nand(qui, ya): series NMOS 3u (qui) over 2u (ya, idle on);
* PMOS 2u on qui and 6u on ya, the clear edge of both outputs (with 4u the pulse at ss_hot was
* 254 ps against 242 ps, quk and tg 1.5u/3u both, pfd bench, schematic).
* quk 2.5u/5u and the tg 1.5u/3u: with quk 1.5u/3u upb fell 15 ps after up rose at tt (the tg
* is the faster twin); 2.5u/5u aligns them to -0.5/-6.4 ps (rise, fall; tt, schematic).
* last stage 2.5u/5u drives the pump's input buffers (about 2 um of gate on each of the four
* outputs) + route + pwin (up, dn) + the clear gate (up, dn) or its dummy (upb, dnb): equal
* loads, so UP and DN stay aligned
Xou1 qui qbu vdd vss pfd_inv wn=1u wp=2u
Xou2 quj qui ya vdd vss pfd_nand2c wn=3u wp=2u wnb=2u wpb=6u
Xou6 quk quj vdd vss pfd_inv wn=2.5u wp=5u
Xou5 upb quk vdd vss pfd_inv wn=2.5u wp=5u
Xou4 qut quj vdd vss pfd_tg wn=1.5u wp=3u
Xou3 up qut vdd vss pfd_inv wn=2.5u wp=5u
Xod1 qdi qbd vdd vss pfd_inv wn=1u wp=2u
Xod2 qdj qdi ya vdd vss pfd_nand2c wn=3u wp=2u wnb=2u wpb=6u
Xod6 qdk qdj vdd vss pfd_inv wn=2.5u wp=5u
Xod5 dnb qdk vdd vss pfd_inv wn=2.5u wp=5u
Xod4 qdt qdj vdd vss pfd_tg wn=1.5u wp=3u
Xod3 dn qdt vdd vss pfd_inv wn=2.5u wp=5u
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
Cwqu1 qu1 vss 0.8f
Cwqd1 qd1 vss 0.8f
Cwq2u qdlu vss 0.8f
Cwq2d qdld vss 0.8f
Cwq3u qu2 vss 0.6f
Cwq3d qd2 vss 0.6f
Cwq4u qu3 vss 0.6f
Cwq4d qd3 vss 0.6f
Cwbu qbu vss 1.2f
Cwbd qbd vss 1.2f
* reset: x, r, rd, rh, yb 3 to 4 um; ya reaches both output chains, 8 um; clrb spans both
* flip-flops 20 um
Cwx x vss 0.8f
Cwr r vss 0.8f
Cwcl clrb vss 4f
Cwrd rd vss 0.6f
Cwrh rh vss 0.6f
Cwya ya vss 1.6f
Cwyb yb vss 0.6f
* output chain internals 3 um
Cwo1 qui vss 0.6f
Cwo2 quj vss 0.6f
Cwo3 qut vss 0.6f
Cwo4 qdi vss 0.6f
Cwo5 qdj vss 0.6f
Cwo6 qdt vss 0.6f
Cwo11 quk vss 0.6f
Cwo12 qdk vss 0.6f
* outputs inside the block to its edge, 5 um (the route to the pump is the bench's)
Cwo7 up vss 1f
Cwo8 upb vss 1f
Cwo9 dn vss 1f
Cwo10 dnb vss 1f
.ends pfd
