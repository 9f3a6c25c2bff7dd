* v2i.sp - behavioural stand-in for blocks/v2i.sp (same name and ports); debugging and closure only
.subckt v2i vtune ifix iout settle vdd vss
Ev iout vss vtune vss 1
.ends v2i
