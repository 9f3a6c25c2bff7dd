# meas - measurements on ngspice output

`build/meas/pllmeas` turns ngspice `wrdata` text into the figures the benches
print (`name = number`, one a line). One measurement a file:

| file        | measurement |
|-------------|-------------|
| read.cpp    | wrdata reader (2k columns `t v1 t v2 ...` for k vectors) and edge-time files |
| edges.cpp   | threshold crossings, linear interpolation, hysteresis 10% of the threshold |
| freq.cpp    | mean frequency from rising edges |
| phase.cpp   | ref/fb pairing by nearest edge, offset = t_fb - t_ref |
| lock.cpp    | lock decision over the last ref cycles |
| spur.cpp    | reference spur from the timing deviation at fref |
| power.cpp   | average supply power, trapezoid on uneven steps |
| cli.cpp     | the command line |

## Command line

```
pllmeas edges FILE COL THRESH [rise|fall]        one edge time (s) a line
pllmeas freq  FILE COL THRESH T0 T1              freq_mhz, period_ps
pllmeas phase REF FB T0 T1 [--list]              mean_offset_ps, or "t_ref offset" lines
pllmeas lock  REF FB T1 [--cycles 20] [--window 0.3e-9] [--drift 5e-12]
                                                 locked, static_phase_error_ps,
                                                 mean_offset_ps, offset_drift_ps
pllmeas spur  EDGES FREF T0 T1                   ref_spur_dbc, pm_amplitude_ps
pllmeas power FILE COL VDD T0 T1                 power_mw
```

FILE is wrdata output; COL is the 1-based index of the vector in the `wrdata`
line. REF, FB and EDGES are edge-time files, one time a line (the output of
`pllmeas edges`). All times are in seconds.

Definitions:
- edges: armed below THRESH - h/2, counted above THRESH + h/2 (h = 0.1 |THRESH|),
  timed at the first crossing of THRESH after arming. A signal that starts above
  THRESH has no rising edge at its start. THRESH = 0 gives no hysteresis.
- freq: (number of rising edges in [T0, T1] - 1) / (last - first); the trace must
  cover [T0, T1].
- phase: every ref edge in [T0, T1] paired with the nearest fb edge (the earlier on
  a tie); positive offset: fb lags.
- lock: the last `cycles` (even) ref edges at or before T1; locked = 1 when every
  |offset| <= window and |mean(second half) - mean(first half)| < drift.
  static_phase_error_ps = |mean offset|, offset_drift_ps = |drift|.
- spur: t_k = a + k T fitted by least squares to the rising edges in [T0, T1],
  x_k = t_k - a - k T, A = |2/K sum x_k exp(-j 2 pi FREF t_k)|, beta = 2 pi A / T,
  ref_spur_dbc = 20 log10(beta/2). At least 2 reference periods, no missing edge.
  Over M reference periods the fitted line takes up a part of the sinusoid of
  order 3%/M (0.15% at M = 20).
- power: |VDD x integral of i dt / (T1 - T0)|; the trace must cover [T0, T1].

Any missing file, unparsable line, non-finite value, too-short input or an
empty result: a message on stderr, nothing on stdout, exit status 1 (2 for a
wrong command line).

## In a deck

```
set numdgt=12          $ 13 significant digits: 0.1 fs resolution at 10 us
wrdata out.txt v(clk) v(fb) i(vdd)
```

Blank lines, lines starting with `*` or `#`, and the header of `set wr_vecnames`
are skipped. `set wr_singlescale` (one time column) is not read.

## Build and tests

`make -f meas/meas.mk` (from the repository's root, or through the top Makefile)
builds `build/meas/pllmeas` and `build/meas/meas_tests`; `make -f meas/meas.mk meas-test`
runs the tests on their inputs in `tests/cases/meas/`. g++ -O2 -std=c++17.
