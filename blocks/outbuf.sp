* outbuf.sp - output stage: glitch-free bypass mux, enable gate, CMOS driver into 100 fF
* Ports: clk     PLL clock from the d2s (full swing, 0.5 to 1.0 GHz; settles low at power-down)
*        ref     50 MHz reference (full swing)
*        bypass  1 selects ref, 0 selects clk (register, ref domain)
*        en      out_en from the logic: gates clk only; with bypass = 1 ref passes whatever en is
*        out     clock output, drives the SoC's 100 fF
*
* out = (clk & ec) | (ref & er). The clk enable ec is sync(~bypass & en & ~er) through two
* flip-flops on clk's falling edge; the ref enable er is sync(bypass & ~ec) through two
* flip-flops on ref's falling edge. Each enable therefore changes only in its own clock's low
* phase, and a clock is let through only after the other one's enable is seen off: no runt
* pulse on bypass or en changes.
* A stopped clk: if clk stays low for longer than 5.7 ns (tt; 4.4 ns ff_cold, 7.2 ns ss_hot), the
* detector "dead" clears the clk enable asynchronously. It can only fire while clk has been low
* for several ns, so it never cuts a clk pulse, and it lets ref take over when the ring has
* stopped (pd = 1 with bypass = 1) before the clk flip-flops saw two falling edges.
* Locked clk has low phases of 1.1 ns at most (500 MHz, 55% duty), well under the detector.
* en gates clk only: with bypass = 1 the reference reaches out whatever en is (the logic's
* out_en rises with lock or bypass).
* No reset port: from power-up out is defined once each side has seen two falling edges of its
* clock (or the detector has fired on a stopped clk).
* Series-stack nodes (n1x, n2x, om, dcp1, dcp2, drp, mfp, qp) are shared diffusion: no route.

* ---------------------------------------------------------------------------------------
* Negative-edge D flip-flop with asynchronous active-high reset (q = 0), transmission gates.
* Master transparent while ck = 1, slave while ck = 0: q follows d's value at ck's fall.
* Forward path 0.5u/1u for about 60 ps a stage at ss_hot into one fan-out; keepers at
* minimum-ish 0.3u so a TG overdrives them; NOR pull-ups 2x for the series stack.
* Wire loads: 1.5 um of Metal1/Metal2 per internal net, 0.2 fF/um -> 0.3 fF.
.subckt outbuf_dffn d ck ckb rst q vdd vss
* master input gate, on while ck = 1
XM1  d  ck  m  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM2  d  ckb m  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* master forward inverter m -> mb (drives the slave TG)
XM3  mb m  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM4  mb m  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
* master keeper NOR(mb, rst) -> mf: holds m while ck = 0, forces m = 0 on reset
XM5  mf  mb  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XM6  mf  rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XM7  mfp rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XM8  mf  mb  mfp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
* master feedback gate, on while ck = 0
XM9  mf ckb m  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XM10 mf ck  m  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave input gate, on while ck = 0
XM11 mb ckb s  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM12 mb ck  s  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* slave forward NOR(s, rst) -> q: drives two gates and about 10 um of route
XM13 q   s   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM14 q   rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XM15 qp  rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
XM16 q   s   qp  vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
* slave keeper inverter q -> sf
XM17 sf  q   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XM18 sf  q   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* slave feedback gate, on while ck = 1
XM19 sf ck  s  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XM20 sf ckb s  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
Cwm  m  vss 0.3f
Cwmb mb vss 0.3f
Cwmf mf vss 0.3f
Cws  s  vss 0.3f
Cwsf sf vss 0.3f
Cwq  q  vss 0.3f
.ends outbuf_dffn

* ---------------------------------------------------------------------------------------
.subckt outbuf clk ref bypass en out vdd vss

* --- clk domain clock buffer: ckc (true) and ckcb for the two clk flip-flops -------------
* minimum-ish 0.5u/1u: each drives 8 TG gates (about 5 fF) and 10 um of route
XMc1n ckcb clk  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMc1p ckcb clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XMc2n ckc  ckcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMc2p ckc  ckcb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
* --- ref domain clock buffer: same sizes ---------------------------------------------------
XMr1n rkb  ref  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMr1p rkb  ref  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
XMr2n rk   rkb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMr2p rk   rkb  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

* --- request logic (slow, ref-domain inputs): minimum-ish devices -------------------------
* enb = ~en, bypb = ~bypass
XMe1n enb  en     vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMe1p enb  en     vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMb1n bypb bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMb1p bypb bypass vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
* dc = NOR3(bypass, enb, er) = ~bypass & en & ~er : clk wanted, ref seen off
* three series PMOS at 0.9u: input to a flip-flop sampled once per ns, speed is not needed
XMd1n dc bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMd2n dc enb    vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMd3n dc er     vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMd1p dcp1 bypass vdd  vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMd2p dcp2 enb    dcp1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u
XMd3p dc   er     dcp2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.261p as=0.261p pd=2.38u ps=2.38u
* dr = NOR2(bypb, ec) = bypass & ~ec : ref wanted, clk seen off
XMd4n dr bypb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMd5n dr ec   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMd4p drp bypb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMd5p dr  ec   drp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* --- synchronisers: two flip-flops each, on their own clock's falling edge -----------------
* two stages give a full clock period for a metastable first stage to resolve
Xc1 dc  ckc ckcb dead c1 vdd vss outbuf_dffn
Xc2 c1  ckc ckcb dead ec vdd vss outbuf_dffn
Xr1 dr  rk  rkb  vss  r1 vdd vss outbuf_dffn
Xr2 r1  rk  rkb  vss  er vdd vss outbuf_dffn

* --- stopped-clk detector: x = slow inverter of clk, RC pull-up, fast pull-down -----------
* pull-up: PMOS switch (on while clk = 0) and R = 40k (rppd 0.5u x 77u, 148 squares),
* C = 150 fF (cap_cmim 10u x 10u): tau about 6 ns; dead rises 5.7 ns after clk's last fall
* (tt; 4.4 to 7.2 ns over corners); at 1 GHz x ripples by 0.08 V.
XMx1p xa  clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XRx  xa x vss rppd w=0.5u l=77u b=0
XCx  x vss cap_cmim w=10u l=10u
* pull-down 1u: discharges 150 fF within 0.2 ns of a clk high phase
XMx1n x   clk vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u
* first inverter sees a slow ramp: small (0.3u/0.6u) to keep its crowbar current low;
* the second drives the four reset gates of the clk flip-flops
XMx2n xb  x   vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
XMx2p xb  x   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMx3n dead xb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMx3p dead xb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.29p  as=0.29p  pd=2.58u ps=2.58u

* --- gating and merge: out = (clk & ec) | (ref & er) = NAND(NAND(clk,ec), NAND(ref,er)) ----
* clock path NANDs 0.8u series NMOS / 0.8u PMOS: about equal rise and fall, FO about 2
XMg2n n1x ec  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMg1n n1  clk n1x vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMg1p n1  clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMg2p n1  ec  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMg4n n2x er  vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMg3n n2  ref n2x vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMg3p n2  ref vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
XMg4p n2  er  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
* merge NAND: 1.2u series NMOS / 1.2u PMOS into the 1.2u/2.4u pre-driver (FO about 3)
XMm1n o   n1  om  vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMm2n om  n2  vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMm1p o   n1  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMm2p o   n2  vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u

* --- driver: taper 1 : 3.3 into 100 fF --------------------------------------------------
* pre-driver 1.2u/2.4u (FO about 3.3 into the driver's gates)
XMp1n ob  o  vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
XMp1p ob  o  vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.696p as=0.696p pd=5.38u ps=5.38u
* driver 4u/8u: 100 fF edges 72/66 ps (20-80%, rise/fall) at tt, 99/95 ps at ss_hot;
* 2 and 4 fingers of 2u, shared drains; PMOS 2x for equal rise and fall (duty)
XMo1n out ob vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p  as=1.16p pd=4.58u ps=9.16u
XMo1p out ob vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p  as=1.74p pd=9.16u ps=13.74u

* --- wire loads (0.2 fF/um; assumed route lengths) ----------------------------------------
Cwclk  clk  vss 2f     $ 10 um: input to NAND, clock buffer, detector
Cwref  ref  vss 2f     $ 10 um
Cwbyp  bypass vss 2f   $ 10 um from the block edge
Cwen   en   vss 2f     $ 10 um from the block edge
Cwckc  ckc  vss 2f     $ 10 um to two flip-flops
Cwckcb ckcb vss 2f     $ 10 um
Cwrk   rk   vss 2f     $ 10 um
Cwrkb  rkb  vss 2f     $ 10 um
Cwenb  enb  vss 0.4f   $ 2 um
Cwbypb bypb vss 0.4f   $ 2 um
Cwdc   dc   vss 0.6f   $ 3 um
Cwdr   dr   vss 0.6f   $ 3 um
Cwc1   c1   vss 0.6f   $ 3 um
Cwr1   r1   vss 0.6f   $ 3 um
Cwec   ec   vss 2f     $ 10 um to the gate NAND and the ref request
Cwer   er   vss 2f     $ 10 um
Cwxa   xa   vss 0.2f   $ 1 um
Cwx    x    vss 1f     $ 5 um
Cwxb   xb   vss 0.4f   $ 2 um
Cwdead dead vss 2f     $ 10 um to four reset inputs
Cwn1   n1   vss 0.6f   $ 3 um
Cwn2   n2   vss 0.6f   $ 3 um
Cwo    o    vss 0.6f   $ 3 um
Cwob   ob   vss 1f     $ 5 um
Cwout  out  vss 4f     $ 20 um to the pin
.ends outbuf
