* tailfeed.sp - the ring's tail line as the loop drives it, for the pump and PFD benches
* (architecture, Benches: every pump and PFD bench feeds the pump's iref from the ring's own unit
* current at the corner, never a fixed 12 uA; design review F9). Not an IP block.
* Ports: vtune  the v2i's input: 0.80 V for the pump rows and pulsed run, 0 V for the stability
*               and recovery runs (the current at start-up or with the reference lost)
*        itail  the ring's tail line (gate-drain of its PMOS diode); the pump's iref
* The bias (running, pd = 0) sources its 20 uA into the v2i's diode; the v2i (settle = 0, filtered,
* pd = 0) sinks both shares from the line; the ring's tail diode is the cell's own (blocks/ring.sp,
* XMd: 27 units of sg13_lv_pmos 4u/0.5u) with the three stage tails' gates (3 x 54 units, drain at
* vdd, no current) as its load, so the line sits where the running ring puts it at that corner.
* Probe: i(v.X<inst>.vdi) is the tail diode's current (27 units): over 27, the ring's unit current
* that the pump's iref mirrors (12.1 uA at tt, vtune 0.80 V; pump bench, itail_unit_ua).
.subckt tailfeed vtune itail vdd vss
Xbias vdd vss vss ifix vtap bias
Xv2i vtune ifix itail vss vss vdd vss v2i
* zero-volt ammeter in the diode's source (no circuit effect)
Vdi vdd sdi 0
XMdi itail itail sdi vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=27 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMtg vdd itail vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=162 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* wire loads: the ring's gate line (blocks/ring.sp, Cwd) and the route to the pump (blocks/pll.sp)
Cwd itail vss 20f
Cwit itail vss 16f
.ends tailfeed
