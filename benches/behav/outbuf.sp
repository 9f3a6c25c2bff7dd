* outbuf.sp - behavioural stand-in for blocks/outbuf.sp (same name and ports); debugging and closure only
.subckt outbuf clk ref bypass en out vdd vss
Bo out vss V = v(bypass) > 0.6 ? v(ref) : v(clk)
Ro out vss 1meg
.ends outbuf
