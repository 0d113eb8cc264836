Parvane ADC driver datasheet
============================

Parvane is a non-inverting amplifier with a gain of 4 that drives the 2 pF sampling capacitor of a 10-bit, 1 MS/s SAR ADC on SKY130. An input of 87.5 to 337.5 mV becomes 0.35 to 1.35 V at the ADC. Inside is a two-stage Miller amplifier with a pfet_01v8 input pair, closed by a res_high_po divider of four equal units. A static pin, LP, selects a low-power mode for slow, duty-cycled readings. It quarters every bias current and, in the same step, switches the compensation capacitor and nulling resistor, so each mode is compensated for its own currents. A second pin, EN, shuts the whole IP down between readings, and the IP wakes within a few microseconds when EN rises.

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
    EN pin --[ parvane_mode ]-- EN to the bias's reference switch and pull-ups, ENB to the n1 clamp

The tail M5 hangs on a bias line of its own, VBT, and the load M7 on VBP. The bias feeds both lines one way, which keeps OUT's coupling into VBP through M7's drains off the tail current. At tt, with OUT at 0.85 V, the tail carries 105 uA and the output stage 541 uA in full mode (LP = 0), and Cc is 5.5 pF. In LP mode the currents are 26.5 and 137 uA and Cc is 4 pF. The currents are the headroom bench's ``tail_ua``, ``load_ua``, ``tail_lp_ua`` and ``load_lp_ua`` (CI, schematic). The divider draws the same current in both modes. The design review put it at 81 uA at ff_cold and 1.35 V out (finding R10). That estimate was made on the plan, before the divider was drawn, and no run below prints the divider's current. The ADC's sampling switch and capacitor are not part of the IP. They are the load that every figure below was simulated with.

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
     - the pin sits at 0.84 V or more at the five corners and at 0.80 V at the fast-NMOS, slow-PMOS crossing at 1.62 V and -20 C (see Crossings), so the sink must hold its 10 uA down to 0.80 V at the pin
   * - LP
     - input
     - 0 or VDD, static
     - 1 selects the low-power mode
   * - EN
     - input
     - 0 or VDD
     - 0 shuts the IP down (see Shutdown and wake-up). Tie it to VDD where it is not used

The macro is 200 by 180 um, with its origin at its lower-left corner. Two supply rings of met4, each 2 um wide, run round it, VSS on the outside and VDD 0.5 um inside it, so a chip can strap onto them. VDD and VSS are pieces of these rings, and the signal pins lie at the top or bottom edge:

.. list-table::
   :header-rows: 1
   :widths: 12 48 14 26

   * - Pin
     - Layer and shape
     - Edge
     - x (um)
   * - VDD
     - met4, a piece of the top side of the inner ring
     - 2.5 um inside the top edge, y 175.5 to 177.5
     - 90.9 to 104.1
   * - VSS
     - met4, a piece of the bottom side of the outer ring
     - bottom, y 0 to 2.0
     - 81.9 to 171.2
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
   * - EN
     - met3, 1 um wide
     - bottom
     - 164.25 to 165.25

A chip's power grid reaches VDD, on the inner ring, from met5. The VDD and VSS rows give the extents of the LEF abstract, which end at the rings' via3s on either side. The signal pins' rows give the labelled shapes that ``layout/parvane.tcl`` draws, and the LEF abstract gives each pin's whole shape. The IP comes in these views:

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
     - Magic's ``lef write -hide`` in ``make layout``. Class BLOCK, with every layer's metal under obstructions that leave only the pins free, and each pin's direction and use (VDD power, VSS ground, INP, OUT and IREF analog, LP and EN signal).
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
     - 0.84 V (ss_cold) to 1.32 V at the five corners, 0.80 V at fn_sp_cold_1v62
     - schematic, full mode, headroom bench: CI at the five corners, ``make crossings`` at the crossing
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
     - ``signoff run signoff/parvane.toml --only spec -j 4``, which runs every bench and sample of the run that CI (``.ci/run``) makes, on the present tree. Its offset figures are the 30 fixed-seed mismatch samples at tt. The headroom bench's figures come from ``signoff run signoff/parvane_headroom.toml -j 2``.
     - extracted (``parvane.toml``), schematic (``parvane_headroom.toml``)
   * - datasheet
     - ``signoff sim signoff/parvane.toml function offset power settle noise_density psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=0,1 --samples 0 -j 3 --out build/signoff/parvane.datasheet``, with nominal devices, on the present tree
     - extracted
   * - corners
     - ``signoff sim signoff/parvane.toml loop closed_loop settle noise_density noise psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=0,1 --samples 0 -j 2 --out build/signoff/parvane.corners``, with nominal devices
     - extracted
   * - curves
     - ``make plots``, which is ``signoff sim signoff/parvane.toml loop closed_loop settle noise_density psrr --corner tt --at lp=0,1 --samples 0 -j 2`` and ``doc/curves.tcl``
     - extracted

Where two runs share a figure, they agree to every printed digit. The CI and datasheet runs were made on the present tree. The corners and curves runs, the 300-sample offset run, the crossings and ``make linearity`` were made on the same circuits except that the VBP line then carried 20 uA instead of 40 (xdl as two fingers, xnl half as wide). That change leaves M7's current as it was, moves the loop's figures by under 1% and the settling time by up to 10% (PSRR, the curves and the supply rejection table come from those runs).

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
     - 75.1
     - 76.6
     - 78.5
     - dB
     - at least 65
     - CI, loop
   * -
     - LP
     - 68.5
     - 70.2
     - 71.6
     - dB
     - at least 65
     - CI, loop
   * - closed-loop gain at 1 kHz
     - full
     - 3.9972
     - 3.9976
     - 3.9981
     -
     - 3.99 to 4.01
     - CI, closed_loop
   * -
     - LP
     - 3.9940
     - 3.9950
     - 3.9958
     -
     - 3.99 to 4.01
     - CI, closed_loop
   * - closed-loop -3 dB bandwidth
     - full
     - 5.67
     - 7.62
     - 10.40
     - MHz
     -
     - CI, closed_loop
   * -
     - LP
     - 1.80
     - 2.34
     - 3.22
     - MHz
     - at least 0.8
     - CI, closed_loop
   * - loop crossover
     - full
     - 3.99
     - 5.14
     - 6.74
     - MHz
     -
     - CI, loop
   * -
     - LP
     - 1.53
     - 1.92
     - 2.53
     - MHz
     -
     - CI, loop
   * - phase margin
     - full
     - 67.1
     - 69.8
     - 72.0
     - deg
     - at least 55
     - CI, loop
   * -
     - LP
     - 76.6
     - 78.9
     - 80.6
     - deg
     - at least 55
     - CI, loop
   * - settling, 0.6 to 1.1 V at OUT, to 1 mV
     - full
     - 121.3
     - 150.9
     - 155.3
     - ns
     - at most 500
     - CI, settle
   * -
     - LP
     - 265.2
     - 382.3
     - 506.1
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
     - 44.7
     - 49.3
     - 52.5
     - nV/rtHz
     -
     - datasheet, noise_density
   * - input noise at 100 kHz, source excluded
     - full
     - 9.85
     - 11.58
     - 13.56
     - nV/rtHz
     - at most 18
     - CI, noise
   * -
     - LP
     - 15.42
     - 18.51
     - 21.82
     - nV/rtHz
     - at most 30
     - CI, noise
   * - output noise, 10 Hz to the -3 dB bandwidth
     - full
     - 106.3
     - 118.1
     - 130.7
     - uV rms
     -
     - datasheet, noise_density
   * -
     - LP
     - 90.6
     - 104.9
     - 122.6
     - uV rms
     -
     - datasheet, noise_density
   * - input offset, sigma of 30 samples
     - full
     -
     - 0.514
     -
     - mV
     - at most 3
     - CI, offset
   * -
     - LP
     -
     - 0.535
     -
     - mV
     - at most 3
     - CI, offset
   * - input offset without mismatch
     - full
     - -0.045
     - 0.018
     - 0.105
     - mV
     -
     - datasheet, offset
   * -
     - LP
     - -0.058
     - -0.006
     - 0.061
     - mV
     -
     - datasheet, offset
   * - power from VDD, reference branch included
     - full
     - 1.180
     - 1.369
     - 1.542
     - mW
     - at most 2.4 at tt
     - CI (typ), datasheet
   * -
     - LP
     - 0.306
     - 0.359
     - 0.417
     - mW
     - at most 0.65 at tt
     - CI (typ), datasheet
   * - worst ADC sample against 4 x input
     - full
     - 0.48
     - 0.64
     - 0.74
     - mV
     - at most 6
     - CI, function
   * -
     - LP
     - 0.89
     - 0.97
     - 1.09
     - mV
     - at most 6
     - CI, function
   * - start-up after a 1 us supply ramp, reference 2 us late
     - full
     - 1.90
     - 2.04
     - 2.19
     - us
     - at most 20
     - CI, startup
   * -
     - LP
     - 2.43
     - 2.73
     - 3.04
     - us
     - at most 20
     - CI, startup
   * - OUT within 1 mV after LP toggles, from this mode
     - full
     - 213.5
     - 213.5
     - 464.4
     - ns
     - at most 1000
     - CI, mode_change
   * -
     - LP
     - 222.6
     - 264.2
     - 296.6
     - ns
     - at most 1000
     - CI, mode_change
   * - OUT within 1 mV after INP returns from 10 us at 0.6 V or 0 V
     - full
     - 173.2
     - 227.6
     - 314.2
     - ns
     - at most 500
     - CI, overload
   * -
     - LP
     - 574.0
     - 660.6
     - 677.0
     - ns
     - at most 2500
     - CI, overload
   * - supply current with EN low, reference sink connected
     - full
     - 0.024
     - 0.032
     - 1.347
     - uA
     - at most 1 at tt, 5
     - CI, shutdown
   * -
     - LP
     - 0.026
     - 0.033
     - 1.319
     - uA
     - at most 1 at tt, 5
     - CI, shutdown
   * - wake-up from EN's edge, OUT within 1 mV
     - full
     - 0.49
     - 0.58
     - 0.71
     - us
     - at most 5
     - CI, wake
   * -
     - LP
     - 0.92
     - 1.24
     - 1.59
     - us
     - at most 5
     - CI, wake

The offset's mean over the 30 samples is -0.019 mV in full mode and -0.033 mV in LP mode. The 1 kHz and integrated noise figures come from a ``.noise`` sweep (bench ``noise_density``) with the 1 kOhm source noiseless, and its 100 kHz point equals the noise row's figure at every corner. The integral runs from 10 Hz to the closed-loop -3 dB bandwidth of the same corner and mode.

Shutdown and wake-up
--------------------

EN shuts the IP down between readings. With EN at VDD the IP works as described above, in either mode. With EN at VSS:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - State with EN low
   * - IREF
     - An nfet_01v8_lvt switch in series with the pin opens, so the chip's sink pulls the pin to VSS and takes nothing from VDD. The reference may stay on.
   * - bias
     - Three PMOS pull-ups hold the root's node and the lines VBT and VBP at VDD, so every mirrored current is off.
   * - core
     - The tail M5 and the load M7 are off, and a minimum NMOS holds n1 at VSS, so M6 is off too.
   * - OUT
     - Falls through the divider to VSS, within 1 mV of its final level 0.72 to 1.60 us after EN falls. At ff_hot, the leakage of M7 holds it at 11.0 mV.

LP may be at either level in shutdown. The supply current is then leakage, nearly all of it in the 3520 um of lvt PMOS of M5 and M7, whose gates sit at VDD. The figure is the supply current averaged over a transient from the time OUT has fallen to 28 us after EN falls, with the testbench's reference sink connected (bench ``shutdown``, CI, extracted). It includes the junction leakage of the ADC's switch, which shares the supply in the testbench.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Mode
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - full (uA)
     - 0.032
     - 0.024
     - 0.052
     - 0.030
     - 1.35
   * - LP (uA)
     - 0.033
     - 0.026
     - 0.051
     - 0.032
     - 1.32

The project's own rows hold it to 1 uA at tt and 5 uA at every corner. At the crossings, which were run outside CI on the present tree (``signoff run sweeps/crossings.toml``, extracted), it is largest with slow NMOS and fast PMOS at 85 C and 1.98 V, 4.08 uA. With M7 at half its present width, M7 and M5 leaked about 1.1 and 1.3 uA of 2.9 uA there on the schematic, and that split has not been rerun (see Crossings).

When EN rises, the sink pulls the root's node down from VDD and the bias mirror pulls VBT and VBP after it. OUT first rises to about half the supply as M7 turns on ahead of the tail, and then settles to its final value. The wake-up time runs from the middle of EN's edge until OUT stays within 1 mV of its final value, after a shutdown long enough for every node to reach its leakage level, with the reference on throughout (bench ``wake``, CI, extracted):

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Mode, input
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - full, 337.5 mV (us)
     - 0.56
     - 0.70
     - 0.63
     - 0.53
     - 0.44
   * - full, 87.5 mV (us)
     - 0.58
     - 0.71
     - 0.65
     - 0.52
     - 0.49
   * - LP, 337.5 mV (us)
     - 1.24
     - 1.59
     - 1.32
     - 1.13
     - 0.87
   * - LP, 87.5 mV (us)
     - 1.19
     - 1.50
     - 1.23
     - 1.13
     - 0.92

So a reading may start 0.75 us after EN rises in full mode and 1.6 us after it in LP mode at every corner. If the reference itself starts with EN, the start-up figures apply instead (2.2 and 3.0 us at ss_cold with the reference 2 us late). The row ``wake`` holds the worse input to 5 us at every corner in both modes.

.. figure:: wake_ss_cold.png

   Wake-up at ss_cold in full mode (left) and LP mode (right), from ``make wake-plot`` (the wake bench, extracted). EN rises at 1 us.

A duty-cycled reading draws on average d P_on + (1 - d) VDD I_off, where d is the share of time with EN high, the wake-up included. For LP mode with d = 1%, that is 0.01 x 0.359 mW + 0.99 x 1.8 V x 0.033 uA = 3.6 uW at tt, and 0.01 x 0.417 mW + 0.99 x 1.98 V x 1.32 uA = 6.8 uW at ff_hot (power from the datasheet run, shutdown current from CI).

Supply rejection
----------------

PSRR is the gain from the INP source to OUT over the gain from VDD to OUT, at each frequency, in dB. The bench ``psrr`` drives VDD with a small signal while the input source is quiet, and then drives the input with VDD quiet. The testbench's reference sink and LP source are not on VDD, while EN is tied to VDD through its 1 kOhm and the ADC's switch is on VDD too.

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
     - 83.9
     - 90.7
     - 93.8
     - 98.8
     - 105.8
     - 122.6
     - dB
   * - 1 kHz
     - 83.9
     - 90.7
     - 93.7
     - 98.8
     - 105.8
     - 120.0
     - dB
   * - 10 kHz
     - 83.3
     - 88.2
     - 90.2
     - 98.7
     - 104.0
     - 104.0
     - dB
   * - 100 kHz
     - 70.5
     - 71.7
     - 72.7
     - 83.2
     - 88.4
     - 93.4
     - dB
   * - 1 MHz
     - 50.7
     - 51.9
     - 52.8
     - 58.3
     - 62.4
     - 66.9
     - dB
   * - 10 MHz
     - 25.9
     - 27.4
     - 29.2
     - 18.6
     - 21.6
     - 25.3
     - dB

Every figure is from the corners run on the present circuits, with all four leaves extracted, and the typ column agrees with the curves run (``make plots``). At tt, PSRR is 90.7 dB at 1 kHz in full mode and 105.8 dB in LP mode. The lowest low-frequency figure is at ss_cold in full mode. In LP mode at ss_hot the rejection reads about 20 dB above the other corners below 1 kHz (122.6 and 120.0 dB), a cancellation that we have not traced, so that maximum should not be relied on. Above the loop's crossover the rejection falls fast, and from 28 to 50 MHz upward, depending on corner and mode, the supply reaches OUT more strongly than the input does, so supply noise there must be kept out by decoupling.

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
     - 0.42
     - 0.25
     - datasheet, offset, ff_hot
   * - 4 x offset sigma
     - 2.28
     - 2.53
     - CI, offset, tt
   * - gain error over 0.5 V
     - 0.35
     - 0.75
     - CI, closed_loop, ss_hot (full) and ff_hot (LP)
   * - divider ratio sigma at 1.35 V
     - 1.01
     - 1.00
     - CI, gain_sigma, tt
   * - settling
     - 1.00
     - 1.00
     - CI, settle, ff_hot (full), and datasheet, settle, ss_hot (LP)
   * - ADC switch
     - 0.52
     - 0.52
     - datasheet, function, ff_hot
   * - noise, rms
     - 0.14
     - 0.13
     - datasheet, noise_density, ff_hot
   * - total
     - 5.72
     - 6.18
     -

The terms are found like this:

- Offset is measured with OUT at 0.85 V, where the error at the capacitor is 4 x offset because the divider's four units are equal.
- So the gain term only counts the 0.5 V from 0.85 V to either end of the output range, as 0.5 V x (1 - G/4) with G the closed-loop gain at 1 kHz.
- The divider's ratio mismatch is a gain error of its own, which the offset bench does not see because it reads V(INP) - V(INN). Its term is the sigma of the closed-loop gain at 1 kHz over the 30 fixed-seed mismatch samples at tt (row gain_sigma), with every leaf extracted, times the 337.5 mV input at the top of the range. That sigma is 0.0030 in both modes in the CI run. It read 0.0023 to 0.0025 in runs of the same divider before M7's, the LP units' and the VBP diode's fingers changed the set of devices under mismatch, and the kit's cards give 0.0024. With the earlier divider of two 1.41 um halves a unit the same row gave 0.0136, which would have been 4.6 mV here.
- Settling is taken as the settle row's whole 1 mV band. OUT is inside it 155.3 ns after a 0.5 V step in full mode (ff_hot), of 500 ns of tracking, and 506.1 ns after it in LP mode (ss_hot), of 2.5 us.
- The ADC switch's error is the held sample against OUT 5 ns before the track edge (the ``switch_mv`` figure of the function bench). The bottom switch opens 3 ns before that edge and fixes the charge, and at the edge itself the top switch's charge kicks OUT.
- Noise adds kT/C of the 2 pF at 85 C (49.7 uV) to the amplifier's output noise from ``.noise``, integrated from 10 Hz to the closed-loop -3 dB bandwidth (130.7 uV in full mode, 122.6 uV in LP mode, both at ff_hot). Noise above the -3 dB bandwidth is left out. For a single pole it would add a quarter to the amplifier's part.

The full-mode total is within 6 mV, and the LP total is 0.18 mV over it. The terms are each at their own worst corner and the random ones at one sigma, so the sum is a stack that no single part meets: the function row itself, which samples the whole chain at each corner, reads at most 0.74 mV in full mode and 1.09 mV in LP mode on nominal devices (CI). The systematic terms alone add to 2.29 mV in full mode and 2.52 mV in LP mode. The offset sigma sets the LP total: the 30-sample estimate of CI reads 0.632 mV in LP mode, and 300 samples of the same circuits with the VBP line at 20 uA gave 0.553 mV (``signoff sim signoff/parvane.toml offset --corner tt --samples 300 -j 2``), with which the LP total is 5.86 mV and the full-mode total 5.45 mV (0.501 mV).

The random terms set the margin. Counted at three sigma, with the divider and noise at three sigma too, the totals are 12.58 mV in full mode and 13.50 mV in LP mode, over the limit. A system that needs the 6 mV on nearly every part must trim the offset or calibrate it out at system level. With the offset taken out, the rest at three sigma adds to 5.74 mV in full mode and 5.91 mV in LP mode, within 6 mV, most of it the divider's three sigma.

The budget takes the 30-sample sigma of CI, and a sample of 30 moves with its draws. With the core alone extracted and the other leaves from their schematics, CI gave 0.647 mV in full mode and 0.724 mV in LP mode, with every leaf extracted before the shutdown devices were added 0.553 and 0.587 mV, and now 0.569 and 0.632 mV. Every change to the set of devices under mismatch changes the draws. The 300-sample run above gives a sigma of 0.501 mV in full mode and 0.553 mV in LP mode, with means of 0.039 and 0.014 mV. The same command with the core alone extracted had given 0.513 and 0.563 mV.

Behavioural model
-----------------

``model/parvane_amp.va`` (Verilog-A for OpenVAF) stands in for the core and its bias in system simulations. Each mode has its own two poles, a tanh slew limit, offset, and white and flicker noise at the input, and the LP pin's level chooses between the two parameter sets through a smooth function. EN reaches it through a smooth weight that follows the pin through a first-order lag, and the slew current and the output's drive scale with that weight, so a system simulation can duty-cycle the model. The model bench fits it to the transistors at each corner, with all four leaves extracted, and then compares the two closed loops. The notes titled Amplifier model give the equations, the fit and every figure. The table gives the fitted parameters at tt and the agreement over the five corners, from the model bench of ``signoff run signoff/parvane.toml --only spec`` on the design as it stands, with every leaf extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (model)
     - Full mode
     - LP mode
   * - closed-loop -3 dB bandwidth, model against transistors, worst corner
     - 2.9% high (ff_cold)
     - 1.1% high (ff_cold)
   * - open-loop gain a0 at tt
     - 76.6 dB
     - 70.2 dB
   * - gm1 at tt (cc 5.5 and 4 pF)
     - 0.720 mS
     - 0.194 mS
   * - second pole p2 at tt
     - 25.4 MHz
     - 13.5 MHz
   * - tail capacitance ctail and mirror pole fmirror at tt
     - 2.52 pF, 3.66 MHz
     - 1.04 pF, 2.22 MHz
   * - slew current islew at tt
     - 91.2 uA
     - 19.8 uA
   * - white noise at tt, without the divider
     - 7.41 nV/rtHz
     - 16.13 nV/rtHz
   * - EN lag's time constant tau at tt
     - 3.87 us
     - 4.00 us
   * - slew rate on the settle step, model against transistors, all corners
     - within 1.3%
     - within 0.7%
   * - settling time of the 0.6 to 1.1 V step, model against transistors
     - 3% to 91% slow
     - 18% to 27% slow
   * - wake-up time from EN's edge, model against transistors, all corners
     - within 0.3%
     - within 0.3%

The model matches the loop's crossover within 0.06% and its phase margin within 0.14 degrees. Its settling to 1 mV is slower than the transistors', up to twice at ss_hot in full mode, so settling figures must come from the transistors. It holds no output swing limit, no supply current and no supply dependence, so it must not be used for start-up, headroom, shutdown current or supply rejection. Its wake-up matches the transistors' time to the 1 mV band, not the shape of the waveform, and its OUT falls about twice as fast as theirs after EN falls (Amplifier model, Shutdown and wake-up).

Linearity
---------

A coherent full-scale sine (0.96 V pp at OUT) drives the whole circuit, with all four leaves extracted, and the ADC's bottom-plate sampling takes 256 samples at 1 MS/s in full mode or 200 kS/s in LP mode. The figures come from the runs of ``make linearity``: full mode at the five corners at 50.8, 199.2 and 394.5 kHz (``signoff sim signoff/parvane.toml linearity --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=0 --at fin_k=13,51,101``), LP mode at the five corners at 78.9 kHz (``--at lp=1 --at fin_k=101``), and full mode at 394.5 kHz at the eleven crossings (``sweeps/crossings.toml``). "OUT" is the driver read 5 ns before each sampling edge, and "held" is what the sampling capacitor keeps. The transient holds no noise, so SNDR is distortion and the simulator's floor. SNDR and SFDR are in dB, THD in dBc. Full mode:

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
     - 83.8
     - -83.8
     - 84.6
     - 74.4
     - -74.6
     - 75.1
   * - tt
     - 199.2 kHz
     - 76.0
     - -76.0
     - 77.3
     - 65.3
     - -65.4
     - 65.9
   * - tt
     - 394.5 kHz
     - 69.3
     - -69.3
     - 70.0
     - 59.3
     - -59.4
     - 59.8
   * - ss_cold
     - 50.8 kHz
     - 80.0
     - -80.0
     - 80.6
     - 68.1
     - -68.6
     - 71.4
   * - ss_cold
     - 199.2 kHz
     - 69.0
     - -69.0
     - 69.6
     - 56.9
     - -57.4
     - 61.0
   * - ss_cold
     - 394.5 kHz
     - 62.7
     - -62.7
     - 63.1
     - 50.9
     - -51.4
     - 54.9
   * - ss_hot
     - 50.8 kHz
     - 77.7
     - -77.7
     - 79.9
     - 71.1
     - -71.2
     - 72.5
   * - ss_hot
     - 199.2 kHz
     - 69.5
     - -69.5
     - 72.4
     - 61.7
     - -61.9
     - 63.2
   * - ss_hot
     - 394.5 kHz
     - 63.5
     - -63.5
     - 66.4
     - 55.7
     - -55.9
     - 57.1
   * - ff_cold
     - 50.8 kHz
     - 87.4
     - -87.4
     - 87.8
     - 76.0
     - -77.9
     - 79.6
   * - ff_cold
     - 199.2 kHz
     - 78.7
     - -78.7
     - 79.3
     - 70.4
     - -70.8
     - 71.7
   * - ff_cold
     - 394.5 kHz
     - 71.9
     - -71.9
     - 72.2
     - 65.0
     - -65.2
     - 65.7
   * - ff_hot
     - 50.8 kHz
     - 80.0
     - -80.0
     - 80.9
     - 72.2
     - -72.4
     - 73.9
   * - ff_hot
     - 199.2 kHz
     - 74.9
     - -75.0
     - 77.6
     - 69.4
     - -69.5
     - 71.5
   * - ff_hot
     - 394.5 kHz
     - 69.3
     - -69.3
     - 71.6
     - 64.9
     - -64.9
     - 66.8

In LP mode at 78.9 kHz, SNDR at OUT is 64.7 dB at tt, 62.4 dB at ss_cold, 63.6 dB at ss_hot, 65.5 dB at ff_cold and 65.8 dB at ff_hot, and of the held samples 62.5, 59.5, 61.2, 64.4 and 64.4 dB.

At 394.5 kHz in full mode, SNDR at OUT reaches 64 dB, the aim at every corner, at tt (69.3 dB), ff_cold (71.9 dB) and ff_hot (69.3 dB), and misses it at ss_cold (62.7 dB) and ss_hot (63.5 dB), which still meet the 62 dB of the ``sndr_out`` row (CI). At the eleven crossings it reads 62.2 dB (fn_sp_cold_1v62) to 71.8 dB (sn_fp_cold_1v98). With the driver's own noise counted, SNDR at OUT falls below 62 dB at ss_cold, ss_hot and fn_sp_cold_1v62 in full mode, and at ss_cold and ss_hot in LP mode, so at those corners the driver alone does not hold the 62 dB of a 10-bit converter. No bench of the project makes that count. Cold, the second harmonic leads, from the tail's current changing as its drain follows the input. Hot at 1.62 V, the third harmonic rises to meet it, from the load M7 near its knee as OUT reaches 1.35 V (Design failures, Linearity at the hot corners). In LP mode the second harmonic sets every figure, and its cause has not been traced. In full mode the held samples lose 4.4 to 11.8 dB against OUT at 394.5 kHz, at tt and the slow corners mostly in the ADC's own sampling switch: a second ADC model fed by an ideal gain of 4 reaches 61.9 dB at tt, 51.7 dB at ss_cold and 56.7 dB at ss_hot. The Linearity notes give the harmonics, the crossings and the runs behind this section.

Curves
------

Every curve is at tt, with all four leaves extracted, in both modes (full mode in blue, LP mode in orange), and is drawn by ``make plots`` on the present circuits.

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

   SNDR at OUT at the sampling instant from a noiseless transient, so distortion only, against input frequency in full mode, one line a corner: tt (blue), ss_cold (orange), ss_hot (red), ff_cold (green) and ff_hot (purple), with the ``sndr_out`` row's 62 dB in grey (bench linearity, all four leaves extracted). Generated by ``make linearity``.

Layout
------

Parvane is delivered as one macro, ``parvane``, of 200 by 180 um (36,000 um2, the ``parvane.area_um2`` figure of ``signoff run signoff/parvane_macro.toml``). It holds the four leaves, the two supply rings and the wiring between the leaves, and the core parvane_ota takes 156 by 134 um of it. The macro and every leaf are clean in DRC (KLayout's deck and Magic's full rules) and match their schematics in LVS. Each leaf and the macro are extracted in a configuration of their own. The function row also runs on one extraction of the whole macro, wiring between the leaves included, and is met at all five corners in both modes (``signoff run signoff/parvane_macro.toml``). Layout has the floorplan of the macro and of each leaf, and each net's wiring.

.. figure:: macro.png

   The macro. Generated from its GDS by ``make layout-plot``.

.. figure:: layout.png

   The drawn core. Generated from the core's GDS by ``make layout-plot``.
