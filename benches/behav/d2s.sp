* d2s.sp - behavioural stand-in for blocks/d2s.sp (same name and ports); debugging and closure only
.subckt d2s ip in clk vdd vss
Bd clk vss V = v(ip) > v(in) ? 1.2 : 0
Rd clk vss 1meg
.ends d2s
