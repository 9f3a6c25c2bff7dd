* ring.sp - three-stage differential current-starved ring oscillator, 16 bands
* Ports: itail  gate-drain of the ring's PMOS tail diode; v2i sinks the ring's current here,
*               and the pump mirrors its 12 uA unit from this line
*        b0..b3 band select, full-swing; 0 = fastest band, each set bit adds load (binary)
*        op on  last stage's outputs (to the d2s)
* Each stage: two current-starved inverters (in -> out inverting) supplied from a PMOS tail
* mirrored from the diode, and a weak cross-coupled inverter pair that keeps them differential.
* f ~ I_tail / (C_node * V_swing): the frequency follows the current the v2i sinks at itail.
* Band bank per output: C0 (fixed MIM + devices + wire) plus binary MIMs Cu, 2Cu, 4Cu, 8Cu to
* vss through NMOS switches; Cu/C0 ~ 0.16 (steps ~14 % at band 0 down to ~5 % at band 15).
* A switched-off bit still loads its node through the switch's drain junction (part of C0); a
* minimum PMOS keeper holds the off plate at vdd, so the junction stays reverse-biased over the
* swing and the plate has a defined DC level (no floating node).
* Currents at tt, 1.0 GHz (band 2, vtune 0.80 V): diode 326 uA (12.1 uA a unit), tails 3 x 652 uA;
* ring + v2i about 2.7 mW. L = 0.5u on every tail.
.subckt ring itail b0 b1 b2 b3 op on vdd vss
* tail diode: 27 mirror units (w=4u l=0.5u, the pump's unit) so that one unit carries
* ~12 uA at 1.0 GHz, tt; L = 0.5u for mirror accuracy and low flicker
XMd itail itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=27 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Cwd itail vss 20f   $ wire: ~100 um of gate line to the stage tails, the v2i and the pump

* stage 1: tail 54 units = 2 x the diode current (~0.65 mA at 1 GHz); L = 0.5u
* as the diode, so the ratio holds; its Vds (~0.3 V) stays above Vdsat at ss_hot, 1.14 V
XMt1 vs1 itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=54 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* main inverters: Lmin (2 x Lmin halves the speed: no band 0 at ss_hot); W = 24u each so that the
* inverters outrun the tail and the tail current, not the devices, sets the frequency (vs ~0.86 V);
* NMOS as wide as PMOS: the unstarved pull-down keeps the virtual supply low for a given speed
XMp1a s1p op vs1 vdd sg13_lv_pmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMn1a s1p op vss vss sg13_lv_nmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMp1b s1n on vs1 vdd sg13_lv_pmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMn1b s1n on vss vss sg13_lv_nmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
* latch: 1/6 of the main inverter, enough to hold the pair in antiphase without slowing it
XMp1c s1p s1n vs1 vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMn1c s1p s1n vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMp1d s1n s1p vs1 vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMn1d s1n s1p vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Cw1s vs1 vss 3f   $ wire: 15 um virtual-supply strap
* stage 2: as stage 1
XMt2 vs2 itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=54 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* main inverters
XMp2a s2p s1p vs2 vdd sg13_lv_pmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMn2a s2p s1p vss vss sg13_lv_nmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMp2b s2n s1n vs2 vdd sg13_lv_pmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMn2b s2n s1n vss vss sg13_lv_nmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
* latch
XMp2c s2p s2n vs2 vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMn2c s2p s2n vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMp2d s2n s2p vs2 vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMn2d s2n s2p vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Cw2s vs2 vss 3f   $ wire: 15 um virtual-supply strap
* stage 3: as stage 1
XMt3 vs3 itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=54 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* main inverters
XMp3a op s2p vs3 vdd sg13_lv_pmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMn3a op s2p vss vss sg13_lv_nmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMp3b on s2n vs3 vdd sg13_lv_pmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
XMn3b on s2n vss vss sg13_lv_nmos w=24.0u l=0.13u ng=4 ad=3.48p as=5.22p pd=25.16u ps=37.74u
* latch
XMp3c op on vs3 vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMn3c op on vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMp3d on op vs3 vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMn3d on op vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Cw3s vs3 vss 3f   $ wire: 15 um virtual-supply strap
* band banks: one per output node
XC0s1p s1p vss cap_cmim w=6.4u l=6.4u   $ fixed MIM: ~40 % of C0 (~170 fF with devices)
XCb0s1p s1p x0s1p cap_cmim w=4.35u l=4.35u   $ 1 Cu (Cu ~28 fF)
XMs0s1p x0s1p b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ switch 1: Lmin, W x 1; Ron x 1 Cu ~ 10 ps
XMk0s1p x0s1p b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx0s1p x0s1p vss 0.4f
XCb1s1p s1p x1s1p cap_cmim w=6.15u l=6.15u   $ 2 Cu (Cu ~28 fF)
XMs1s1p x1s1p b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ switch 2: Lmin, W x 2; Ron x 2 Cu ~ 10 ps
XMk1s1p x1s1p b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx1s1p x1s1p vss 0.4f
XCb2s1p s1p x2s1p cap_cmim w=8.7u l=8.7u   $ 4 Cu (Cu ~28 fF)
XMs2s1p x2s1p b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u   $ switch 4: Lmin, W x 4; Ron x 4 Cu ~ 10 ps
XMk2s1p x2s1p b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx2s1p x2s1p vss 0.4f
XCb3s1p s1p x3s1p cap_cmim w=12.3u l=12.3u   $ 8 Cu (Cu ~28 fF)
XMs3s1p x3s1p b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u   $ switch 8: Lmin, W x 8; Ron x 8 Cu ~ 10 ps
XMk3s1p x3s1p b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx3s1p x3s1p vss 0.4f
Cws1p s1p vss 3f   $ wire: 15 um stage-to-stage route
XC0s1n s1n vss cap_cmim w=6.4u l=6.4u   $ fixed MIM: ~40 % of C0 (~170 fF with devices)
XCb0s1n s1n x0s1n cap_cmim w=4.35u l=4.35u   $ 1 Cu (Cu ~28 fF)
XMs0s1n x0s1n b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ switch 1: Lmin, W x 1; Ron x 1 Cu ~ 10 ps
XMk0s1n x0s1n b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx0s1n x0s1n vss 0.4f
XCb1s1n s1n x1s1n cap_cmim w=6.15u l=6.15u   $ 2 Cu (Cu ~28 fF)
XMs1s1n x1s1n b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ switch 2: Lmin, W x 2; Ron x 2 Cu ~ 10 ps
XMk1s1n x1s1n b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx1s1n x1s1n vss 0.4f
XCb2s1n s1n x2s1n cap_cmim w=8.7u l=8.7u   $ 4 Cu (Cu ~28 fF)
XMs2s1n x2s1n b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u   $ switch 4: Lmin, W x 4; Ron x 4 Cu ~ 10 ps
XMk2s1n x2s1n b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx2s1n x2s1n vss 0.4f
XCb3s1n s1n x3s1n cap_cmim w=12.3u l=12.3u   $ 8 Cu (Cu ~28 fF)
XMs3s1n x3s1n b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u   $ switch 8: Lmin, W x 8; Ron x 8 Cu ~ 10 ps
XMk3s1n x3s1n b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx3s1n x3s1n vss 0.4f
Cws1n s1n vss 3f   $ wire: 15 um stage-to-stage route
XC0s2p s2p vss cap_cmim w=6.4u l=6.4u   $ fixed MIM: ~40 % of C0 (~170 fF with devices)
XCb0s2p s2p x0s2p cap_cmim w=4.35u l=4.35u   $ 1 Cu (Cu ~28 fF)
XMs0s2p x0s2p b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ switch 1: Lmin, W x 1; Ron x 1 Cu ~ 10 ps
XMk0s2p x0s2p b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx0s2p x0s2p vss 0.4f
XCb1s2p s2p x1s2p cap_cmim w=6.15u l=6.15u   $ 2 Cu (Cu ~28 fF)
XMs1s2p x1s2p b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ switch 2: Lmin, W x 2; Ron x 2 Cu ~ 10 ps
XMk1s2p x1s2p b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx1s2p x1s2p vss 0.4f
XCb2s2p s2p x2s2p cap_cmim w=8.7u l=8.7u   $ 4 Cu (Cu ~28 fF)
XMs2s2p x2s2p b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u   $ switch 4: Lmin, W x 4; Ron x 4 Cu ~ 10 ps
XMk2s2p x2s2p b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx2s2p x2s2p vss 0.4f
XCb3s2p s2p x3s2p cap_cmim w=12.3u l=12.3u   $ 8 Cu (Cu ~28 fF)
XMs3s2p x3s2p b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u   $ switch 8: Lmin, W x 8; Ron x 8 Cu ~ 10 ps
XMk3s2p x3s2p b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx3s2p x3s2p vss 0.4f
Cws2p s2p vss 3f   $ wire: 15 um stage-to-stage route
XC0s2n s2n vss cap_cmim w=6.4u l=6.4u   $ fixed MIM: ~40 % of C0 (~170 fF with devices)
XCb0s2n s2n x0s2n cap_cmim w=4.35u l=4.35u   $ 1 Cu (Cu ~28 fF)
XMs0s2n x0s2n b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ switch 1: Lmin, W x 1; Ron x 1 Cu ~ 10 ps
XMk0s2n x0s2n b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx0s2n x0s2n vss 0.4f
XCb1s2n s2n x1s2n cap_cmim w=6.15u l=6.15u   $ 2 Cu (Cu ~28 fF)
XMs1s2n x1s2n b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ switch 2: Lmin, W x 2; Ron x 2 Cu ~ 10 ps
XMk1s2n x1s2n b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx1s2n x1s2n vss 0.4f
XCb2s2n s2n x2s2n cap_cmim w=8.7u l=8.7u   $ 4 Cu (Cu ~28 fF)
XMs2s2n x2s2n b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u   $ switch 4: Lmin, W x 4; Ron x 4 Cu ~ 10 ps
XMk2s2n x2s2n b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx2s2n x2s2n vss 0.4f
XCb3s2n s2n x3s2n cap_cmim w=12.3u l=12.3u   $ 8 Cu (Cu ~28 fF)
XMs3s2n x3s2n b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u   $ switch 8: Lmin, W x 8; Ron x 8 Cu ~ 10 ps
XMk3s2n x3s2n b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx3s2n x3s2n vss 0.4f
Cws2n s2n vss 3f   $ wire: 15 um stage-to-stage route
XC0op op vss cap_cmim w=6.4u l=6.4u   $ fixed MIM: ~40 % of C0 (~170 fF with devices)
XCb0op op x0op cap_cmim w=4.35u l=4.35u   $ 1 Cu (Cu ~28 fF)
XMs0op x0op b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ switch 1: Lmin, W x 1; Ron x 1 Cu ~ 10 ps
XMk0op x0op b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx0op x0op vss 0.4f
XCb1op op x1op cap_cmim w=6.15u l=6.15u   $ 2 Cu (Cu ~28 fF)
XMs1op x1op b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ switch 2: Lmin, W x 2; Ron x 2 Cu ~ 10 ps
XMk1op x1op b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx1op x1op vss 0.4f
XCb2op op x2op cap_cmim w=8.7u l=8.7u   $ 4 Cu (Cu ~28 fF)
XMs2op x2op b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u   $ switch 4: Lmin, W x 4; Ron x 4 Cu ~ 10 ps
XMk2op x2op b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx2op x2op vss 0.4f
XCb3op op x3op cap_cmim w=12.3u l=12.3u   $ 8 Cu (Cu ~28 fF)
XMs3op x3op b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u   $ switch 8: Lmin, W x 8; Ron x 8 Cu ~ 10 ps
XMk3op x3op b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx3op x3op vss 0.4f
Cwop op vss 3f   $ wire: 15 um stage-to-stage route
XC0on on vss cap_cmim w=6.4u l=6.4u   $ fixed MIM: ~40 % of C0 (~170 fF with devices)
XCb0on on x0on cap_cmim w=4.35u l=4.35u   $ 1 Cu (Cu ~28 fF)
XMs0on x0on b0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u   $ switch 1: Lmin, W x 1; Ron x 1 Cu ~ 10 ps
XMk0on x0on b0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx0on x0on vss 0.4f
XCb1on on x1on cap_cmim w=6.15u l=6.15u   $ 2 Cu (Cu ~28 fF)
XMs1on x1on b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u   $ switch 2: Lmin, W x 2; Ron x 2 Cu ~ 10 ps
XMk1on x1on b1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx1on x1on vss 0.4f
XCb2on on x2on cap_cmim w=8.7u l=8.7u   $ 4 Cu (Cu ~28 fF)
XMs2on x2on b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u   $ switch 4: Lmin, W x 4; Ron x 4 Cu ~ 10 ps
XMk2on x2on b2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx2on x2on vss 0.4f
XCb3on on x3on cap_cmim w=12.3u l=12.3u   $ 8 Cu (Cu ~28 fF)
XMs3on x3on b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u   $ switch 8: Lmin, W x 8; Ron x 8 Cu ~ 10 ps
XMk3on x3on b3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u   $ keeper: holds an off bit's plate at vdd
Cwx3on x3on vss 0.4f
Cwon on vss 3f   $ wire: 15 um stage-to-stage route
.ends ring
