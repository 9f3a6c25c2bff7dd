* loop_behav.sp - the plan's loop closed on behavioural blocks (XSPICE PFD, oscillator and
* divider; B-source pump; ideal R and C filter), 1.0 GHz with N = 20, started 0.5 ns off lock.
* A 1 ns reference phase step follows at 2.0 us. This deck checks the plan; no row reads it.
* Writes ref and fb at the PFD inputs to behav_edges.txt for the measurements.
.param tstep=2.0u

* 50 MHz reference, 100 ps edges, delayed by 1 ns after tstep (mux of two pulse trains,
* switched while both are low)
Vr1 r1 0 pulse(0 1.2 0.0n 100p 100p 9.9n 20n)
Vr2 r2 0 pulse(0 1.2 1.0n 100p 100p 9.9n 20n)
Bref ref 0 V = time < {tstep} - 5n ? v(r1) : v(r2)

* PFD: two D flip-flops with D = 1, reset through an AND with 200 ps of delay (dead zone)
aadc [ref] [refd] adc1
.model adc1 adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
apu one pu1
.model pu1 d_pullup(load=0)
apd zero pd1
.model pd1 d_pulldown(load=0)
aup one refd zero rst up upn dff1
adn one fb zero rst dn dnn dff1
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
arst [up dn] rst and1
.model and1 d_and(rise_delay=200p fall_delay=20p)
adac [up dn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pump: 12 uA, UP sources into vctrl
Bcp 0 vctrl I = 12u*(v(upa) - v(dna))

* filter (plan values)
C2 vctrl 0 1.25p
R1 vctrl vc1 12k
C1 vc1 0 44p
R3 vctrl vtune 24k
C3 vtune 0 0.25p

* oscillator: f = 1.0 GHz exp(1.6 (v - 0.80)), i.e. Kvco/f = 1.6 /V, tabulated
avco vtune clk vco1
.model vco1 d_osc(cntl_array=[0.0 0.3 0.5 0.6 0.7 0.8 0.9 1.0 1.2]
+ freq_array=[0.278e9 0.449e9 0.619e9 0.726e9 0.852e9 1.0e9 1.174e9 1.377e9 1.896e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
* divider by 20
adiv clk fb div1
.model div1 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=10p fall_delay=10p)
adac2 [fb] [fba] dac2
.model dac2 dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

.ic v(vctrl)=0.8 v(vc1)=0.8 v(vtune)=0.8
.control
set num_threads=1
option method=trap
tran 10p 4u 0 20p uic
wrdata behav_edges.txt v(ref) v(fba) v(vtune)
.endc
.end
