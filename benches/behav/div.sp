* div.sp - behavioural stand-in for blocks/div.sp (same name and ports); debugging and closure only
.model div_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model div_inv d_inverter(rise_delay=10p fall_delay=10p)
.subckt div clk n0 n1 n2 n3 n4 rst fb vdd vss
a1 [clk rst] [clkd rstd] div_adc
ar rstd rstn div_inv
ag [clkd rstn] clkg and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
adv clkg fbd div1
.model div1 d_fdiv(div_factor=20 high_cycles=10 i_count=0 rise_delay=10p fall_delay=10p)
a2 [fbd] [fb] div_dac
.ends div
