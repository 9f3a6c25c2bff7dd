# surf-clock

surf-clock is a 500 to 1000 MHz integer-N charge-pump PLL for IHP SG13G2 (1.2 V, sg13_lv
devices), the general clock generator of an SoC. It multiplies a 50 MHz reference by N = 10 to 20
(50 MHz steps) through a tristate PFD, a current-steering charge pump whose UP and DN currents are
held equal by one servo amplifier, a third-order passive filter, a resistor-degenerated V-to-I
stage and a three-stage differential ring with a 4-bit capacitor band bank, and a TSPC divider.
It ships as SPICE blocks of kit devices, SystemVerilog start-up logic and registers, and a C++ loop
model; supply 1.14 to 1.26 V, -40 to 125 °C. The logic and the model are not built yet (see
signoff/pending).

```
                       pd  pfd_en  preset_en   band[3:0]   N, div_rst   bypass, out_en
                        |     |        |           |           |             |
            +--> bias --+---- | ---- vtap          |           |             |
            |   (ib_fix)      |        |           |           |             |
 ref --50ohm+--> PFD --UP/DN--> pump --vctrl--> filter --vtune--> V2I --itail--> ring x3 --> D2S --+--> output --> clk_out
            |    ^  |        (servo;  ^  ^    R1 C1 C2 R3 C3       (fixed share)   (16 bands)  clk |    stage (mux, gate)
            |    |  +--> pwin ------  |  +-- preset (vtap to vctrl and C1)                       |      ^ ref
            |    |   out_of_window    +---- iref = the ring's tail line (Icp = I_ring / k)       |
            |    +------------- fb <------------- TSPC divider /N <------------------------------+
            +--> logic clock (logic: not built yet)
```

## Results

Every figure below is from the schematic (transistors and kit passives, junction areas, estimated
wire loads) unless it says behavioural. Each names its run: "design run" is the bench run outside
signoff at that corner (`bash benches/run_deck.sh NAME CORNER`, its figures in doc/results/), "loop
bench" is benches/loop.sh run as signoff runs it at that corner, with (a) its settling run (PFD,
pump, filter, preset, bias and pwin as transistors; oscillator and divider behavioural, fitted to
the ring that the same script measures at the corner) and (b) its transistor run (every block as
transistors, started in lock). The CI run's own figures are in build/signoff/surfclock/spec/table.md
after `make test`; unmet and unbuilt rows stand in signoff/pending with their reasons.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| output range, low (band 15, 0.70 V) | <= 500 MHz | 315.3 | 245.7 | 437.0 | osc bench, design runs | met |
| output range, high (band 0, 0.90 V) | >= 1000 MHz | 1576.0 | 1215.8 | 2049.2 | osc bench, design runs | met |
| adjacent-band overlap | >= 10 % | 55.3 | 43.4 | 62.2 | osc bench, design runs | met |
| ring drift, -40 to 125 °C at 0.80 V | <= 4 % | 3.27 | 6.53 | 6.18 | osc bench, design runs | missed at ss_hot and ff_cold after three attempts (pending) |
| UP/DN mismatch, 0.70 to 0.90 V | <= 5 % | 0.004 | | | pump bench, `signoff sim` at tt | met |
| mismatch at 1.14 V, -40 and 125 °C | <= 5 % | 0.13 | | | pump bench, `signoff sim` at tt | met |
| servo gain at 1.14 V, -40 and 125 °C | >= 20 dB | 27.7 | | | pump bench, `signoff sim` at tt | met |
| whole loop locks (1 GHz, N = 20) | 1 | 1 | 1 | 1 | loop bench, (a) and (b) | met |
| static phase error | <= 80 ps | 6.8 | 18.0 | 0.35 | loop bench (a), behavioural oscillator | met |
| reference spur at 1.0 GHz | <= -32 dBc (-35 stretch) | -60.0 | -68.8 | -61.9 | loop bench (a), behavioural oscillator | met |
| power at 1.0 GHz | <= 9 mW | 3.52 | | | loop bench (b), schematic | met |
| model against transistors on a 1 ns step | <= 20 % | | | | model | not built (pending); loop bench (b) records the transistors' response |
| bandwidth, phase margin, jitter, lock time, lock window | 1.5 to 5 MHz, >= 50°, <= 15 ps, <= 15 us, 0.70 to 0.90 V | | | | model | not built (pending) |
| logic bench, reset test, flow slack and routing | 0 failures, >= 0 ns | | | | logic, flow | not built (pending) |

The pump in lock (the PFD driving the pump at zero phase error, 2 us at vctrl 0.70, 0.80 and
0.90 V; benches/pump_pulse.sp, design runs, schematic; also a step of the loop bench at every
corner): net charge a reference cycle -0.19 to -0.10 fC at tt, -0.03 to +0.07 fC at ss_hot,
-0.17 to -0.12 fC at ff_cold over 0.70 to 0.90 V (budget |Q| <= 0.3 fC: met); the servo's output vbp and the replica node x within 0.6 mV of
their DC values after 2 us at every corner (budget 10 mV). The loop bench's transistor run (b)
counts 20 clk cycles per fb and corrects a 0.2 ns offset to within 10 ps in ten reference cycles at
every corner. The whole transistor settle (make loop-full) at tt is in doc/results/loop-full-tt.txt.

Plots: doc/plots/tuning_tt.png (tuning curves of the 16 bands over the window at tt, drawn by
`make plots` (benches/plot_tuning.py) from the osc bench's design run, doc/results/osc-tt.txt).

## Commands

    make loop        # main job: the loop bench at CORNER (default tt), printing its figures
    make test        # the tests: measurement unit tests, then signoff run on each configuration

The loop bench takes 12 to 18 minutes a corner on one core (its design runs): the pump's pulsed
run (5 to 8 minutes), the ring's band search and fit (2 to 3), the settling run (40 to 50
reference cycles, about 1 minute) and the transistor run (0.67 us of the whole deck, 8 to 11
minutes). `make loop-full CORNER=tt` settles the whole loop on transistors alone (78 minutes of
one core at tt in its design run). The osc bench loads the d2s with the gates that clk drives in
the divider and the output stage; `make osc-loadcheck` runs its window points against the whole
cells in their place (doc/results/osc-loadcheck-tt.txt). CI prints its time and its core-minutes (the CPU time of everything `make test`
ran); its budget is 30 minutes on 8 cores and 150 core-minutes. A .ci/run on a fresh clone of this
design (before the pump's class-AB dump hold) took 24 min 9 s on 8 cores and 90.7 core-minutes.

`make test` needs `signoff`, the project's sign-off tool, on the PATH (with ngspice, g++, make
and the IHP SG13G2 kit under $PDK_ROOT). The last line that `signoff run` prints is its verdict:
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending. CI (`.ci/run`) installs what it uses, runs `make test` and prints signoff/pending.

Other targets: `make osc`, `make pump` (signoff benches at CORNER=tt|ss_hot|ff_cold),
`make pump-pulse` (the pump in lock), `make behav` (behavioural closure and block swaps),
`make preset-settle`, `make divcount`, `make outbuf-glitch`, `make pump-recovery`, `make osc-loadcheck` (design benches,
results in doc/results/), `make unit` (measurement tests alone). The design benches also run at the
crossings x_ss_cold, x_ff_hot, x_ss_bcs and x_ff_wcs (benches/corner.sh).

## Layout of the repository

    blocks/      one leaf subcircuit a file; pll.sp instantiates them (included by the decks)
    benches/     ngspice decks (osc, pump, pump_pulse, design benches), loop.sh (bench loop),
                 loop/ (its fitted stand-ins), loop_full.sh, behav/
    meas/        C++ measurements, one a file, and their tests
    signoff/     surfclock.toml, the locked surfclock.limits.toml, pending
    doc/         failures.md, design_review.rst (review table), results/ (written by the make
                 targets), plots/
    tests/cases/ inputs written here; tests/faults/ the planted bugs of the [[fault]] entries
