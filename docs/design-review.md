# Design review table

Each finding of the plan's review (the design review of the plan, findings R1 to R11) and of its
second review (cases S1 to S3), with the test or run that covers it in this project and its status
now. "Open" names the part that will carry the test and its key in signoff/pending.

| finding | test or run | status |
|---|---|---|
STATUS_ROWS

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
