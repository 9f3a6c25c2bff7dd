* bias.sp - behavioural stand-in for blocks/bias.sp (same name and ports); debugging and closure only
.subckt bias vdd vss pd ib_fix vtap
Vtap vtap vss 0.8
Ifix vdd ib_fix 20u
Rfix ib_fix vss 20k
.ends bias
