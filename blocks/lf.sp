* lf.sp - third-order passive loop filter, rppd and cap_cmim only
* Ports: vctrl  pump output and preset node: R1 to vc1, C2 to vss, R3 to vtune
*        vc1    C1's top plate (the preset's second switch drives it, design review R11)
*        vtune  v2i input: C3 to vss
*        vss    ground (capacitor bottom plates, resistor bodies)
* Plan: R1 = 12 k, C1 = 44 pF, C2 = 1.25 pF, R3 = 24 k, C3 = 0.25 pF counting the v2i's input.
* C1/C2 = 35; R3 C3 pole 26.5 MHz = 15 fc at fc = 1.8 MHz.
*
.subckt lf vctrl vc1 vtune vss

* R1 12 kohm: w=1u (46 squares) as two legs of 22.58u joined by one bend; w=1u keeps the
* area small, its 4kTR noise is the plan's, not the width's
XR1 vctrl vc1 vss rppd w=1u l=22.58u b=1
* R3 24 kohm: w=1u, four legs of 22.33u (three bends), same leg length as R1
XR3 vctrl vtune vss rppd w=1u l=22.33u b=3

* C1 44 pF: eleven parallel units of 4.0 pF (51.6u x 51.6u, 2662 um2 each, 29,300 um2 in all);
* 4 pF units tile a 3 x 4 array with one place for the vc1 via field
XC1a vc1 vss cap_cmim w=51.6u l=51.6u
XC1b vc1 vss cap_cmim w=51.6u l=51.6u
XC1c vc1 vss cap_cmim w=51.6u l=51.6u
XC1d vc1 vss cap_cmim w=51.6u l=51.6u
XC1e vc1 vss cap_cmim w=51.6u l=51.6u
XC1f vc1 vss cap_cmim w=51.6u l=51.6u
XC1g vc1 vss cap_cmim w=51.6u l=51.6u
XC1h vc1 vss cap_cmim w=51.6u l=51.6u
XC1i vc1 vss cap_cmim w=51.6u l=51.6u
XC1j vc1 vss cap_cmim w=51.6u l=51.6u
XC1k vc1 vss cap_cmim w=51.6u l=51.6u
* C2 1.25 pF: one unit 28.8u x 28.8u (829 um2), less the wire load on vctrl
XC2 vctrl vss cap_cmim w=28.8u l=28.8u
* C3 0.25 pF at vtune: 0.05 pF is the v2i's input (assumed until the oscillator helper
* reports it) and 4 fF the route to the v2i: the MIM is 0.196 pF, 11.4u x 11.4u
XC3 vtune vss cap_cmim w=11.4u l=11.4u

* wire loads (estimate, 0.2 fF per um): vctrl 40 um inside the filter, vc1 30 um,
* vtune 20 um to the v2i
Cw1 vctrl vss 8f
Cw2 vc1 vss 6f
Cw3 vtune vss 4f
.ends lf
