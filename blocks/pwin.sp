* pwin.sp - phase window detector: flags a reference cycle whose phase error is
* outside about +-0.5 ns at tt (+-0.3 to +-0.8 ns over corners).
* Ports: up dn          the PFD's UP and DN (full swing)
*        pfd_en        1 enables; 0 holds out_of_window = 0
*        out_of_window level, set at the sample Tw after the first of up/dn rises,
*                      held until the next cycle's sample (read on the reference clock)
*        vdd vss
* How: first = up OR dn sets a latch L (L = first + L.clkb), which feeds a delay line
* (gates and one rppd/cap_cmim RC stage); the line's output clk samples first = up OR dn
* into a master-slave flip-flop. Inside the window the second input has risen and the
* PFD's reset pulse has ended (both low); outside it one is still high, or both are
* inside the reset pulse. The window edge is Tw less the reset pulse, and it is
* monotonic: first has one falling edge (an up XOR dn sample caught the glitch of the
* UP/DN fall skew and flagged an island inside the window at ss_hot). L is held until
* clk has risen, so the line always carries a pulse >= Tw however short the PFD's
* pulses are (no pulse is swallowed by the RC stage).
* Device rows: sg13_lv, L = 0.13u (logic only); ad = as = W x 0.29u,
* pd = ps = 2 (W + 0.29u), one finger.

.subckt pwin_inv y a vdd vss wn=0.5u wp=1u
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pwin_inv
.subckt pwin_nand2 y a b vdd vss wn=0.6u wp=0.5u
XMna y a s1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb s1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pwin_nand2
.subckt pwin_nor2 y a b vdd vss wn=0.5u wp=1.5u
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMpa s1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
XMpb y b s1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pwin_nor2
* transmission gate: on when cn = 1 (cp = not cn)
.subckt pwin_tg y a cn cp vdd vss wn=0.5u wp=0.5u
XMn y cn a vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
XMp y cp a vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends pwin_tg

.subckt pwin up dn pfd_en out_of_window vdd vss
* ---- inputs: one small inverter each (0.3u/0.6u, ~1.5 fF on the PFD's outputs, equal
* on up and dn so that pwin does not skew them)
Xi1 ub up vdd vss pwin_inv wn=0.3u wp=0.6u
Xi2 db dn vdd vss pwin_inv wn=0.3u wp=0.6u
* ---- first = up OR dn = nand(ub, db): the clock source and the sampled data
Xx1 first ub db vdd vss pwin_nand2 wn=0.6u wp=0.5u
* ---- latch L = first + L.clkb : firstb low sets L; clk high lets first clear it
Xl0 firstb first vdd vss pwin_inv wn=0.3u wp=0.6u
Xl1 lat firstb lm vdd vss pwin_nand2 wn=0.6u wp=0.5u
Xl2 lm lat clkb vdd vss pwin_nand2 wn=0.6u wp=0.5u
* ---- delay line: one RC stage, a 1u/2u driver into rppd 0.5u x 36u (~19 k at tt) and
* cap_cmim 4u x 4u (24 fF): 0.69 R C ~ 0.35 ns; with the eight gates of the clock path
* Tw ~ 0.75 ns at tt (window edge = Tw less the ~0.2 ns reset pulse). R and C set half
* of Tw, the gates the rest
Xd1 d1 lat vdd vss pwin_inv wn=1u wp=2u
XR1 d1 r1 vss rppd w=0.5u l=36u b=0
XC1 r1 vss cap_cmim w=4u l=4u
* squaring inverter (0.5u/1u reads the ramp), then 1u/2u drivers of the flip-flop's
* clocks: lat -> d1 -> d3 -> clkb -> clk, four inversions, clk follows lat
Xd3 d3 r1 vdd vss pwin_inv wn=0.5u wp=1u
Xd4 clkb d3 vdd vss pwin_inv wn=1u wp=2u
Xd5 clk clkb vdd vss pwin_inv wn=1u wp=2u
* ---- sampling flip-flop, positive edge on clk: master open while clk = 0
* transmission gates 0.5u/0.5u and keepers 0.3u/0.6u: small (one sample a reference cycle)
Xm1 m first clkb clk vdd vss pwin_tg wn=0.5u wp=0.5u
Xm2 mb m vdd vss pwin_inv wn=0.5u wp=1u
Xm3 mk mb vdd vss pwin_inv wn=0.3u wp=0.6u
Xm4 m mk clk clkb vdd vss pwin_tg wn=0.3u wp=0.3u
* slave open while clk = 1; q = nor(s, enb): pfd_en = 0 forces q = 0 and the keeper
* then holds s = 1 (the cleared state)
Xs1 s mb clk clkb vdd vss pwin_tg wn=0.5u wp=0.5u
Xs2 q s enb vdd vss pwin_nor2 wn=0.5u wp=1.5u
Xs3 sk q vdd vss pwin_inv wn=0.3u wp=0.6u
Xs4 s sk clkb clk vdd vss pwin_tg wn=0.3u wp=0.3u
Xe1 enb pfd_en vdd vss pwin_inv wn=0.3u wp=0.6u
* ---- output: two inverters, 1u/2u last stage for the route to the logic (~10 fF + pin)
Xo1 qb q vdd vss pwin_inv wn=0.5u wp=1u
Xo2 out_of_window qb vdd vss pwin_inv wn=1u wp=2u
* ---- estimated wire loads, 0.2 fF per um of route: 4 um inside the gate groups,
* 8 um for nets that cross the block (first, lat, clk, clkb), 5 um for the output
Cw1 ub vss 0.8f
Cw2 db vss 0.8f
Cw3 first vss 1.6f
Cw7 firstb vss 0.8f
Cw8 lat vss 1.6f
Cw9 lm vss 0.8f
Cw10 d1 vss 0.8f
Cw11 r1 vss 0.8f
Cw14 d3 vss 0.8f
Cw15 clkb vss 1.6f
Cw16 clk vss 1.6f
Cw17 m vss 0.8f
Cw18 mb vss 0.8f
Cw19 mk vss 0.8f
Cw20 s vss 0.8f
Cw21 q vss 0.8f
Cw22 sk vss 0.8f
Cw23 enb vss 0.8f
Cw24 qb vss 0.8f
Cw25 out_of_window vss 1f
.ends pwin
