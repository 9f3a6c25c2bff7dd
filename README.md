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
wire loads). "signoff" means the project's sign-off run (`signoff run signoff/surfclock.toml`);
the whole-loop figures at tt and ss_hot are from the loop bench (benches/loop.sh) in a full CI run of signoff, those at ff_cold from the same bench run by hand outside signoff; the others
name their run. Unmet and unbuilt rows stand in signoff/pending with their reasons.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| output range, low (band 15, 0.70 V) | <= 500 MHz | 316.9 | 245.7 | 439.4 | osc bench (printed in signoff at tt and ss_hot; ff_cold: the bench's design run) | within the limit, but signoff voids the osc runs (operating-point errors): pending |
| output range, high (band 0, 0.90 V) | >= 1000 MHz | 1567.6 | 1207.2 | 2038.9 | as above | as above: pending |
| adjacent-band overlap | >= 10 % | 55.3 | 43.1 | 61.8 | as above | as above: pending |
| range and overlap at -40/125 °C and 1.14/1.26 V | as above | 305.6 to 339.8 / 1474.7 to 1603.3 / 44.4 to 61.4 % | 250.6 / 1244.5 / 41.5 % (125 °C, 1.26 V) | 458.1 / 1830.4 / 47.8 % (125 °C, 1.26 V) | osc bench, printed in signoff (runs that reached their end) | voided: pending |
| ring drift, -40 to 125 °C at 0.80 V | <= 4 % | 2.71 | 5.28 | 5.35 | osc bench | missed at ss_hot and ff_cold (pending) |
| UP/DN mismatch, 0.70 to 0.90 V | <= 5 % | 0.002 | 0.005 | 0.0004 | pump bench, signoff | met |
| mismatch at 1.14 V, -40 and 125 °C | <= 5 % | 0.006 | 0.005 | 0.011 | pump bench, signoff | met |
| mismatch, 30 fixed-seed samples | <= 5 % | 1.87 (worst) | | | pump bench, signoff | met |
| servo gain at 1.14 V, -40 and 125 °C | >= 20 dB | 27.7 | 27.3 | 27.7 | pump bench, signoff | met |
| whole loop locks at tt (1 GHz, N = 20) | 1 | 1 | | | loop bench, signoff (CI run), tt | met |
| whole loop locks at every corner | 1 | 1 | 0 | 0 | loop bench | not met at ss_hot and ff_cold (pending) |
| static phase error | <= 80 ps | 110.0 | 187.2 | 81.2 | loop bench | missed (pending) |
| reference spur at 1.0 GHz | <= -32 dBc (-35 stretch) | -85.9 | -81.3 | -60.9 | loop bench | met |
| power at 1.0 GHz | <= 9 mW | 3.51 | | | loop bench, signoff (CI run), tt | met |
| model against transistors on a 1 ns step | <= 20 % | | | | model | not built (pending); the loop bench records the transistors' response |
| bandwidth, phase margin, jitter, lock time | 1.5 to 5 MHz, >= 50°, <= 15 ps, <= 15 us | | | | model | not built (pending); the plan's loop gives fc 1.76 MHz, -3 dB 2.69 MHz, PM 59.3° (benches/behav/loop_ac.sp, behavioural) |
| logic bench, reset test, flow slack and routing | 0 failures, >= 0 ns | | | | logic, flow | not built (pending) |

Plots: doc/plots/tuning_tt.png (tuning curves of the 16 bands at tt, osc bench's design run,
schematic).

## Commands

    make loop        # main job: the whole-loop transistor bench at tt, printing its figures
    make test        # the tests: measurement unit tests, then signoff run on each configuration

The whole-loop bench at one corner takes 29 minutes on one core at tt, more at ff_cold, and took
57 minutes at tt with a 2 us record of the step response (over 30 minutes; it is kept whole): the ring's band search and preset, an open-loop run, then 1.6 us of settling from 0.5 ns
off lock and 0.4 us of the response to a 1 ns reference step (the model's comparison over 2 us will
lengthen the record). signoff runs the three corners side by side. One CI run on this machine's 8 cores took 95 minutes,
most of it the oscillator bench (its runs reach signoff's 30-minute limit) and then the loop; the loop
now starts first.

`make test` needs `signoff`, the project's sign-off tool, on the PATH (with ngspice, g++, make
and the IHP SG13G2 kit under $PDK_ROOT). The last line that `signoff run` prints is its verdict:
only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending. CI (`.ci/run`) installs what it uses, runs `make test` and prints signoff/pending.

Other targets: `make osc`, `make pump` (signoff benches at CORNER=tt|ss_hot|ff_cold),
`make behav` (behavioural closure and block swaps), `make preset-settle`, `make divcount`,
`make outbuf-glitch`, `make pump-recovery` (design benches, results in doc/results/),
`make unit` (measurement tests alone).

## Layout of the repository

    blocks/      one leaf subcircuit a file; pll.sp instantiates them (included by the decks)
    benches/     ngspice decks (osc, pump, design benches), loop.sh (bench loop), behav/
    meas/        C++ measurements, one a file, and their tests
    signoff/     surfclock.toml, the locked surfclock.limits.toml, pending
    doc/        failures.md, design-review.md, results/ (generated by the make targets)
    tests/cases/ inputs written here
