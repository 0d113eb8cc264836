Parvane ADC driver datasheet
============================

Parvane is a non-inverting amplifier with a gain of 4 that drives the 2 pF sampling capacitor of a 10-bit, 1 MS/s SAR ADC on SKY130. An input of 87.5 to 337.5 mV becomes 0.35 to 1.35 V at the ADC. Inside is a two-stage Miller amplifier with a pfet_01v8 input pair, closed by a res_high_po divider of four equal units. A static pin, LP, selects a low-power mode for slow, duty-cycled readings. It quarters every bias current and, in the same step, switches the compensation capacitor and nulling resistor, so each mode is compensated for its own currents.

Every block is drawn, and the four leaves are assembled into one macro. The figures below are simulated with all four leaves extracted from their layouts, apart from the operating points, which come from the schematic. A behavioural model is fitted to the extracted circuit at every corner.

Function
--------

.. code-block:: text

                    VDD
                     |
    IREF --[ parvane_bias ]--VBP-------------------------------+
             |    |    | |                                     |
             |    |    | +--VBT-----------+                    |
             |    |    |                  |                    |
         LP, LPB  |  VPARK             tail M5              load M7
                  |                       |                    |
    INP ------------------------[ pfet_01v8 pair M1/M2 ]--n1--[ M6 ]--+------ OUT --> ADC switch + 2 pF
                      INN ------[ lvt mirror M3/M4     ]   |           |
                       ^                                    +-[Rz]-[Cc]+  (reselected by LP)
                       |                                               |
                       +---------- FB ----[ parvane_divider 3R : R ]---+
    LP pin --[ parvane_mode ]-- LP, LPB to the bias root and the Cc/Rz switches

The tail M5 hangs on a bias line of its own, VBT, and the load M7 on VBP. The bias feeds both lines one way, which keeps OUT's coupling into VBP through M7's drains off the tail current. At tt, with OUT at 0.85 V, the tail carries 105 uA and the output stage 534 uA in full mode (LP = 0), and Cc is 5.5 pF. In LP mode the currents are 29 and 148 uA and Cc is 4 pF. The currents are the headroom bench's ``tail_ua``, ``load_ua``, ``tail_lp_ua`` and ``load_lp_ua`` (CI, schematic). The divider draws the same current in both modes. The design review put it at 81 uA at ff_cold and 1.35 V out (finding R10). That estimate was made on the plan, before the divider was drawn, and no run below prints the divider's current. The ADC's sampling switch and capacitor are not part of the IP. They are the load that every figure below was simulated with.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Port
     - Direction
     - Range
     - Note
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for the whole IP
   * - INP
     - input
     - 87.5 to 337.5 mV
     - simulated through 1 kOhm
   * - OUT
     - output
     - 0.35 to 1.35 V
     - drives the ADC's lvt sampling switch and 2 pF of cap_mim_m3_1
   * - IREF
     - input
     - 10 uA sunk from the pin
     - the pin sits at 0.86 V or more, so the sink needs no more headroom than that
   * - LP
     - input
     - 0 or VDD, static
     - 1 selects the low-power mode

The macro is 200 by 180 um, with its origin at its lower-left corner. Two supply rings of met4, each 2 um wide, run round it, VSS on the outside and VDD 0.5 um inside it, so a chip can strap onto them. Every pin lies at the top or bottom edge:

.. list-table::
   :header-rows: 1
   :widths: 12 48 14 26

   * - Pin
     - Layer and shape
     - Edge
     - x at the edge (um)
   * - VDD
     - met3, 4 um wide
     - top
     - 10 to 14
   * - VSS
     - met4, a 10 um piece of the outer ring
     - bottom
     - 95 to 105
   * - INP
     - met3, 1 um wide
     - bottom
     - 126.2 to 127.2
   * - OUT
     - met3, 4 um wide
     - top
     - 136 to 140
   * - IREF
     - met3, 1 um wide
     - bottom
     - 8 to 9
   * - LP
     - met3, 1 um wide
     - bottom
     - 174.25 to 175.25

These are the labelled shapes that ``layout/parvane.tcl`` draws, and the LEF abstract gives each pin's whole shape. The IP comes in these views:

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - View
     - File
     - Made by
   * - SPICE
     - ``circuits/*.spice``
     - hand-written, one subcircuit a leaf and the top level ``parvane``
   * - GDS
     - ``build/gds/parvane.gds``
     - ``make layout``
   * - extracted netlist
     - ``build/extracted/parvane.spice``
     - signoff (``signoff extract signoff/parvane_macro.toml parvane``)
   * - LEF abstract
     - ``build/lef/parvane.lef``
     - Magic's ``lef write -hide`` in ``make layout``. Class BLOCK, with every layer's metal under obstructions that leave only the pins free, and each pin's direction and use (VDD power, VSS ground, INP, OUT and IREF analog, LP signal).
   * - blackbox Verilog stub with power pins
     - ``circuits/parvane.v``
     - hand-written, its ports checked against the SPICE top by ``tests/views.test``
   * - Verilog-A model
     - ``model/parvane_amp.va``
     - hand-written, fitted as in Behavioural model below

The GDS, the LEF abstract and the extracted netlist are never committed. ``make all`` builds the first two from the sources, and signoff writes the third.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - supply
     - 1.62 to 1.98 V
     -
   * - temperature
     - -20 to 85 C
     -
   * - reference current
     - 10 uA
     - a kit NMOS mirror in every testbench
   * - V(IREF)
     - 0.86 V (ss_cold) to 1.56 V
     - schematic, CI, headroom bench
   * - sample rate
     - 1 MS/s full mode, 200 kS/s LP mode
     - tracking for half of each period
   * - load
     - lvt transmission gate and 2 pF, bottom-plate sampling
     - the ADC's switch stays under 1.73 kOhm from 0.35 to 1.35 V (schematic, CI, headroom bench)

Every figure comes from one of five corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ss_hot (1.62 V, 85 C) with high resistance and capacitance, and ff_cold and ff_hot (1.98 V, -20 and 85 C) with low resistance and capacitance. Mixed corners were run once outside CI, with every leaf extracted and the operating points on the schematic, and are described in Crossings.

Runs
----

Each figure names the run that made it. Extracted means that all four leaves (parvane_bias, parvane_ota, parvane_divider and parvane_mode) are simulated as extracted from their own layouts (capacitance only), wired by the top level's schematic. The wiring between the leaves is not in these runs. The macro's own extraction holds it, and its function row is met at every corner (see Layout). Schematic means every block from its schematic, which only the headroom run uses.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Run
     - Command
     - Netlist
   * - CI
     - ``signoff run signoff/parvane.toml -j 4``, the run that CI (``.ci/run``) makes, on the current tree. Its offset figures are the 30 fixed-seed mismatch samples at tt. The headroom bench's figures come from ``signoff run signoff/parvane_headroom.toml -j 3``.
     - extracted (``parvane.toml``), schematic (``parvane_headroom.toml``)
   * - datasheet
     - ``signoff sim signoff/parvane.toml function offset power settle noise_density psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=0,1 --samples 0 -j 5 --out build/signoff/parvane.datasheet``, with nominal devices
     - extracted
   * - curves
     - ``make plots``, which is ``signoff sim signoff/parvane.toml loop closed_loop settle noise_density psrr --corner tt --at lp=0,1`` and ``doc/curves.tcl``
     - extracted

Where CI and the datasheet run share a figure, they agree to every printed digit.

Electrical characteristics
--------------------------

Min and max are taken over the five corners, and typ is tt. A figure that a row of the specification judges only at tt has no min or max.

.. list-table::
   :header-rows: 1
   :widths: 27 7 9 9 9 8 12 19

   * - Parameter
     - Mode
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - open-loop DC gain, OUT at 0.85 V
     - full
     - 75.9
     - 77.4
     - 79.2
     - dB
     - at least 65
     - CI, loop
   * -
     - LP
     - 69.5
     - 71.3
     - 72.7
     - dB
     - at least 65
     - CI, loop
   * - closed-loop gain at 1 kHz
     - full
     - 3.9974
     - 3.9978
     - 3.9983
     -
     - 3.99 to 4.01
     - CI, closed_loop
   * -
     - LP
     - 3.9947
     - 3.9956
     - 3.9963
     -
     - 3.99 to 4.01
     - CI, closed_loop
   * - closed-loop -3 dB bandwidth
     - full
     - 5.42
     - 7.32
     - 10.10
     - MHz
     -
     - CI, closed_loop
   * -
     - LP
     - 1.93
     - 2.53
     - 3.53
     - MHz
     - at least 0.8
     - CI, closed_loop
   * - loop crossover
     - full
     - 4.02
     - 5.20
     - 6.82
     - MHz
     -
     - CI, loop
   * -
     - LP
     - 1.68
     - 2.13
     - 2.83
     - MHz
     -
     - CI, loop
   * - phase margin
     - full
     - 69.1
     - 72.0
     - 74.3
     - deg
     - at least 55
     - CI, loop
   * -
     - LP
     - 77.4
     - 80.0
     - 81.8
     - deg
     - at least 55
     - CI, loop
   * - settling, 0.6 to 1.1 V at OUT, to 1 mV
     - full
     - 107.9
     - 107.9
     - 154.2
     - ns
     - at most 500
     - CI, settle
   * -
     - LP
     - 249.9
     - 360.7
     - 480.2
     - ns
     -
     - datasheet, settle
   * - input noise at 1 kHz
     - full
     - 39.4
     - 43.5
     - 47.4
     - nV/rtHz
     -
     - datasheet, noise_density
   * -
     - LP
     - 44.1
     - 48.7
     - 52.0
     - nV/rtHz
     -
     - datasheet, noise_density
   * - input noise at 100 kHz, source excluded
     - full
     - 9.85
     - 11.57
     - 13.53
     - nV/rtHz
     - at most 18
     - CI, noise
   * -
     - LP
     - 14.75
     - 17.72
     - 20.93
     - nV/rtHz
     - at most 30
     - CI, noise
   * - output noise, 10 Hz to the -3 dB bandwidth
     - full
     - 101.4
     - 113.7
     - 127.0
     - uV rms
     -
     - datasheet, noise_density
   * -
     - LP
     - 90.0
     - 104.0
     - 121.5
     - uV rms
     -
     - datasheet, noise_density
   * - input offset, sigma of 30 samples
     - full
     -
     - 0.553
     -
     - mV
     - at most 3
     - CI, offset
   * -
     - LP
     -
     - 0.587
     -
     - mV
     - at most 3
     - CI, offset
   * - input offset without mismatch
     - full
     - -0.041
     - 0.026
     - 0.122
     - mV
     -
     - datasheet, offset
   * -
     - LP
     - -0.058
     - -0.002
     - 0.068
     - mV
     -
     - datasheet, offset
   * - power from VDD, reference branch included
     - full
     - 1.141
     - 1.324
     - 1.490
     - mW
     - at most 2.4 at tt
     - CI (typ), datasheet
   * -
     - LP
     - 0.323
     - 0.379
     - 0.439
     - mW
     - at most 0.65 at tt
     - CI (typ), datasheet
   * - worst ADC sample against 4 x input
     - full
     - 0.35
     - 0.57
     - 0.69
     - mV
     - at most 6
     - CI, function
   * -
     - LP
     - 0.77
     - 0.87
     - 1.00
     - mV
     - at most 6
     - CI, function
   * - start-up after a 1 us supply ramp, reference 2 us late
     - full
     - 1.96
     - 2.03
     - 2.18
     - us
     - at most 20
     - CI, startup
   * -
     - LP
     - 2.25
     - 2.63
     - 2.92
     - us
     - at most 20
     - CI, startup
   * - OUT within 1 mV after LP toggles, from this mode
     - full
     - 316.9
     - 388.8
     - 488.6
     - ns
     - at most 1000
     - CI, mode_change
   * -
     - LP
     - 241.5
     - 294.7
     - 362.0
     - ns
     - at most 1000
     - CI, mode_change
   * - OUT within 1 mV after INP returns from 10 us at 0.6 V or 0 V
     - full
     - 186.9
     - 251.9
     - 344.4
     - ns
     - at most 500
     - CI, overload
   * -
     - LP
     - 535.0
     - 570.4
     - 645.9
     - ns
     - at most 2500
     - CI, overload

The offset's mean over the 30 samples is 0.073 mV in full mode and 0.014 mV in LP mode. The 1 kHz and integrated noise figures come from a ``.noise`` sweep (bench ``noise_density``) with the 1 kOhm source noiseless, and its 100 kHz point equals the noise row's figure at every corner. The integral runs from 10 Hz to the closed-loop -3 dB bandwidth of the same corner and mode.

Supply rejection
----------------

PSRR is the gain from the INP source to OUT over the gain from VDD to OUT, at each frequency, in dB. The bench ``psrr`` drives VDD with a small signal while the input source is quiet, and then drives the input with VDD quiet. The testbench's reference sink and LP source are not on VDD, and the ADC's switch is.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Frequency
     - Full, min
     - Full, typ
     - Full, max
     - LP, min
     - LP, typ
     - LP, max
     - Unit
   * - 100 Hz
     - 82.7
     - 87.9
     - 90.5
     - 92.9
     - 99.0
     - 106.2
     - dB
   * - 1 kHz
     - 82.7
     - 87.9
     - 90.5
     - 92.9
     - 99.0
     - 106.2
     - dB
   * - 10 kHz
     - 82.2
     - 86.4
     - 88.4
     - 92.9
     - 99.0
     - 106.3
     - dB
   * - 100 kHz
     - 70.4
     - 71.6
     - 72.6
     - 90.1
     - 102.1
     - 105.8
     - dB
   * - 1 MHz
     - 50.3
     - 51.5
     - 52.5
     - 58.8
     - 60.3
     - 62.3
     - dB
   * - 10 MHz
     - 24.9
     - 26.5
     - 28.3
     - 19.3
     - 21.8
     - 24.9
     - dB

Every figure is from the datasheet run, with all four leaves extracted. The lowest low-frequency figure is at ss_cold in full mode. In LP mode the rejection at 100 kHz rises above its 10 kHz figure at tt, ss_cold and ff_hot. Above the loop's crossover the rejection falls fast, and near 100 MHz the supply reaches OUT more strongly than the input does, so supply noise there must be kept out by decoupling.

Error budget of the ADC sample
------------------------------

The function row holds the worst ADC sample to within 6 mV of 4 x input in each mode. The table splits that error into its parts, each at its own worst corner, so the sum is worse than any one corner. Systematic terms are worst-case figures, and the random ones (mismatch and noise) are one sigma.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 36

   * - Term
     - Full (mV)
     - LP (mV)
     - Source
   * - 4 x offset without mismatch
     - 0.49
     - 0.27
     - datasheet, offset, ff_hot
   * - 4 x offset sigma
     - 2.21
     - 2.35
     - CI, offset, tt
   * - gain error over 0.5 V
     - 0.32
     - 0.67
     - CI, closed_loop, ss_hot (full) and ff_hot (LP)
   * - settling
     - 1.00
     - 1.00
     - CI (full) and datasheet (LP), settle, ss_hot
   * - ADC switch
     - 0.52
     - 0.52
     - datasheet, function, ff_hot
   * - noise, rms
     - 0.14
     - 0.13
     - datasheet, noise_density, ff_hot
   * - total
     - 4.68
     - 4.94
     -

The terms are found like this:

- Offset is measured with OUT at 0.85 V, where the error at the capacitor is 4 x offset because the divider's four units are equal.
- So the gain term only counts the 0.5 V from 0.85 V to either end of the output range, as 0.5 V x (1 - G/4) with G the closed-loop gain at 1 kHz.
- Settling is taken as the settle row's whole 1 mV band. OUT is inside it 154.2 ns after a 0.5 V step in full mode, of 500 ns of tracking, and 480.2 ns after it in LP mode, of 2.5 us.
- The ADC switch's error is the held sample against OUT 5 ns before the track edge (the ``switch_mv`` figure of the function bench). The bottom switch opens 3 ns before that edge and fixes the charge, and at the edge itself the top switch's charge kicks OUT.
- Noise adds kT/C of the 2 pF at 85 C (49.7 uV) to the amplifier's output noise from ``.noise``, integrated from 10 Hz to the closed-loop -3 dB bandwidth (127.0 uV in full mode, 121.5 uV in LP mode, both at ff_hot). Noise above the -3 dB bandwidth is left out. For a single pole it would add a quarter to the amplifier's part.

Both totals are within 6 mV. The systematic terms alone add to 2.33 mV in full mode and 2.46 mV in LP mode, against the function row's 0.69 and 1.00 mV measured on the same circuit, so the split is conservative.

The random offset sets the margin. Counted at three sigma, with noise at three sigma too, the totals are 9.38 mV in full mode and 9.90 mV in LP mode, over the limit. The 6 mV then holds for an offset up to 0.81 mV in full mode and 0.79 mV in LP mode (1.5 and 1.3 sigma). A system that needs the 6 mV on nearly every part must trim the offset or calibrate it out at system level.

The budget takes the 30-sample sigma of CI, and a sample of 30 moves with its draws. With the core alone extracted and the other leaves from their schematics, CI gave 0.647 mV in full mode and 0.724 mV in LP mode. Drawing the bias and the divider's eight halves changed the set of devices under mismatch, and so the draws. A run of 300 samples in that earlier state (``signoff sim signoff/parvane.toml offset --corner tt --samples 300``) gave 0.513 mV in full mode and 0.563 mV in LP mode. It has not been repeated with every leaf extracted.

Behavioural model
-----------------

``model/parvane_amp.va`` (Verilog-A for OpenVAF) stands in for the core and its bias in system simulations. Each mode has its own two poles, a tanh slew limit, offset, and white and flicker noise at the input, and the LP pin's level chooses between the two parameter sets through a smooth function. The model bench fits it to the transistors at each corner, with all four leaves extracted, and then compares the two closed loops. The notes titled Amplifier model give the equations, the fit and every figure. The table gives the fitted parameters at tt and the agreement over the five corners, from the model bench of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (model)
     - Full mode
     - LP mode
   * - closed-loop -3 dB bandwidth, model against transistors, worst corner
     - 6.9% high (ff_cold)
     - 5.1% high (ff_cold)
   * - open-loop gain a0 at tt
     - 77.4 dB
     - 71.3 dB
   * - gm1 at tt (cc 5.5 and 4 pF)
     - 0.739 mS
     - 0.217 mS
   * - second pole p2 at tt
     - 24.1 MHz
     - 14.9 MHz
   * - slew current islew at tt
     - 87.4 uA
     - 21.4 uA
   * - white noise at tt, without the divider
     - 7.39 nV/rtHz
     - 15.22 nV/rtHz
   * - slew rate on the settle step, model against transistors, all corners
     - within 1.3%
     - within 0.7%
   * - settling time of the 0.6 to 1.1 V step, model against transistors
     - 15% fast to 9% slow
     - 7% to 14% slow

The model matches the loop's crossover within 0.02% and its phase margin within 0.15 degrees. It holds no output swing limit and no supply dependence, so it must not be used for start-up, headroom or supply rejection.

Linearity
---------

A coherent full-scale sine (0.96 V pp at OUT) drives the whole circuit in full mode, with all four leaves extracted, and the ADC's bottom-plate sampling takes 256 samples at 1 MS/s. The figures come from the six runs of ``make linearity`` (``signoff sim signoff/parvane.toml linearity --corner tt,ss_cold --at lp=0 --at fin_k=13,51,101``). "OUT" is the driver read 5 ns before each sampling edge, and "held" is what the sampling capacitor keeps. The transient holds no noise, so SNDR is distortion and the simulator's floor. SNDR and SFDR are in dB, THD in dBc.

.. list-table::
   :header-rows: 1
   :widths: 12 12 13 13 13 13 12 12

   * - Corner
     - Input
     - SNDR, OUT
     - THD, OUT
     - SFDR, OUT
     - SNDR, held
     - THD, held
     - SFDR, held
   * - tt
     - 50.8 kHz
     - 84.3
     - -84.3
     - 85.3
     - 74.3
     - -74.5
     - 74.9
   * - tt
     - 199.2 kHz
     - 76.0
     - -76.0
     - 77.3
     - 65.2
     - -65.3
     - 65.7
   * - tt
     - 394.5 kHz
     - 69.3
     - -69.3
     - 70.1
     - 59.2
     - -59.3
     - 59.7
   * - ss_cold
     - 50.8 kHz
     - 79.6
     - -79.6
     - 80.4
     - 68.1
     - -68.6
     - 71.4
   * - ss_cold
     - 199.2 kHz
     - 68.3
     - -68.3
     - 69.1
     - 56.9
     - -57.4
     - 60.8
   * - ss_cold
     - 394.5 kHz
     - 62.1
     - -62.1
     - 62.7
     - 50.9
     - -51.4
     - 54.7

The driver itself stays at the 62 dB of a 10-bit converter up to 394.5 kHz, with 69.3 dB at tt and 62.1 dB at ss_cold. At ss_cold that is a margin of only 0.06 dB. The second harmonic sets every figure, and it grows by 15 to 18 dB from 50.8 to 394.5 kHz as the loop gain falls (about 23 dB of loop gain is left at 394.5 kHz in the CI run's loop bench). At ss_cold what remains is the tail's current changing as its drain follows the input near the top of the range. The tail M5 has a bias line of its own, so the output's pull on the load's gates does not reach it. Before that change, with the core as first drawn and alone extracted, the same runs read 58.8 dB at tt and 54.9 dB at ss_cold at 394.5 kHz. The held samples lose a further 10 to 11.5 dB, most of it in the ADC's own sampling switch: a second ADC model fed by an ideal gain of 4 reaches only 61.8 dB at tt and 51.7 dB at ss_cold for 394.5 kHz. The Linearity notes give the harmonics and the runs behind this paragraph.

Curves
------

Every curve is at tt, with all four leaves extracted, in both modes (full mode in blue, LP mode in orange), and is drawn by ``make plots``.

.. figure:: loop_tt.png

   Loop gain and phase by Tian's injection between FB and INN (bench loop). Generated by ``make plots``.

.. figure:: closed_loop_tt.png

   Response from the input source to OUT (bench closed_loop). Generated by ``make plots``.

.. figure:: settle_tt.png

   OUT after an input step of 0.15 to 0.275 V, and its distance from the final value with the 1 mV band (bench settle). Generated by ``make plots``.

.. figure:: noise_tt.png

   Input-referred noise density, 1 kOhm source excluded (bench noise_density). Generated by ``make plots``.

.. figure:: psrr_tt.png

   Supply rejection against frequency (bench psrr). Generated by ``make plots``.

.. figure:: sndr_full.png

   SNDR against input frequency in full mode at tt (blue) and ss_cold (orange), at OUT and of the held samples, with the 62 dB of a 10-bit converter in grey (bench linearity). Generated by ``make linearity``.

Layout
------

Parvane is delivered as one macro, ``parvane``, of 200 by 180 um (36,000 um2, the ``parvane.area_um2`` figure of ``signoff run signoff/parvane_macro.toml``). It holds the four leaves, the two supply rings and the wiring between the leaves, and the core parvane_ota takes 156 by 134 um of it. The macro and every leaf are clean in DRC (KLayout's deck and Magic's full rules) and match their schematics in LVS. Each leaf and the macro are extracted in a configuration of their own. The function row also runs on one extraction of the whole macro, wiring between the leaves included, and is met at all five corners in both modes (``signoff run signoff/parvane_macro.toml``). Layout has the floorplan of the macro and of each leaf, and each net's wiring.

.. figure:: macro.png

   The macro. Generated from its GDS by ``make layout-plot``.

.. figure:: layout.png

   The drawn core. Generated from the core's GDS by ``make layout-plot``.
