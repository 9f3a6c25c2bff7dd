* v2i.sp - behavioural stand-in for blocks/v2i.sp (same name and ports); debugging and closure only
* Sinks from the ring's tail line the current that gives Kvco/f = 1.6 /V: 324 uA (27 mirror
* units of 12 uA, the ring's tail diode at 1.0 GHz) times exp(1.6 (vtune - 0.80)).
.subckt v2i vtune ifix iout settle pd vdd vss
Bv iout vss I = 324u*exp(1.6*(v(vtune) - 0.8))
Rfix ifix vss 20k
.ends v2i
