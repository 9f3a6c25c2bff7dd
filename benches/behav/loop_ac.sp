* loop_ac.sp - small-signal loop of the plan's values (behavioural, phase domain)
* Open loop L(s) = (Icp/2pi) Z(s) (2pi Kvco)/(s N), Kvco = kappa f0, with the pump's sampling
* delay exp(-s Tref/2) counted in the phase margin. Z(s) is the filter's transimpedance from
* the pump node (C2 || (R1 + C1)) through R3-C3 to vtune: a 1 A AC current drives the pump node.
* Prints the open-loop crossover, the phase margin and the closed-loop -3 dB bandwidth of the
* output phase (H = L/(1+L), normalised to N) and its peaking.
Iin 0 vctrl dc 0 ac 1
* plan: R1 12 k, C1 44 pF, C2 1.25 pF, R3 24 k, C3 0.25 pF (ideal here: this deck checks the plan)
C2 vctrl 0 1.25p
R1 vctrl vc1 12k
C1 vc1 0 44p
R3 vctrl vtune 24k
C3 vtune 0 0.25p
.control
set num_threads=1
* plan: Icp 12 uA, Kvco/f 1.6 /V at 1.0 GHz, N = 20, fref 50 MHz
let icp = 12e-6
let kv = 1.6 * 1e9
let nd = 20
let fref = 50e6
ac dec 200 10k 100meg
let w = 2*pi*frequency
let lg = icp * v(vtune) * kv / (j(w) * nd)
let mag = abs(lg)
meas ac fc when mag=1 fall=1
let ph = 180/pi*cph(lg)
meas ac phfc find ph at=fc
let pm = 180 + phfc - 360*fc/(2*fref)
let h = abs(lg/(1+lg))
meas ac f3db when h=0.7071 fall=last
let peak = vecmax(db(h))
let fc_mhz = fc/1e6
let bw_mhz = f3db/1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm"
echo "bw3db_mhz = $&bw_mhz"
echo "peaking_db = $&peak"
.endc
.end
