* lf.sp - behavioural stand-in for blocks/lf.sp (same name and ports); debugging and closure only
.subckt lf vctrl vc1 vtune vss
C2 vctrl vss 1.25p
R1 vctrl vc1 12k
C1 vc1 vss 44p
R3 vctrl vtune 24k
C3 vtune vss 0.25p
.ends lf
