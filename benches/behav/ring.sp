* ring.sp - behavioural stand-in for blocks/ring.sp (same name and ports); debugging and closure only
* A real tail diode of 27 mirror units (sg13_lv_pmos w=4u l=0.5u, as in blocks/ring.sp) carries
* the v2i's current, so the pump's mirror sees the ring's tail line; the oscillator runs at
* 1.0 GHz x I / 324 uA (f proportional to the current). The band is ignored.
.model ring_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model ring_inv d_inverter(rise_delay=10p fall_delay=10p)
.subckt ring itail b0 b1 b2 b3 op on vdd vss
Vs vdd dtop 0
XMd itail itail dtop dtop sg13_lv_pmos w=4u l=0.5u ng=1 m=27 ad=1.16p as=1.16p pd=8.58u ps=8.58u
Bctl ctl vss V = i(Vs)/324u
avco ctl o vco1
.model vco1 d_osc(cntl_array=[0.05 3.0] freq_array=[0.05e9 3.0e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
ainv o ob ring_inv
a2 [o ob] [op on] ring_dac
.ends ring
