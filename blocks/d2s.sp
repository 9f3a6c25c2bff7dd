* d2s.sp - ring outputs (0 to ~0.9 V, differential) to a full-swing CMOS clock
* Ports: ip in  ring outputs op, on (the band bank's node; this block adds ~3 fF to each)
*        clk    full-swing clock to the divider and the output stage
* A tail-less NMOS pair with a PMOS mirror load turns the differential swing into one
* full-swing node x; two inverters square it up and drive the load. When the ring stops
* (no tail current: ip = in = 0 V) nothing drives x, and a weak always-on NMOS pulls it low,
* so clk settles LOW.
.subckt d2s ip in clk vdd vss
* input pair: Lmin for speed; W = 1u keeps the ring's load small and the static current ~0.1 mA
XM1 x ip vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XM2 y in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* mirror load: W = 2u, PMOS ~half the mobility, so x rises about as fast as it falls
XM3 y y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM4 x y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* keeper: always on, ~1 uA, far weaker than the mirror; holds x low when the ring stops
XM5 x vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
Cwx x vss 1f   $ wire: 5 um
Cwy y vss 1f   $ wire: 5 um
* inverter 1: NMOS 1.5 x the PMOS puts the threshold low (~0.5 V): x rises through the
* mirror more slowly than it falls, and the low threshold centres the duty cycle
XM6 xb x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM7 xb x vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u
Cwxb xb vss 1f   $ wire: 5 um
* inverter 2: drives the divider's clock input and the output stage (~20 fF with wire)
XM8 clk xb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM9 clk xb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
Cwclk clk vss 4f   $ wire: 20 um to the divider and the output stage
.ends d2s
