# surf-clock loop model: the parameter file

The loop model (build/model/surfclock_model, model/params.hpp) reads one parameter file a corner.
The model bench writes it from the block simulations at that corner; hand-written files for the
model's own tests are in tests/cases/model/. This page is the file's contract: keys are only ever
added to it, never renamed, removed or given another unit or meaning.

## Format

- Text, one entry a line: `name = value` or `name = v1 v2 v3 ...` (values separated by blanks).
- `#` starts a comment (to the end of the line); blank lines are ignored.
- Names: lower case letters, digits and `_`. Values: plain decimal numbers as C's strtod reads them
  (`1.2e-05`, `-0.3`, `50e6`); no unit suffixes (`12u`, `1meg` are garbled), no `nan` or `inf`.
- SI base units throughout (V, A, s, Hz, ohm, F, C), except `temp` (degrees Celsius, as ngspice's
  `.temp`) and the noise tables noted below (dBc/Hz, A^2/Hz).
- The model fails, naming the key and the line, on: a missing key, a key given twice, a key it does
  not know, a value that does not parse, a scalar key with more than one value, a table whose length
  differs from its grid's, a grid that is not strictly ascending, a grid that does not span its
  range (below), a non-positive value where only a positive one has a meaning (marked > 0).

## Keys

### Corner

| key | unit | meaning |
|---|---|---|
| `vdd` | V | supply at this corner (> 0); the tables below span 0 V to vdd |
| `temp` | °C | temperature at this corner; R1 and R3's 4kTR noise is taken at temp + 273.15 K |
| `fref` | Hz | reference frequency (> 0), 50e6 |

### Phase detector and phase window (pfd bench, pwin bench)

| key | unit | meaning |
|---|---|---|
| `pfd_reset_s` | s | width of the PFD's reset pulse: the time both UP and DN are high after the later input's edge (> 0) |
| `pwin_tw_s` | s | half-width of the phase window: out_of_window is set for the cycle when \|phase error\| > pwin_tw_s (> 0) |

### Charge pump (pump bench, its DC sweep over 0 V to vdd and its pulsed run in lock)

| key | unit | meaning |
|---|---|---|
| `pump_v` | V | grid of vctrl for the two current tables; strictly ascending, first <= 0.02, last >= vdd - 0.02 |
| `pump_iup_a` | A | UP current into vctrl with UP alone on, at each pump_v (magnitude, >= 0) |
| `pump_idn_a` | A | DN current drawn out of vctrl with DN alone on, at each pump_v (magnitude, >= 0) |
| `pump_tail_i_a` | A | the ring's tail current (the same quantity as `tail_i_a`) that fed the pump's iref while the two tables were taken (> 0) |
| `pump_qnet_c` | C | net charge into vctrl a reference cycle in lock, from the pulsed run (PFD at zero phase error, the loop's current): positive means net UP. It holds everything the pump delivers while UP and DN are both on (the mismatch over the reset pulse and the switching charge) |

The model's pump: with UP alone on, i = +Iup(vctrl) * I_tail(vtune) / pump_tail_i_a; with DN alone
on, i = -Idn(vctrl) * I_tail(vtune) / pump_tail_i_a (Icp is mirrored from the ring's own current:
architecture, Loop); with both on (the reset pulse) no table current, and pump_qnet_c as one
charge at each reset pulse, as measured (not scaled by the tail current: it was taken at the
loop's own current). Tables are interpolated linearly and never extrapolated (vctrl is
clamped to the grid's ends).

### Loop filter (the lf cell's devices at the corner: rppd and cap_cmim values there)

| key | unit | meaning |
|---|---|---|
| `r1` | ohm | R1, vctrl to C1's top (vc1) (> 0) |
| `c1` | F | C1, vc1 to vss (> 0) |
| `c2` | F | C2, vctrl to vss, with the wire and pump output load on vctrl (> 0) |
| `r3` | ohm | R3, vctrl to vtune (> 0) |
| `c3` | F | C3, vtune to vss, with the v2i's input capacitance (> 0) |

### Preset (preset bench, bias bench)

| key | unit | meaning |
|---|---|---|
| `preset_r_ohm` | ohm | on-resistance of each of the two preset switches (vtap to vctrl, vtap to vc1) (> 0) |
| `vtap_v` | V | the bias's preset tap voltage, unloaded (> 0) |
| `vtap_r_ohm` | ohm | the tap's output resistance, shared by the two switches (>= 0; bias bench's vtap_rout_ohm) |

The model's preset, while preset_en: vtap_v behind vtap_r_ohm to a tap node, and from it
preset_r_ohm to vctrl and preset_r_ohm to vc1; the tap node has no capacitance of its own.

### Oscillator (osc bench: ring, v2i and d2s; output clock frequency)

| key | unit | meaning |
|---|---|---|
| `ring_v` | V | grid of vtune; strictly ascending, first <= 0.02, last >= vdd - 0.02 |
| `ring_f_b0` ... `ring_f_b15` | Hz | output clock frequency (the d2s's clk, the divider's input) in band 0 ... 15 at each ring_v (> 0); sixteen keys, each as long as ring_v |
| `ring_bands` | - | optional: the bands the file holds, whole numbers 0 to 15, strictly ascending; without it all sixteen. A comparison's file (the loop bench's, `compare`) may hold the band in use alone; `sweep`, `noise` and `run` refuse a file without all sixteen (the search may try any band), and a band the file lacks is an error wherever it is asked for |
| `tail_v` | V | grid of vtune for the tail current; strictly ascending, first <= 0.02, last >= vdd - 0.02 |
| `tail_i_a` | A | the ring's tail current (the current the pump's iref mirrors) at each tail_v (> 0) |

The model interpolates ring_f_b<k> by a monotone cubic (Fritsch and Carlson), so that f and its
slope are continuous; Kvco at vtune is that slope, times 2 pi for rad/s/V. Every other table is
interpolated linearly; no table is extrapolated (a value beyond the grid is the end value). The
tail current does not depend on the band: one tail table serves all sixteen.

### Divider (div bench)

| key | unit | meaning |
|---|---|---|
| `div_latency_s` | s | delay from the clk edge that completes a count of N to fb's rising edge at the PFD (>= 0) |

### Noise (osc bench's ISF run and .noise; pump bench's .noise)

The comparison (`surfclock_model compare`) reads no noise: there the noise lines may be absent (the
loop bench writes none); when present they are checked as below. Every other command needs them.

| key | unit | meaning |
|---|---|---|
| `noise_f` | Hz | offset grid for every noise table; strictly ascending, > 0, first <= 1e4, last >= 25e6 |
| `noise_vco_<src>` | dBc/Hz | single-sideband phase noise L(f) of the free-running oscillator at 1.0 GHz output (the band the search picks for N = 20, vtune near 0.80 V) due to source <src> alone, at each noise_f |
| `noise_cp_a2hz` | A^2/Hz | one-sided power spectral density of the pump's output current noise as the loop sees it in lock (averaged over the reference cycle), at each noise_f (>= 0) |

`<src>` is any name of lower case letters, digits and `_`; at least one `noise_vco_` key is needed.
The bench's sources are `noise_vco_ring` (the ring's devices, through the impulse sensitivity
function), `noise_vco_v2i` (the V-to-I's tuning share), `noise_vco_fixed` (the fixed share) and
`noise_vco_bias` (the bias's mirrored current). The model adds R1 and R3 itself (4kTR) and prints
each source's output contribution under its own name (`jitter_ps_<src>`, and `r1`, `r3`, `cp`).
Tables are interpolated in log-frequency, linearly in dB for `noise_vco_*` and in log for
`noise_cp_a2hz` (a zero stays zero).

## Example (shape only; the figures are not a corner's)

```
# corner tt, written by the model bench from the block benches (schematic)
vdd = 1.2
temp = 27
fref = 50e6
pfd_reset_s = 200e-12
pwin_tw_s = 0.5e-9
pump_v = 0 0.2 0.4 0.6 0.7 0.8 0.9 1.0 1.2
pump_iup_a = ...
...
ring_f_b0 = ...
...
noise_f = 1e3 1e4 1e5 1e6 1e7 1e8
noise_vco_ring = -20 -50 -75 -95 -115 -135
noise_cp_a2hz = ...
```
