# Design review table

Each finding of the plan's review (the design review of the plan, findings R1 to R11) and of its
second review (cases S1 to S3), with the test or run that covers it in this project and its status
now. "Open" names the part that will carry the test and its key in signoff/pending.

| finding | test or run | status |
|---|---|---|
| R1 band search gives up at the ends of the range | band plan held at the 0.80 V preset (osc bench: fmax 1568 MHz at tt, 1207 MHz at ss_hot, band 0 at 0.90 V); model lock time at ss_hot N = 18 to 20 and ff_cold N = 10, and a logic-bench case with a band-0 count of 57 to 63 | open: search and model not built (pending: logic, model) |
| R2 bandwidth is the closed-loop -3 dB, not the crossover | benches/behav/loop_ac.sp prints both: fc 1.76 MHz, -3 dB 2.69 MHz, PM 59.3 deg (behavioural, plan values); the model's sweep and its second-order measurement test come with the model | run for the plan; open for the design (pending: model) |
| R3 ring frequency follows temperature through the bias | rows range_low_edges, range_high_edges, band_overlap_edges, ring_drift (osc bench, signoff); Icp mirrored from the ring's tail line (blocks/cp.sp, iref) | run: edges rows met where run; ring_drift 2.7% at tt, 5.3% at ss_hot: missed (pending: surfclock:spec:ring_drift) |
| R4 no room in the window for drift after calibration | model run that locks at -40 C and moves the ring table to 125 C | open (pending: model); ring_drift as R3 |
| R5 false lock while the PFD is off | logic-bench assertions and a logic fault | open (pending: logic, fault_logic) |
| R6 clk_out never gated | outbuf glitch bench (make outbuf-glitch): bypass and en toggled at 20 phases, stop cases; logic/model bench of clk_out over reset, N writes, pd and bypass | run: shortest pulse 0.474 ns at ss_hot, 0.481 ns at tt, 0.489 ns at ff_cold (outbuf design runs, schematic); logic/model part open (pending: logic, model) |
| R7 large excursions | divider reset aligns the first fb (loop bench: first fb 0.5 ns after its reference edge); divider counts at 1.25 x the ring's highest frequency (make divcount); pump recovery after 5 us at 0.05 V (make pump-recovery); model/logic case with the reference removed | run: divider counts to 2.75 GHz at ss_hot and >= 4.55 GHz at ff_cold (div design runs); pump back within 1% in 0.52 us at tt, mismatch 0.011% 1 us after (make pump-recovery, tt, after the pump's driver change; 0.84 us at ss_hot in the design runs before it); divider counts right at 2.62 GHz at tt and 1.85 GHz at ss_hot, 1.25 x the osc bench's highest frequency (make divcount); reference-loss case open (pending: logic, model) |
| R8 model comparison on frequency offsets | the loop bench settles first, then a 1 ns reference step; step_response.txt holds the transistors' response for the comparison | transistor side run; comparison open (pending: surfclock:spec:model_agreement, model) |
| R9 jitter budget understated the bias | v2i's fixed share RC-filtered (rppd 400 k-class with a 58 um MIM, settle switch for start-up); the model's noise by source and .noise of the tail current | filter built; noise open (pending: surfclock:spec:jitter, model) |
| R10 pump headroom at 125 C | pump_mismatch_low_supply (pump bench at 1.14 V, -40 and 125 C); a whole-loop run with vtune at 0.88 to 0.90 V at ss_hot | run: mismatch 0.017% at tt 125 C 1.14 V, UP source + switch 0.24 V at ss_hot 0.90 V (pump bench); the whole-loop run near 0.90 V is not run yet (pending: model) |
| R11 preset settles through R1 | preset bench with the real filter from 0 V (make preset-settle) | run: vc1 within 0.09% at tt, 0.48% at ss_hot, 0.01% at ff_cold 0.5 us after closing (preset design runs, schematic) |
| S1 band search against an unsettled fixed share | v2i `settle` input driven by preset_en (blocks/pll.sp); fixed share within 1% 0.53 us after bias start with settle = 1, 12.3 us without (v2i design run, tt) | circuit part run; model start-up and the lock-inside-the-window check open (pending: model) |
| S2 power-down with bypass leaves no clock | d2s settles low when the ring stops; outbuf clears its clk enable on a clk stopped low; stop cases of the outbuf glitch bench | circuit part run at three corners; the logic's pd order open (pending: logic) |
| S3 very slow reference restarts the search for ever | logic-bench case at a 1 MHz reference | open (pending: logic) |

## Second review of the plan (cases S1 to S3)

- **S1. Band search against an unsettled fixed share.** The v2i's fixed share is RC-filtered
  (<= 100 kHz, R9); started from the bias, its time constant of microseconds would leave the
  share short through the first search windows, so the search would read every band slow and stop
  at too slow a band. The v2i has a `settle` input that shorts the filter's resistor; the top
  (blocks/pll.sp) drives it with preset_en, which the sequencer holds closed through the wait and
  the band search, so the share settles with the bias. The model's start-up of the fixed share and
  the check that the chosen band locks in the window come with the model (pending: model).
- **S2. Power-down with bypass can leave the output without a clock.** With pd the ring stops;
  if clk stopped high, a mux that hands over only in clk's low phase never lets the reference
  through. The d2s settles low when the ring stops, and the output stage's clk-side enable is
  cleared by a detector of a clk stopped low, so the reference reaches the output (outbuf glitch
  bench, stop cases, three corners). The logic's order on pd (mux or gate first, the bias cut a
  few reference cycles later) is a rule of the logic, not built yet (pending: logic).
- **S3. A very slow reference restarts the search for ever.** The watchdog (no reference for 32
  fb cycles) may restart the sequence only after the search has ended, and the search's fb counter
  saturates, so that a reference too slow for any band ends in cal_fail; the logic's bench must
  hold a 1 MHz reference case. Logic not built yet (pending: logic).
