* pwin.sp - behavioural stand-in for blocks/pwin.sp (same name and ports); debugging and closure only
.subckt pwin up dn pfd_en out_of_window vdd vss
Rz out_of_window vss 1k
.ends pwin
