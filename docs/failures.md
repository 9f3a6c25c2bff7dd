# Design failures

Each failure met while designing: what was seen (with the run), its cause, the fix.

## 2026-12-21 behavioural ring silent after the first run of a sweep
Seen: the loop bench's band sweep on behavioural cells found no edge in bands 1 to 15 (make behav,
tt, behavioural cells); band 0 ran at 1000 MHz.
Cause: the XSPICE oscillator (d_osc) keeps its state across `tran` runs in one ngspice session and
did not restart after `destroy all`.
Fix: `reset` after each run of the sweep in benches/loop.sh; all 16 bands then read 1000 MHz.
