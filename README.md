# Parvane

Parvane is a low-noise, two-speed ADC driver IP for SKY130. It is a non-inverting amplifier with a gain of exactly 4 that drives the 2 pF sampling capacitor of a 10-bit, 1 MS/s SAR ADC, so an input of 87.5 to 337.5 mV becomes 0.35 to 1.35 V at the ADC. Inside is a two-stage Miller amplifier with a pfet_01v8 input pair, closed by a res_high_po divider. A static pin (LP) quarters every bias current for slow, duty-cycled readings and, in the same step, reselects the compensation capacitor Cc and the nulling resistor Rz, so each mode is compensated for its own gm1, gm6 and mirror pole. A second pin (EN) shuts the whole IP down between readings, to 0.03 uA at tt, and wakes it within 1.6 us at every corner.

Every block is drawn, and the four leaves are assembled into one macro, `parvane`, of 200 by 180 um with its five signal pins on met3 at the boundary and its supply pins on pieces of its met4 rings, a LEF abstract and a blackbox Verilog stub. Each leaf and the macro are clean in DRC and LVS and extracted. Every locked row of the specification runs with all four leaves extracted and is met at all five corners, and the main function row also runs on one extraction of the whole macro, wiring between the leaves included. The tail M5 and the load M7 hang on bias lines of their own, VBT and VBP, which the bias feeds one way, so the output's pull on M7's gates never reaches the tail current. The load M7 runs at the unit density, so it keeps its VSD above its knee at the top of the swing at 85 C and 1.62 V. The driver's distortion at OUT, read from a noiseless transient in full mode up to 394.5 kHz, gives an SNDR of 62 dB or more at the five corners and at the eleven crossings (62.7 dB at ss_cold, 62.2 dB at the fast-NMOS, slow-PMOS crossing at -20 C and 1.62 V), and a row of our own holds it at the five corners in CI. That figure leaves out the driver's noise. With the noise counted, SNDR at OUT falls below 62 dB at ss_cold, ss_hot and that crossing in full mode, and at ss_cold and ss_hot in LP mode. The divider is built from 21 equal segments, so the gain's sigma over mismatch is 0.003. A Verilog-A model of the core and its bias (`model/parvane_amp.va`) is fitted to the transistors at each corner, matches their closed-loop bandwidth within 2.9% in both modes, and wakes on EN in the transistors' time. All seven configurations in `signoff/` end in SIGNOFF PASS.

## Block diagram

```
                 VDD
                  |
 IREF --[ parvane_bias ]--VBT----------+     VBP------------+
          |    |    |                  |                    |
      LP, LPB  |  VPARK             tail M5              load M7
               |                       |                    |
 INP ------------------------[ pfet_01v8 pair M1/M2 ]--n1--[ M6 ]--+------ OUT --> ADC switch + 2 pF
                   INN ------[ lvt mirror M3/M4     ]   |           |
                    ^                                    +-[Rz]-[Cc]+  (reselected by LP)
                    |                                               |
                    +---------- FB ----[ parvane_divider 3R : R ]---+
 LP pin --[ parvane_mode ]-- LP, LPB to the bias root and the Cc/Rz switches
 EN pin --[ parvane_mode ]-- EN to the reference switch and the pull-ups in the bias, ENB to the n1 clamp
```

## Blocks

Each block is one hand-written SPICE subcircuit and one Magic Tcl script that draws it from the kit's device generators. The top level `parvane` only wires the leaves, in the schematic and in its layout script.

| block | files | ports | content |
|---|---|---|---|
| parvane_bias | circuits/bias.spice, layout/bias.tcl | VDD VSS IREF LP LPB VBP VBT VPARK EN | an nfet_01v8_lvt switch from the pin to the root's node ref; lvt PMOS root on ref, one unit in full mode and four in LP mode, each with its own switched cascode; reference filter; VPARK replica of n1; a long NMOS mirror that feeds the diodes of VBP (M7's line) and VBT (M5's line) one way; three PMOS pull-ups that take ref, VBT and VBP to VDD while EN is low |
| parvane_ota | circuits/ota.spice, layout/ota.tcl | VDD VSS INP INN OUT VBP VBT VPARK LP LPB ENB | tail M5 (40 fingers of 40/2.5 on VBT), pair M1/M2 (four fingers a side), lvt mirror M3/M4, M6, M7 (48 fingers of 40/2 on VBP), the two Cc/Rz branches with their switches, and a minimum NMOS that clamps n1 while ENB is high |
| parvane_divider | circuits/divider.spice, layout/divider.tcl | OUT FB VSS | four 4.95 kOhm units of equal res_high_po_5p73 segments, three units of three segments in series above the tap and two strings of six in parallel below it, in one common-centroid row |
| parvane_mode | circuits/mode.spice, layout/mode.tcl | VDD VSS LP_IN LP LPB EN_IN EN ENB | four inverters, two for each pin |
| parvane | circuits/parvane.spice, layout/parvane.tcl, circuits/parvane.v | VDD VSS INP OUT IREF LP EN | top level: the macro of 200 by 180 um with its supply rings and pins, its LEF abstract (`build/lef/parvane.lef`, from Magic's `lef write`) and its blackbox Verilog stub with power pins |

| port | range | note |
|---|---|---|
| VDD, VSS | 1.62 to 1.98 V | one supply |
| INP | 87.5 to 337.5 mV | driven through 1 kOhm in every testbench |
| OUT | 0.35 to 1.35 V | loads: the ADC's lvt sampling switch and 2 pF of cap_mim_m3_1 |
| IREF | 10 uA sunk from the pin, which stays at 0.84 V or more at the five corners and at 0.80 V at the fast-NMOS, slow-PMOS crossing at 1.62 V and -20 C (headroom bench, full mode, schematic) | testbenches sink it with a kit NMOS mirror fed by an ideal 10 uA |
| LP | 0 or VDD, static | 1 selects the low-power mode |
| EN | 0 or VDD | 0 shuts the IP down; testbenches tie it to VDD through 1 kOhm where they do not toggle it |

## The two modes

| | full mode (LP = 0) | low-power mode (LP = 1) |
|---|---|---|
| bias unit | 10 uA | 2.5 uA |
| tail M5 | 100 uA (105 uA at tt) | 25 uA (26.5 uA at tt) |
| load M7 | 480 uA (541 uA at tt) | 120 uA (137 uA at tt) |
| Cc | Ca + Cb = 4 + 1.5 pF | Ca = 4 pF, Cb parked at VPARK |
| Rz | 550 Ohm with Ca, 1.5 kOhm with Cb (about 400 Ohm for the pair) | 1.9 kOhm |
| loop crossover at tt | 5.1 MHz | 1.9 MHz |
| supply current at tt | 760 uA | 199 uA |

Ca and its Rz are always in. In full mode an NMOS switch shorts part of Rz_a and a second one connects Cb through its own Rz_b. In LP mode Cb's inner node waits at VPARK, a diode at M6's current density, so that the change of mode moves little charge into n1. The switches are nfet_01v8_lvt because n1 sits near 0.8 V, where a regular transmission gate is off at ss_cold.

## Shutdown

EN low shuts the IP down between readings. The mode driver's EN opens the reference switch, an nfet_01v8_lvt between the IREF pin and the root's node ref, so the chip's sink pulls the pin to VSS and takes nothing from VDD. Three PMOS pull-ups take ref, VBT and VBP to VDD, which turns off every root unit, the tail M5 and the load M7. A minimum NMOS on ENB holds n1 at VSS, so M6 is off and OUT falls through the divider. The switch must be an NMOS, because at ss_cold the pin sits at 0.84 V, below a PMOS threshold. The root's gates sit on its inner side, so its drop costs only the pin's compliance: 21 mV at ss_cold, while at tt it runs as a follower and holds the pin at 1.10 V, 0.1 V below ref.

What is left in shutdown is leakage, 0.033 uA at tt and 1.35 uA at ff_hot, nearly all of it in the 3520 um of lvt PMOS of M5 and M7 with their gates at VDD. When EN rises, the sink pulls ref down from VDD and the mirror pulls VBT and VBP down after it. OUT is within 1 mV of its final value 0.58 us after the edge in full mode and 1.24 us in LP mode at tt, and 0.71 and 1.59 us at ss_cold, the slowest corner. A reading in LP mode for 1% of the time, with the IP shut down for the rest, averages 0.01 x 0.359 mW + 0.99 x 1.8 V x 0.033 uA = 3.6 uW at tt. The datasheet shows the wake-up at ss_cold.

## Results

The locked rows and most of our own are judged by `signoff run signoff/parvane.toml`, the run that CI makes. It simulates all four leaves as extracted from their layouts (capacitance only), each from its own configuration's layout key, with the top level and the benches wiring them. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ss_hot (1.62 V, 85 C) with high resistance and capacitance, and ff_cold and ff_hot (1.98 V, -20 and 85 C) with low resistance and capacitance. Offset is the sigma of 30 fixed-seed mismatch samples at tt. Noise comes from `.noise`. signoff's tables mark these figures "configured", which means the layouts that the configuration lists. Every figure below is from one run of each configuration in `signoff/` on these circuits, testbenches and layouts, the runs that CI makes. A clean clone's `.ci/run` reports 216 passed, 0 failed, with every configuration SIGNOFF PASS, in 16 min 4 s on 8 cores, which is over the 15 minutes aimed at (see Open items).

| row | limit | tt, full | tt, LP | worst over the corners | status |
|---|---|---|---|---|---|
| gain (open loop at 0.85 V out) | at least 65 dB | 76.6 | 70.2 | 68.5 at ff_hot, LP | met, extracted leaves |
| settle_full (0.6 to 1.1 V, 1 mV) | at most 500 ns | 150.9 | | 155.3 at ff_hot | met, extracted leaves |
| bandwidth_low (closed-loop -3 dB) | at least 0.8 MHz | | 2.34 | 1.80 at ss_hot | met, extracted leaves |
| phase_margin (Tian's injection) | at least 55 deg | 69.8 | 79.0 | 67.1 at ff_cold, full | met, extracted leaves |
| noise_full (100 kHz, source excluded) | at most 18 nV/rtHz | 11.6 | | 13.6 at ss_hot | met, extracted leaves |
| offset (sigma, 30 samples) | at most 3 mV | 0.57 | 0.63 | (tt only) | met, extracted leaves |
| power_full | at most 2.4 mW | 1.37 | | (tt only) | met, extracted leaves |
| function_typical (worst ADC sample against 4 x input) | at most 6 mV | 0.64 | 0.97 | (tt only) | met, extracted leaves |
| function | at most 6 mV | 0.64 | 0.97 | 1.09 at ss_hot, LP | met, extracted leaves |
| function on the whole macro (`signoff/parvane_macro.toml`) | at most 6 mV | 0.64 | 0.97 | 1.10 at ss_hot, LP | met, extracted macro |
| startup (from the end of a 1 us supply ramp, reference on time and 2 us late) | at most 20 us | 2.04 | 2.73 | 3.04 at ss_cold, LP | met, extracted leaves |
| model_bandwidth (model against transistors, closed-loop -3 dB) | at most 15 % | 1.7 | 0.2 | 2.9 at ff_cold, full | met, extracted leaves and model |
| power_low (stretch) | at most 0.65 mW | | 0.36 | (tt only) | met, extracted leaves |
| noise_low (stretch) | at most 30 nV/rtHz | | 18.5 | 21.8 at ss_hot | met, extracted leaves |

The row on the whole macro runs the function bench on one extraction of `parvane`, so it holds the wiring between the leaves (FB, OUT, VBP, VBT, VPARK, LP and LPB) as drawn, at all five corners, ff_cold among them. The leaves' own rows run in their own configurations with that leaf extracted and the others from their schematics:

| configuration | row | worst | status |
|---|---|---|---|
| signoff/parvane_ota.toml | phase_margin at tt, ss_hot and ff_cold | 67.5 deg at ff_cold, full | met |
| signoff/parvane_bias.toml | startup at tt, ss_cold and ff_hot | 3.01 us at ss_cold, LP | met |
| signoff/parvane_divider.toml | noise_full at tt, ss_hot and ff_cold | 13.6 nV/rtHz at ss_hot | met |
| signoff/parvane_divider.toml | closed_loop_gain (our own), both modes | 3.995 at ss_hot, LP | met |
| signoff/parvane_mode.toml | bandwidth_low at tt, ss_hot and ff_cold | 1.89 MHz at ss_hot | met |

The model bench fits the model to the extracted leaves at each corner and mode and then compares the two closed loops. `doc/model.rst` has the model, its fit and every figure.

The mean of the 30 offset samples, which holds the systematic part, is -0.019 mV in full mode and -0.033 mV in LP mode. The 30-sample sigma was 0.65 and 0.72 mV with the core alone extracted, 0.55 and 0.59 mV with every leaf extracted, 0.51 and 0.54 mV with the shutdown devices drawn, and is 0.57 and 0.63 mV now, because the draws change whenever the set of devices under mismatch changes (the drawn bias, the divider's eight halves, then the reference switch, the pull-ups, the clamp and the EN inverters, then M7's and xdl's fingers and the divider's 21 segments). A run of 300 samples with every leaf extracted (`signoff sim signoff/parvane.toml offset --corner tt --samples 300 -j 2`, about three minutes), made before the VBP line's diode went to four fingers, gives a sigma of 0.501 mV in full mode and 0.553 mV in LP mode, with means of 0.039 and 0.014 mV, so these moves are the spread of a 30-sample estimate. In the start-up row the late reference sets the figure at every corner, and with the reference on time OUT holds within 1 mV 0.02 to 1.15 us after the ramp.

Each leaf's configuration and the macro's also judge the drawing: DRC in KLayout's deck and Magic's full rules (no violation), LVS against the leaf's or the top's schematic, and the extraction. The macro's configuration checks its LEF abstract against the layout too (size, seven pins on their own nets' metal, every other piece of metal under an obstruction). The macro is 200 by 180 um, of which the core takes 141 by 134. Outside the core, FB carries 27.7 fF of wiring, the divider's own included (budget 30), and OUT 14.7 fF (budget 150). `doc/layout.rst` gives the floorplan of the macro and of each leaf, and each net's wiring.

Rows of our own hold the design review's rules. These are in `signoff/parvane.toml`, with every leaf extracted:

| row | limit | tt | worst | status |
|---|---|---|---|---|
| closed_loop_gain, INP source to OUT at 1 kHz | 3.99 to 4.01 | 3.998 and 3.995 | 3.994 at ff_hot, LP | met |
| gain_sigma, that gain's sigma over 30 mismatch samples | at most 0.004 | 0.0030 and 0.0030 | (tt only) | met |
| slew_current_low, the model's slew current fitted in LP mode | 15 to 26 uA | 19.8 | 17.0 at ss_hot, 23.7 at ff_hot | met |
| mode_recovery, OUT within 1 mV after LP toggles | at most 1000 ns | 214 and 264 | 464 at ff_hot, from full mode | met |
| overload_full, OUT within 1 mV after INP returns from 0.6 V or 0 V | at most 500 ns | 228 | 314 at ss_hot | met |
| overload_low, the same in LP mode | at most 2500 ns | 661 | 677 at ss_hot | met |
| resistor_noise, res_high_po against 4kTR | 0.95 to 1.05 | 1.000 | 1.000 | met |
| function_samples | exactly 19 | 19 | 19 | met |
| shutdown_current_typical, supply current with EN low, reference sink connected | at most 1 uA at tt | 0.032 and 0.033 | (tt only) | met |
| shutdown_current, the same at every corner | at most 5 uA | 0.032 and 0.033 | 1.35 at ff_hot, full | met |
| wake, OUT within 1 mV after EN rises, 337.5 and 87.5 mV in | at most 5 us | 0.58 and 1.24 | 1.59 at ss_cold, LP | met |
| sndr_out, SNDR at OUT from a noiseless transient (distortion only), 0.96 V pp at 394.5 kHz, full mode | at least 62 dB | 69.3 | 62.7 at ss_cold | met |

Where a row has two tt figures, they are full mode and then LP mode. The operating-point rows read devices of the core by name, which the extraction renumbers, so they run in `signoff/parvane_headroom.toml` on the schematic of every block. A C-only extraction does not move an operating point.

| row | limit | tt | worst | status |
|---|---|---|---|---|
| reference_compliance, V(IREF) | at least 0.3 V | 1.10 | 0.84 at ss_cold | met |
| tail_headroom, M5's VSD less Vdsat at 337.5 mV in | at least 50 mV | 326 | 76.0 at ss_cold | met |
| pair_headroom, INN-side VSD less 5 UT at 87.5 mV in | at least 0 mV | 287 | 161 at ss_hot | met |
| load_headroom, M7's VSD less Vdsat at 1.35 V out | at least 0 mV | 299 | 107 at ss_hot | met |
| rz_switch, Rz_a short | at most 55 Ohm | 8.9 | 26.7 at ss_hot | met |
| cb_switch, Cb switch | at most 147 Ohm | 22.2 | 66.9 at ss_hot | met |
| park_switch, Cb park switch in LP mode | at most 1500 Ohm | 282 | 621 at ss_hot | met |
| adc_switch, ADC switch over 0.35 to 1.35 V | at most 2000 Ohm | 633 | 1723 at ss_cold | met |

The crossings (mixed process corners at both temperatures and supplies, and the passives against the transistors) were run outside CI by `make crossings`, with every leaf extracted and, for the operating-point rows, on the schematic. Every row holds there, the shutdown and wake rows among them, tail_headroom with 52.3 mV at its least (fast NMOS, slow PMOS, 1.62 V and -20 C), shutdown_current with 4.08 uA at its most (slow NMOS, fast PMOS, 1.98 V and 85 C) and mode_recovery with 512 ns at its most (fast NMOS, slow PMOS, 1.62 V and 85 C, full mode). The extracted table is from `signoff run sweeps/crossings.toml -j 2` on the present tree, and the schematic one from the run before the VBP line went to 40 uA, which moves no operating point of the core. `doc/crossings.rst` has the tables.

The linearity through the ADC's sampling, a full-scale sine of 0.96 V pp at OUT, runs in CI at 394.5 kHz in full mode at the five corners (row sndr_out): 69.3 dB at tt, 62.7 at ss_cold, 63.6 at ss_hot, 71.9 at ff_cold and 69.4 at ff_hot, with every leaf extracted. ngspice's devices are silent in a transient, so every SNDR figure of the linearity bench is distortion and the simulator's floor, with no noise. `make linearity` runs the rest outside CI, at 50.8, 199.2 and 394.5 kHz in full mode at the five corners, at 78.9 kHz in LP mode (200 kS/s) at the five corners, and at 394.5 kHz at the eleven crossings, where the least is 62.2 dB (fast NMOS, slow PMOS, 1.62 V, -20 C). Those runs were made before the VBP line's diode went to four fingers, which does not move M7's current, and their 394.5 kHz figures agree with the sndr_out row's within 0.11 dB. These noiseless figures are 62 dB or more up to 394.5 kHz at every corner and crossing run, and in LP mode at 78.9 kHz at the five corners (62.4 dB at ss_cold at its least). Counted with the driver's own noise as the ADC samples it, SNDR at OUT falls below 62 dB at ss_cold, ss_hot and the fast-NMOS, slow-PMOS crossing at -20 C and 1.62 V in full mode at 394.5 kHz, and at ss_cold and ss_hot in LP mode at 78.9 kHz (how that noise is counted is in `doc/linearity.rst`). No bench of the project makes that count. The plan aims at 64 dB at every CI corner, which ss_cold and ss_hot miss (see Open items). Hot, the load M7 near its knee at the top of the swing sets h3 and h5, and cold, the tail M5's current as its drain follows the input sets h2. `doc/linearity.rst` has the tables, the held samples' figures and the one-change runs that found each cause.

## Getting started

The project needs ngspice 45, Tcl 8.6 with tcltest, GNU make, Magic, Netgen, KLayout and OpenVAF, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which comes installed on the machine. The last line that `signoff` prints is its verdict, and only SIGNOFF PASS is signed off.

Two commands set up and run the main job, which is the whole circuit sampling into the ADC at tt in both modes, printing its figures:

```
make setup
make run
```

`make all` draws every leaf from its script in `layout/` into `build/gds/`, assembles the macro into `build/gds/parvane.gds` with its LEF abstract in `build/lef/parvane.lef`, compiles the model into `build/model/parvane_amp.osdi` (`make model`) and writes the generated function levels under `build/`. The test command runs the measurement tests, prints the open items and makes a whole sign-off run of every configuration in `signoff/`, printing each verdict. The run of `signoff/parvane.toml` also compares each generated file with the fresh copy. CI (`.ci/run`) calls it after `make setup` and `make all`.

| configuration | kind | what it judges |
|---|---|---|
| signoff/parvane.toml | models | every locked row of the whole circuit, with all four leaves extracted, our own rows that need no device by name (the shutdown and wake rows among them), and the three circuit faults |
| signoff/parvane_ota.toml | analog | the drawn core: DRC, LVS, the extraction, its locked phase-margin row, and a fault in its script |
| signoff/parvane_bias.toml | analog | the drawn bias and its locked start-up row |
| signoff/parvane_divider.toml | analog | the drawn divider, its locked noise row and our own closed-loop gain row |
| signoff/parvane_mode.toml | analog | the drawn mode driver and its locked LP bandwidth row |
| signoff/parvane_macro.toml | analog | the whole macro: DRC, LVS against the top and every leaf, the extraction, the LEF abstract, the locked function row at every corner, and a fault in its script |
| signoff/parvane_headroom.toml | models | the operating-point rows, on the schematic |

```
make test
```

While designing, `make sim BENCH=loop CORNER=ss_hot` runs one testbench at one corner. `signoff extract signoff/parvane_bias.toml parvane_bias` checks a drawn leaf against its schematic in seconds and writes `build/extracted/parvane_bias.spice`, and likewise for the other leaves and for the macro (`signoff extract signoff/parvane_macro.toml parvane`). `make crossings` runs the short testbenches at the crossings (`sweeps/crossings.toml` on the extracted leaves and `sweeps/crossings_headroom.toml` on the schematic, outside CI) and prints their tables, `make linearity` runs the linearity bench at the five corners in both modes and at the crossings (31 runs, four at a time, outside CI; an LP run takes about 20 minutes), `make startup-plot` and `make wake-plot` redraw the start-up and wake-up waveforms at ss_cold in `doc/`, `make plots` runs the curve benches at tt and redraws the datasheet's curves, and `make layout-plot` redraws the pictures of the core and of the macro.

## Testbenches

Each testbench is a plain ngspice deck in `benches/`. Every deck reaches the circuit through `benches/leaves.spice`, which includes each leaf and the top once, because signoff drops only the copies of the cells that a configuration lists. Most include `benches/harness.spice`, which places the top level with its supply, its reference sink, its 1 kOhm source resistors and EN tied to VDD through 1 kOhm, and the loop and offset benches include `benches/harness_open.spice`, which builds it from the leaves with the loop open between FB and INN and places the bias and the core through `benches/amplifier.spice`. The reference sink and the ADC's input are in `benches/fixture.spice`, and so is `bench_parvane`, the top level with its sink, source resistors (EN's among them) and ADC load, for the decks that hold two copies (startup, overload and wake) and for the shutdown deck, which drives EN.

The measurements that decks share are includes: Tian's loop-gain injection (`tian.spice`), the input-referred noise (`input_noise.spice`), the input offset (`input_offset.spice`), the supply power (`supply_power.spice`), the switch resistance sweep (`switch_resistance.spice`), the supply rejection (`supply_rejection.spice`), the noise sweep (`noise_sweep.spice`), and the SAR clocks with the ADC's input that the function and linearity benches share (`sar_clocks.spice`). Decks that write tables leave their figures to `benches/post.tcl`, which uses the procedures in `benches/measure.tcl`. Each measurement and each fit of the model has known-answer tests in `tests/measure.test`, on small ideal decks in `tests/cases/`, including inputs that must fail. The model itself is tested there too, in an ideal gain-of-4 loop, which needs `make model` first. The headroom bench's margins are differences of operating-point values and have no test of their own.

| bench | figures | method |
|---|---|---|
| loop | gain_db, pm_deg, crossover_mhz | the leaves wired as the top, with Tian's voltage and current injection between FB and INN; gain is vout/(vinp - vinn) at 1 Hz |
| closed_loop | bw_mhz, dc_gain | AC from the input source to OUT; dc_gain at 1 kHz |
| settle | settle_ns | 0.15 to 0.275 V step with a 1 ns edge |
| noise | en_nv | `.noise` at 100 kHz, referred to the input, with the 1 kOhm source noiseless |
| offset | vos_mv | closed-loop DC, vinp - vinn |
| power | power_mw | VDD times the mean supply current of a 4 us transient |
| function | error_mv, samples, switch_mv | 87.5, 337.5 and 87.5 mV, then 16 seeded levels (`benches/function_levels.tcl`), one per ADC period (1 us full, 5 us LP), sampled with bottom-plate sampling 20 ns after the switch opens; switch_mv is the held sample against OUT 5 ns before the switch opens |
| startup | start_us, start_together_us, start_late_us | VDD ramps in 1 us. Two copies of the top level, one with its reference rising with the supply and one with it 2 us late; the worse time from the end of the ramp |
| headroom | iref_v, margins, switch resistances, tail and load currents | operating points at 212.5, 337.5 and 87.5 mV in, and a sweep of the ADC switch |
| mode_change | recover_ns | the LP pin toggles away from mode lp at 2 us |
| overload | recover_ns, recover_above_ns, recover_below_ns | two copies of the top level, INP driven for 10 us to 0.6 V in one and to 0 V in the other, then back to 337.5 and 87.5 mV with 1 ns edges; each time runs from the return until OUT stays within 1 mV of its final value, and recover_ns is the worse |
| shutdown | current_ua, from_us, out_mv | EN falls at 2 us from a normal operating point; current_ua is the supply current averaged from the time OUT stays within 1 mV of its final value (from_us) to the end of a 30 us transient, with Gear integration, because the trapezoidal rule leaves the current ringing by 0.2 uA |
| wake | wake_us, wake_top_us, wake_bottom_us | two copies of the top level from the operating point of a long shutdown, INP at 337.5 mV in one and 87.5 mV in the other; EN rises through 1 kOhm with a 1 ns edge at 1 us; each time runs from the edge until OUT stays within 1 mV of its final value, and wake_us is the worse |
| resistor | res_noise_ratio | one res_high_po unit against 4kTR |
| model | bw_error_pct, the model's figures against the transistors', the fitted parameters | command bench `benches/model.tcl`: runs loop, closed_loop, settle, offset, noise and wake on the transistors and on the model, fits the model between them (`benches/fit.tcl`), the lag of its EN weight included, and compares the closed-loop bandwidth; see `doc/model.rst` |
| devices | gm/Id, Vth, noise, switch resistance | one instance of each device at its bias, described in `doc/devices.rst`; no row uses it, so it runs only by hand |
| psrr | psrr_db_100 to psrr_db_10m | AC from VDD and then from the input source, 100 Hz to 100 MHz; PSRR is their ratio in dB; run by hand for the datasheet |
| noise_density | en_nv_1k, en_nv_100k, bw_mhz, out_noise_uv | `.noise` from 10 Hz to 100 MHz and the closed-loop response; out_noise_uv is OUT's noise integrated up to the -3 dB bandwidth; run by hand for the datasheet |
| linearity | SNDR, THD, SFDR and harmonics 2 to 5 of OUT, of the held samples and of a reference ADC behind an ideal gain of 4 | a coherent sine at fin_k/256 MHz, 256 samples at 1 MS/s after four settling periods, 256-point DFT; no row uses it, so `make linearity` runs it |
| linearity_diagnosis | the linearity bench's figures | command bench `sweeps/linearity_diagnosis.tcl`: the linearity deck with one change to the extracted leaves or to the deck (`--at case=N`), such as M5's gate held by an ideal RC, an ideal tail or load current, M7 at the unit density or a smaller swing; diagnosis only, never the product; also in `sweeps/crossings.toml` for the crossings; see `sweeps/linearity_diagnosis.rst` |

## Open items

What is not met or not built is listed in `signoff/pending`, which CI prints. Every row of the seven configurations in `signoff/` is met. Three items stand there. The plan's 64 dB of SNDR at OUT at 394.5 kHz at every CI corner is missed at ss_hot (63.6 dB) and ss_cold (62.7 dB) after three recorded attempts at each (key `linearity_target`, with the attempts in `doc/failures.rst`), the chopped mode is not built yet (key `chopped`), and `.ci/run` takes 16 min on 8 cores, a minute over its aim, with the sndr_out row's five transients as the long pole (key `ci_time`).

Some margins are thin, and they are written down here rather than hidden. The noiseless SNDR at OUT at 394.5 kHz meets the sndr_out row's 62 dB by 0.7 dB at ss_cold and by 0.2 dB at the fast-NMOS, slow-PMOS crossing at -20 C, which CI does not run, and with the driver's noise counted both fall below 62 dB, as does ss_hot (see Results). tail_headroom keeps 52.3 mV against 50 at that crossing. FB's wiring outside the core is 27.7 fF against its budget of 30. gain_sigma reads 0.0030 against 0.004, and 30 samples estimate a sigma to about 13%. The larger divider's bodies put the tap's pole near 0.22 GHz and took the full-mode phase margin at ff_cold from 69.1 to 67.1 degrees. In LP mode at 78.9 kHz the noiseless SNDR at OUT reads 62.4 dB at ss_cold, and with the noise counted it falls below 62 dB there and at ss_hot. h2 sets it, and its cause has not been run down (see Linearity in `doc/linearity.rst`).

Five faults are planted, each a patch in `tests/faults/` that a sign-off run applies to a copy of the project. Each redraws the layout in its copy, so a slip in a circuit is carried in the leaf's schematic and its script alike, LVS still matches, and the extraction holds the slip.

| fault | slip | caught by |
|---|---|---|
| divider_unit_width | the twelve segments of the divider's bottom unit on the 2.85 um resistor cell with the length meant for 5.73 um, in `circuits/divider.spice` and `layout/divider.tcl` | row closed_loop_gain |
| bias_root_unit | the fourth root unit of the bias left out of `circuits/bias.spice` and drawn as a dummy in `layout/bias.tcl`, so LP mode runs at a third of the full bias instead of a quarter | row slew_current_low, on the model's fitted slew current |
| mirror_diode_strap | the strap that makes M3 a diode left out of `layout/ota.tcl` | LVS of the drawn core |
| bias_mode_buses | the heights of the LP and LPB buses that leave the bias written the wrong way round in `layout/parvane.tcl` | LVS of the macro |
| shutdown_pullup_pin | the pull-up xur drawn with its drain on the IREF pin instead of ref, in `circuits/bias.spice` and `layout/bias.tcl`, so with EN low the sink's 10 uA flows from VDD | row shutdown_current, 10.4 to 11.9 uA |

## Documents

- `doc/design_review.rst`: the findings of the plan's review, with the row that covers each.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/devices.rst`: the device data that the sizing rests on.
- `doc/crossings.rst`: the short benches at the mixed corners and passive extremes, run outside CI.
- `doc/linearity.rst`: SNDR, THD and SFDR through the ADC's sampling, run outside CI, and the one-change runs that found the cause of the second harmonic and of the losses at the hot corners and the cold crossing (`sweeps/linearity_diagnosis.rst` has each case and run).
- `doc/layout.rst`: the macro and its leaves as drawn, their floorplans, the wiring between the leaves against its budgets, and the core's extracted wiring.
- `doc/datasheet.rst`: the datasheet for users of the IP, with the error budget of the ADC sample, shutdown and wake-up, supply rejection, linearity, the model and curves.
- `doc/model.rst`: the Verilog-A model, how the model bench fits it, and its figures against the transistors.

The sizing follows the decomposition in "Basic op-amp topologies and specification decomposition" (section 4, the two-stage Miller steps: GBW = gm1/(2 pi Cc), slew = Itail/Cc and the pair's noise), and the gm/Id method of "Folded-cascode op-amp: a design guide from theory to practice" (section 3.1). Both articles are in Chinese and are cited here in translation.
