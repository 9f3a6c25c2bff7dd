* ring.sp - behavioural stand-in for blocks/ring.sp (same name and ports); debugging and closure only
.model ring_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model ring_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model ring_inv d_inverter(rise_delay=10p fall_delay=10p)
.subckt ring itail b0 b1 b2 b3 op on vdd vss
avco itail o vco1
.model vco1 d_osc(cntl_array=[0.0 0.3 0.5 0.6 0.7 0.8 0.9 1.0 1.2]
+ freq_array=[0.278e9 0.449e9 0.619e9 0.726e9 0.852e9 1.0e9 1.174e9 1.377e9 1.896e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
ainv o ob ring_inv
a2 [o ob] [op on] ring_dac
.ends ring
