# surf-clock register map

The logic (`rtl/surfclock_logic.sv`) is an APB slave on the reference clock (`ref_clk`, 50 MHz).
Four 32-bit registers at byte addresses 0x0 to 0xC; `paddr` is 4 bits wide. No wait states
(`pready` = 1); `pslverr` is raised in the access phase of a transfer to an address that is not
one of the four words (0x1 to 0x3, 0x5 to 0x7, 0x9 to 0xB, 0xD to 0xF), and such a write changes
nothing. Unlisted bits read 0 and are ignored on write. In reset `prdata` and `pslverr` are 0.

Access: RW read/write; W write only (reads 0); RO read only; W1C read, write 1 to clear; SC
self-clearing.

| address | register | field | bits | access | reset | meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | pd | 0 | RW | 0 | power-down. 1: the loop opens (PFD off, preset closed, output gate off unless bypass), and 4 reference cycles later the `pd` pin cuts the bias, both v2i shares and the ring; the divider is held. 0: the `pd` pin falls and the start-up sequence runs |
| 0x0 | CTRL | bypass | 1 | RW | 0 | 1: the output stage passes the reference (also during power-down and the start-up sequence); the `bypass` pin rises one cycle before `out_en` may rise on it, and falls one cycle after `out_en` has fallen (at once when locked) |
| 0x0 | CTRL | band_ovr_en | 2 | RW | 0 | 1: no band search; the start-up sequence uses BAND's override band. A write that changes this bit restarts the sequence (clearing it: a restart with a search). An override band that cannot reach N x 50 MHz never locks: each closing ends in lol at the acquisition limit (below) |
| 0x0 | CTRL | auto_restart | 3 | RW | 1 | 1: a loss of lock restarts the sequence: a loss from lock (a reference gap or stop, a slip) with a band check of the band in use (below), any other (the acquisition limit) with the whole search (unless band_ovr_en). 0: a loss of lock parks the loop open (preset closed, PFD off) until a restart |
| 0x0 | CTRL | restart | 4 | W, SC | 0 | write 1: restart the start-up sequence (ignored during power-down) |
| 0x4 | NDIV | n | 4:0 | RW | 20 | divide ratio N, 10 to 20 (output N x 50 MHz). A write of a value (the whole 32-bit word) from 10 to 20 restarts the sequence, which takes N to the `ndiv` pins; a write outside 10 to 20 is ignored and sets STATUS.n_err |
| 0x8 | BAND | band | 3:0 | W: override, R: in use | 0 (override), 8 (in use) | write: the override band, used when band_ovr_en = 1 (a write with band_ovr_en = 1 restarts the sequence). Read: the band on the `band` pins (0 fastest), the search's trial during a search |
| 0x8 | BAND | count | 15:8 | RO | 0 | fb edges the search counted on the band in use over 64 reference cycles (64 on target; 255 saturated; 0 when the override set the band) |
| 0xC | STATUS | lock | 0 | RO | 0 | 64 consecutive closed-loop reference cycles inside the phase window; 0 whenever the loop is open |
| 0xC | STATUS | lol | 1 | W1C | 0 | sticky loss of lock: in lock, out_of_window on two consecutive fb edges (the fb domain, which sees a stopped reference, design review F14), or 4 consecutive reference cycles out of the window (the reference domain, which also sees fb stop); in closed loop before lock, no reference for 32 fb cycles; or not acquired in time: the loop closed for 512 reference cycles (10.24 us) without lock (the acquisition limit). A new loss wins over a clear in the same cycle |
| 0xC | STATUS | cal_done | 2 | RO | 0 | the band is set: the search has ended (with or without cal_fail) or the override band was loaded; cleared by each restart and by pd |
| 0xC | STATUS | cal_fail | 3 | RO | 0 | the search ended at an end band that cannot reach the target inside the 0.70 to 0.90 V window (band 0 counting below 58, band 15 above 72), or a searched end band closed and reached the acquisition limit (it cannot reach N x 50 MHz); the loop stays open until a restart |
| 0xC | STATUS | n_err | 4 | W1C | 0 | a write to NDIV outside 10 to 20 was ignored |

The status bits `lock`, `lol`, `cal_done` and `cal_fail` are also pins. The `lock` pin is 0 and the
`lol` pin 1 while the fb-clocked watchdog holds its trip (the reference has stopped or missed an
edge, or the loop slipped); STATUS, clocked by the reference, shows the loss once the reference
is back.

### Loss of the reference (design review F14)

In lock, out_of_window on two consecutive fb edges trips the fb-clocked watchdog: lock and out_en
fall, the PFD turns off and the preset closes at once, without the reference. A missing reference
edge leaves DN on and slows the ring by 19 to 44 % within a reference cycle; lock fell 84 to 90 ns
after the output left 1 % of N fref on the tt, -40 C and 125 C sets and 82 ns on the ss_hot set,
for gaps of 1, 5 and 25 reference cycles and a stopped reference (logic bench, model with the
Verilated logic, cases f14_*; every case of the bench also checks that lock is never high with the
output more than 1 % off N fref for longer than 100 ns). When the reference returns the sequence
sets lol and, with auto_restart and no band override, checks the band in use: 25 cycles at the
preset, then one window on that band. If its count lies within half a band step of 64 (the counts
below, from the least step measured between it and each neighbour) or within one of the count the
last search read on it, the loop closes on it; otherwise the whole search runs. The outage, from
the gap's start to lock (same bench):

| case | band check | loop closed after the return | outage |
|---|---|---|---|
| gap of 1 reference cycle (tt; -40 C; 125 C; ss_hot) | kept | 103 cycles | 4.31; 4.31; 4.55; 4.99 us |
| gap of 5 cycles (tt; -40 C; 125 C; ss_hot) | kept | 100 cycles | 4.33; 4.33; 4.55; 5.03 us |
| gap of 25 cycles (tt; -40 C; 125 C) | kept | 100 cycles | 4.75; 4.73; 4.97 us |
| gap of 25 cycles with the ring 12 % slower on return (tt) | not near: whole search | 442 cycles | 11.66 us |
| reference stopped (every set) | | | until the reference returns |
| without auto_restart | | parked open until CTRL.restart | |

A whole restart (CTRL.restart, or the band check not near) takes about 11 us as from reset.

## Start-up sequence

Out of reset the PLL starts by itself at N = 20. The same sequence runs after a restart (a write
to NDIV, a write to BAND with band_ovr_en set, a change of band_ovr_en, CTRL.restart, pd
falling, or a loss of lock with auto_restart). Times in reference cycles of 20 ns.

| step | cycles | pins |
|---|---|---|
| reset release into the reference domain | 2 | preset_en 1, pfd_en 0, out_en 0 (or bypass), div_rst 1 then 0 |
| wait: bias start-up and the preset's settling (also the v2i's fixed-share filter, shorted by preset_en) | 75 | preset_en 1, pfd_en 0, divider running |
| band search: four SAR windows (bands 8, then 4 or 12, ...) and one neighbour check, each 4 of settling and 64 counting fb; a window that the reference left is counted again after 32 of settling (below) | 5 x 68 = 340 (+ 96 a repeat) | band the trial; preset_en 1 |
| divider reset | 2 | div_rst 1 |
| one reference edge | | div_rst 0, pfd_en 1, preset_en 0 together |
| acquisition, then lock: 64 clean cycles (after 3 of qualification) | 67 or more | lock 1, out_en 1 |
| or, without lock, the acquisition limit | 512 | lol 1 (one cycle later); the loop opens; a restart (auto_restart) or parked |

In the directed check (tb/seq_check.sv, Icarus and Verilator, stand-in oscillator locked at once
when the loop closes) the search ended 419 reference cycles after the reset's release (8.4 us)
and lock rose 67 cycles after pfd_en; with band_ovr_en, pfd_en rose 81 cycles after the CTRL
write. With out_of_window held high (lock impossible) the lol pin rose 513 cycles after pfd_en;
with the reference stopped for 2 us or 0.4 us in the second window the search ended 96 cycles
later than without (513 against 417 reference edges after a restart), on the same band (Icarus
run of the directed check, RTL). The lock time of the whole PLL is the model's figure.

The search keeps the band whose count is nearest 64: the SAR finds b*, the highest band
counting 64 or more (the count falls as the band rises), and the fifth window reads b* again; b*
or b* + 1 (read during the SAR) is kept, whichever is nearer 64. The kept band fails only at the
ends (design review F16): band 0 locks from 64 / r0 counts up, with r0 = 1.1079 the least band-0
f(0.90) / f(0.80) that the osc bench measured (x_ss_bcs), and band 15 up to 64 / r15 counts, with
r15 = 0.8816 its greatest f(0.70) / f(0.80) (x_ff_hot): BAND0_MIN = ceil(57.77) = 58 and
BAND15_MAX = floor(72.59) = 72 (benches/band_thresholds.py on the osc bench's design runs,
schematic, at the three corners and the four crossings; the temperature and supply ends, which
the bench runs at 0.70 and 0.90 V alone, are not in it). On the ss_hot set with band 0 counting
56 and 57 the search ends in cal_fail, at 58 the loop locks at vtune 0.876 V (logic bench, cases
f16_ss_hot_band0_*). A searched end band that closes and cannot lock (a ring weaker than the
thresholds allow) ends in cal_fail at the acquisition limit, never in a lol every pass (case
f16_band0_unreachable). The band check's counts (a band is near 64 from CHECK_LO to CHECK_HI):
58 to 67 for band 0, 61 to 67 for bands 1 to 3, 61 to 66 for band 4, 62 to 66 for 5 to 9, 62 to 65
for 10, 63 to 65 for 11 to 14, 63 to 72 for band 15 (the same script). A reference too slow for
any band reads every window above 72 (a window saturates at 255; where fb's 8-bit count could wrap
within one reference cycle, the watchdog's starved flag, 32 fb cycles without a reference round
trip, saturates it) and ends in cal_fail at band 15; cal_fail never restarts by itself, and the
watchdog is armed only in closed loop (second review S3).
The search repeats a window that the reference left (design review F12's case): a window in
which the watchdog's starved flag was up, or one reference cycle brought more than 7 fb edges (a
gap too short for the watchdog), decides nothing and is counted again on the same trial band after
32 cycles of settling (96 cycles); a reference still too slow is caught again on the repeat, whose
count then decides, and later windows of that search decide at once (a 1 MHz reference: cal_fail
at band 15 517 reference cycles after reset, against 421 for a search without a gap; logic bench).

### Acquisition limit (lol: not acquired in time)

The sequencer counts the reference cycles that the loop is closed (pfd_en 1, preset open) with
lock low; the count is zero whenever the loop is not closed (so every closing starts it afresh) and
whenever lock is high. Its 512th cycle, 10.24 us at 50 MHz, is a loss of lock like the two others:
lol is set, the loop opens (PFD off, preset closed), and the sequence restarts (auto_restart) or
parks open until a restart. A start takes 112 to 113 reference cycles from the closing to lock
(2.3 us; logic bench's ref_gap_search cases and start-up trace, make modes and make startup of
2026-12-24, model with the Verilated logic, tt set, N = 20; the model bench's slowest
lock from reset, 11.36 us at ss_hot, is about 148 cycles after a closing at 8.4 us), so the
limit never ends a normal start. It ends a loop closed on a band that cannot reach N x 50 MHz,
which would otherwise stay closed with vtune at a rail, lock and lol 0 and the output gate shut:
a search misled by a reference gap that its repeat cannot catch (a second gap inside the repeated
window), a band override out of reach, or a drift past the band's edge before the first lock. After a restart at the limit the search runs again (unless band_ovr_en).

With auto_restart and an override band that can never lock, the restarts keep trying: each pass
(75 cycles of wait, 2 of divider reset, 512 closed) sets lol again, about every 589 reference
cycles (11.8 us), until band_ovr_en or BAND is written (a write of 1 to lol clears it until the
next pass). The output gate stays shut throughout. Without auto_restart the loop parks open after
one pass; CTRL.restart tries the override band again, and clearing band_ovr_en restarts with a
search.

## Programming sequence for a change of N

1. Optional: set CTRL.bypass (keep auto_restart) if the SoC needs a clock during the change;
   the output stage then passes the 50 MHz reference.
2. Write NDIV with the new N (10 to 20). The write restarts the sequence at once: the output gate
   closes (unless bypass), the PFD turns off, the preset closes, the divider takes the new N,
   and about 8.4 us later the band search has chosen the band for N x 50 MHz.
   If STATUS.n_err reads 1, the value was out of range and nothing changed: write 1 to
   STATUS.n_err to clear it.
3. Poll STATUS until cal_done = 1. If cal_fail = 1, the band range does not reach N x 50 MHz at
   this corner: the loop stays open; write a new N or CTRL.restart.
4. Poll STATUS until lock = 1 (`out_en` rises with it and the output runs at N x 50 MHz).
   The specification's lock time from reset is 15 us at most. A loop that has not locked 512
   reference cycles after closing sets lol and restarts (or parks without auto_restart).
5. If bypass was set in step 1, clear it: with lock the output stage hands over from the
   reference to the PLL's clock in the clock's low phase.
6. Write 1 to STATUS.lol if it was set before the change (a loss of lock during the change sets
   it only from closed loop; the change itself opens the loop first and sets nothing).

A band chosen by hand: write BAND with the band, then CTRL with band_ovr_en = 1 (the change of
band_ovr_en restarts the sequence; later BAND writes restart it again); the sequence then skips the
search and closes the loop 81 reference cycles after the write.

## Clock domains (for integration and the flow)

- ref_clk: registers, sequencer, band search, lock detector (everything on APB), on two clock
  gates of the kit's cell (sg13g2_lgcp_1; design review F15). gclk_core (sequencer, search, lock
  detector, synchronisers, reset synchroniser) stops in power-down while CTRL.pd is set; a write of
  pd = 0 wakes it on the next edge. gclk_regs (the register file) runs outside power-down and, in
  it, only while psel is high or a restart request waits to be cleared: registers read and write in
  pd. In the logic bench's pd case no reference edge reached either gated clock over 2 us of pd
  without an access, and gclk_regs ran on 16 edges for two writes and four reads.
- fb: an 8-bit Gray counter of fb edges and the reference watchdog (38 flops); constrained at
  4 ns. Crossings: two-flop synchronisers both ways; the Gray count's eight bits need a max-delay
  constraint of one fb period between the fb flops and the first reference flops.
- out_of_window: asynchronous level from pwin, synchronised into ref_clk and into fb.
- rst_n: asserted asynchronously in both domains, released on each domain's own clock.
