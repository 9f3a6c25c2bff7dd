* pfd.sp - behavioural stand-in for blocks/pfd.sp (same name and ports); debugging and closure only
.model pfd_adc adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model pfd_inv d_inverter(rise_delay=10p fall_delay=10p)
.subckt pfd ref fb en up upb dn dnb vdd vss
a1 [ref fb en] [refd fbd end] pfd_adc
apu one pu1
.model pu1 d_pullup(load=0)
apd zero pd1
.model pd1 d_pulldown(load=0)
ane end endn pfd_inv
aor [rstd endn] rst or1
.model or1 d_or(rise_delay=1p fall_delay=1p)
aup one refd zero rst upq upn dff1
adn one fbd zero rst dnq dnn dff1
.model dff1 d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
arst [upq dnq] rstd and1
.model and1 d_and(rise_delay=200p fall_delay=20p)
a2 [upq upn dnq dnn] [up upb dn dnb] pfd_dac
.ends pfd
