* cp.sp - behavioural stand-in for blocks/cp.sp (same name and ports); debugging and closure only
.subckt cp up upb dn dnb vctrl iref vdd vss
Bcp vss vctrl I = 12u*((v(up) > 0.6 ? 1 : 0) - (v(dn) > 0.6 ? 1 : 0))
.ends cp
