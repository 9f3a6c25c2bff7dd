# surf-clock

surf-clock is a 500 to 1000 MHz integer-N charge-pump PLL for IHP SG13G2 (1.2 V, sg13_lv
devices), the general clock generator of an SoC. It multiplies a 50 MHz reference by N = 10 to 20
(50 MHz steps) through a tristate PFD, a current-steering charge pump whose UP and DN currents are
held equal by one servo amplifier, a third-order passive filter, a resistor-degenerated V-to-I
stage and a three-stage differential ring with a 4-bit capacitor band bank, and a TSPC divider.
It ships as SPICE blocks of kit devices, SystemVerilog start-up logic and registers, and a C++ loop
model; supply 1.14 to 1.26 V, -40 to 125 °C. The logic (rtl/, register map in doc/registers.md)
and the model (model/) are built; the logic's OpenROAD flow and the drawn pump are not yet (see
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
            +--> logic clock (logic: rtl/surfclock_logic.sv, APB registers on ref)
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

The table is the CI runs' (.ci/run on a fresh clone, `make test`; both runs below gave it alike: signoff at tt, ss_hot and
ff_cold, with the temperature and supply ends where a row asks for them; from
build/signoff/surfclock/spec/table.md). Worst is the figure nearest the limit, with where it fell;
the range is over every corner and point of that row.

| row | limit | worst (where) | range | run | status |
|---|---|---|---|---|---|
| output range, low (lowest band at 0.70 V) | <= 500 MHz | 437.06 (ff_cold) | 245.73 to 437.06 | osc bench, schematic | met |
| output range, high (highest band at 0.90 V) | >= 1000 MHz | 1216.2 (ss_hot) | 1216.2 to 2047.1 | osc bench, schematic | met |
| adjacent-band overlap | >= 10 % | 43.087 (ss_hot) | 43.087 to 61.996 | osc bench, schematic | met |
| range low end at the temperature and supply ends | <= 500 MHz | 462.54 (ff_cold, 125 °C, 1.26 V) | 214.86 to 462.54 | osc bench, schematic | met |
| range high end at the temperature and supply ends | >= 1000 MHz | 1216.2 (ss_hot, 125 °C, 1.14 V) | 1216.2 to 2047.1 | osc bench, schematic | met |
| overlap at the temperature and supply ends | >= 10 % | 41.056 (ss_hot, 125 °C, 1.26 V) | 41.056 to 64.011 | osc bench, schematic | met |
| ring drift, -40 to 125 °C at 0.80 V | <= 4 % | 6.5186 (ss_hot) | 3.2011 to 6.5186 | osc bench, schematic | missed after three attempts (pending) |
| UP/DN mismatch, 0.70 to 0.90 V | <= 5 % | 0.0085 (ss_hot) | 0.0004 to 0.0085 | pump bench, schematic | met |
| mismatch at 1.14 V, -40 and 125 °C | <= 5 % | 0.0089 (ff_cold, 125 °C, 1.14 V) | 0.0003 to 0.0089 | pump bench, schematic | met |
| mismatch run, every sample | <= 5 % | 2.7452 (tt, sample 18) | 0.0628 to 2.7452 | pump bench, schematic, fixed seed | met |
| servo gain at the low supply | >= 20 dB | 27.217 (ss_hot, 125 °C, 1.14 V) | 27.217 to 32.25 | pump bench, schematic | met |
| whole loop locks at tt (1 GHz, N = 20) | 1 | 1 (tt) | 1 | loop bench, (a) and (b) | met |
| whole loop locks at every corner | 1 | 1 | 1 at tt, ss_hot, ff_cold | loop bench, (a) and (b) | met |
| static phase error | <= 80 ps | 30.08 (ss_hot) | 2.2637 to 30.08 | loop bench (a), behavioural oscillator | met |
| reference spur at 1.0 GHz | <= -32 dBc (-35 stretch) | -62.364 (ff_cold) | -68.078 to -62.364 | loop bench (a), behavioural oscillator | met |
| power at 1.0 GHz | <= 9 mW | 3.5371 (tt) | tt only | loop bench (b), schematic | met |
| model against transistors on a 1 ns step | <= 20 % | | | model | not built (pending); loop bench (b) records the transistors' response |
| bandwidth, phase margin, jitter, lock time, lock window | 1.5 to 5 MHz, >= 50°, <= 15 ps, <= 15 us, 0.70 to 0.90 V | | | model | not built (pending) |
| logic bench, reset test, flow slack and routing | 0 failures, >= 0 ns | | | logic, flow | not built (pending) |

The pump fault (tests/faults/servo_inputs_swapped.patch, the servo's inputs swapped) is caught by
the mismatch row in the same CI run.

The pump in lock (the PFD driving the pump at zero phase error, 2 us at vctrl 0.70, 0.80 and
0.90 V; benches/pump_pulse.sp, the pulsed step of the loop bench, schematic; figures in
doc/results/pump-pulse-CORNER.txt): net charge a reference cycle -0.026 to +0.050 fC at tt,
-0.055 to +0.048 fC at ss_hot, +0.106 to +0.141 fC at ff_cold over 0.70 to 0.90 V (budget
|Q| <= 0.3 fC: met); the servo's output vbp within 1.2 mV and the replica node x within 0.5 mV of
their DC values after 2 us (budget 10 mV); the pump's supply in lock 49.4 uW at tt (budget 50 uW).
Its local loops (servo, dump-node hold, vlp and vhn regulators) keep at least 63.4 deg of phase
margin at the corners and crossings (make pump-loops, design runs). Still open (pending
cp_review): the dump node's recovery after vctrl returns from a rail (1.1 to over 2 us against 1 us)
and the first cycle after a long DN-alone stretch (about -1 fC). The loop bench's transistor run (b)
counts 20 clk cycles per fb at every corner and corrects a 0.2 ns offset with the right sign: in
ten reference cycles the phase moves from 204 to -10.6 ps off its settled value at tt, from 201 to
-39.1 ps at ss_hot and from 203 to 6.1 ps at ff_cold (make loop at each corner). The whole transistor settle (make loop-full) at tt is in doc/results/loop-full-tt.txt.

Plots: doc/plots/tuning_tt.png (tuning curves of the 16 bands over the window at tt, drawn by
`make plots` (benches/plot_tuning.py) from the osc bench's design run, doc/results/osc-tt.txt).

## Commands

    make loop        # main job: the loop bench at CORNER (default tt) and N (default 20), with
                     # its progress, printing its figures (make loop N=10 CORNER=ss_hot)
    make test        # the tests: measurement unit tests, the model's tests, then signoff run on
                     # each configuration

The loop bench takes 12.6 minutes a corner at tt on two cores (make loop): the pump's pulsed run
(about 10 minutes on its own core) beside the ring's band search and fit (2), the settling run
(45 to 50 reference cycles, under 2 minutes) and the transistor run (0.67 us of the whole deck,
about 9 minutes). `make loop-full CORNER=tt` settles the whole loop on transistors alone (78 minutes of
one core at tt in its design run). The osc bench loads the d2s with the gates that clk drives in
the divider and the output stage; `make osc-loadcheck` runs its window points against the whole
cells in their place (doc/results/osc-loadcheck-tt.txt). CI prints its time and its core-minutes (the CPU time of everything `make test`
ran); its budget is 30 minutes on 8 cores and 150 core-minutes. A .ci/run on a fresh clone of
this design took 16 min 56 s on 8 cores and 101.1 core-minutes, with the table above unchanged
(the run before it, with the loop bench's pulsed step still ahead of its other steps, took
26 min 49 s and 99.1 core-minutes).

`make test` needs `signoff`, the project's sign-off tool, on the PATH (with ngspice, g++, make
and the IHP SG13G2 kit under $PDK_ROOT). The last line that `signoff run` prints is its verdict:
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending. CI (`.ci/run`) installs what it uses, runs `make test` and prints signoff/pending.

Other targets: `make osc`, `make pump` (signoff benches at CORNER=tt|ss_hot|ff_cold),
`make pump-pulse` (the pump in lock), `make behav` (behavioural closure and block swaps),
`make preset-settle`, `make divcount`, `make outbuf-glitch`, `make pump-recovery`, `make pump-loops`
(the phase margins of the pump's four local loops), `make osc-loadcheck`, `make pd` (power-down
and wake-up of the whole PLL), `make pfd-sweep` (the PFD over +-19 ns of phase error and 30 to 70 %
reference duty) (design benches, results in doc/results/), `make model` (the bench model at
CORNER: block runs, noise lines and the model's sweep), `make noise` (the jitter estimate and
its plot), `make logic` (the logic bench around the model, the directed check and the Icarus reset
test), `make lint`, `make reset-test`, `make model-build`, `make model-test`, `make unit`
(measurement tests alone). The design benches also run at the
crossings x_ss_cold, x_ff_hot, x_ss_bcs and x_ff_wcs (benches/corner.sh).

## Layout of the repository

    blocks/      one leaf subcircuit a file; pll.sp instantiates them (included by the decks)
    benches/     ngspice decks (osc, pump, pump_pulse, design benches), loop.sh (benches loop and
                 model), loop/ (its fitted stand-ins, params.sh and noise.sh of the bench model),
                 tailfeed.sp (the ring's tail line for the pump and PFD benches), loop_full.sh, behav/
    meas/        C++ measurements, one a file, and their tests
    rtl/         synthesisable SystemVerilog of the logic, one module a file (top surfclock_logic)
    tb/          the logic bench (Verilator, around the model), the directed check and the Icarus
                 reset test
    model/       the C++ loop model (event-driven, with the Verilated logic; small-signal; noise),
                 its parameter file (model/params.md) and tests
    signoff/     surfclock.toml, the locked surfclock.limits.toml, pending
    doc/         failures.md, design_review.rst (review table), results/ (written by the make
                 targets), plots/
    tests/cases/ inputs written here (model/, logic/: the model bench's parameter sets, each naming
                 its run); tests/faults/ the planted bugs of the [[fault]] entries
