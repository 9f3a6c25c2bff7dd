* preset.sp - two transmission gates from the 0.80 V tap, closed while preset_en = 1
* Ports: vtap       bias tap, 0.80 V, 1.25 kohm Thevenin
*        vctrl      loop-filter node (C2, R1, R3): gate A
*        vc1        C1's top plate: gate B, so C1 does not charge through R1 (design review R11)
*        preset_en  1 = closed (logic level from the sequencer)
*        vdd vss    supply
* At 0.80 V with vdd = 1.14 V the NMOS has only 0.34 V of gate drive: the PMOS carries the
* current; the NMOS helps from 0 V up to about 0.5 V at the start of the preset.
* Minimum L throughout: the gates open at Vgs well below zero (NMOS gate 0 V, PMOS gate vdd
* with vctrl at 0.70 to 0.90 V); the open PMOS's leakage, proportional to W, sets the widths.
*
.subckt preset vtap vctrl vc1 preset_en vdd vss

* --- complement: one inverter, 2:1 PMOS:NMOS for equal edges into the two PMOS gates
XMi1 enb preset_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMi2 enb preset_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* --- gate B, vtap to vc1 (C1, 44 pF): Ron about 0.3 kohm at 0.8 V, tt (about 1 kohm at ss,
* 1.14 V, -40 C with its well at vdd); tau with the tap (1.25 kohm) about 70 ns at tt.
* PMOS 4 fingers of 3u: the open PMOS leaks 0.05 to 0.065 nA per um of W at 125 C into the
* filter (scales with W alone: the gate-edge junction, by inference), so 12u + gate A's 2u
* keep both under 1 nA. Its well nwb is switched: at vtap while closed (no body effect: at ss,
* 1.14 V, -40 C the 1% time fell from 621 to 476 ns), at vdd while open (drain-well junction
* reverse-biased over the whole window).
XMb1 vc1 enb vtap nwb sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.7u ps=20.6u
* NMOS 2 fingers of 4u (shared drain in the middle): carries the first 0.5 V of the charge
XMb2 vc1 preset_en vtap vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.2u
* well switches: minimum size, they only move the well's junction charge (~50 fF)
XMw1 nwb preset_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMw2 nwb enb vtap nwb sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* --- gate A, vtap to vctrl (C2 + C3, 1.5 pF): small, since vctrl also follows vc1 through
* R1 (R1 C2 = 15 ns); small W keeps its leakage (0.1 nA) and injected charge low
XMa1 vctrl enb vtap vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMa2 vctrl preset_en vtap vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* --- wire loads (estimate, 0.2 fF per um): enb 20 um to the PMOS gates, vtap 20 um between
* the two gates, nwb 10 um (well tie)
Cw1 enb vss 4f
Cw2 vtap vss 4f
Cw3 nwb vss 2f
.ends preset
