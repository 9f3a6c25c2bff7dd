# benches/behav
The plan's loop closed on behavioural blocks (XSPICE flip-flops, oscillator and divider; a
B-source pump; ideal R and C), for closure and debugging. No row reads them.
- loop_ac.sp: small-signal loop of the plan's values: crossover, phase margin with the pump's
  sampling delay, closed-loop -3 dB bandwidth.
- loop_behav.sp: time-domain loop at 1.0 GHz, N = 20, from 0.47 ns off lock, then a 1 ns step.
- <block>.sp: stand-ins with the names and ports of blocks/<block>.sp, so that run.sh can close
  the loop bench (benches/loop.sh) with one block at a time swapped for transistors.
