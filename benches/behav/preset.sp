* preset.sp - behavioural stand-in for blocks/preset.sp (same name and ports); debugging and closure only
.subckt preset vtap vctrl vc1 preset_en vdd vss
S1 vtap vctrl preset_en vss sw_pre
S2 vtap vc1 preset_en vss sw_pre
.model sw_pre sw(vt=0.6 vh=0.05 ron=100 roff=1e12)
.ends preset
