Design review
=============

The plan was reviewed before any design work by readers who had no part in it and had only the specification and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, budgets, CPU time) and reported the faults they could show. A second reading of the plan added two more cases (S1 and S2). The table keeps each finding with its failing case, what we did about it, and the bench or row that covers it now. The rows named here are in ``signoff/parvane.toml``, except the operating-point rows, which are in ``signoff/parvane_headroom.toml``. The figures they report are in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold and 1.62 V, a pfet_01v8 root with a resistor-biased cascode in the pin's path leaves IREF at 0.05 to 0.20 V, below the sink's 0.3 V. An ideal sink would hide it.
     - serious
     - The pin sees a plain pfet_01v8_lvt root, the cascode gate comes from its own branch, and every bench sinks IREF with a kit NMOS mirror.
     - Row ``reference_compliance`` (headroom bench, V(IREF) of 0.3 V or more at every corner) and ``bench_iref`` in every deck.
   * - R2
     - At ss_cold, 1.62 V and 337.5 mV in, a 2 um pair leaves the tail 0.04 V.
     - serious
     - Pair at L = 1 um and W/L 300 a side, M5 in lvt without a cascode. That left M5 26 mV over its model Vdsat, and four single moves did not reach 50 mV. M5 now has a bias line of its own at a third of the unit density and L = 2.5 (see M2), and keeps 76 mV at ss_cold.
     - Row ``tail_headroom`` in ``signoff/parvane_headroom.toml``, ``make crossings``, and the function rows, whose sequence starts at both ends of the input range.
   * - R3
     - At tt, full mode, 100 kHz, an L = 2 um mirror alone gives 24 nV/rtHz, because the kit's NMOS flicker current depends on I and L and not on W.
     - serious
     - L = 8 um mirror, and nfet_01v8_lvt, whose flicker coefficients are lower. The larger mirror capacitance is counted in the phase margin of both modes.
     - The device bench (see Device characterisation), row ``noise_full`` at every corner and ``phase_margin`` in both modes.
   * - R4
     - n1 sits at 0.7 to 0.85 V, where a minimum regular transmission gate is off at ss_cold, and a switch of tens of kilohms makes Cb a slow doublet.
     - serious
     - NMOS-only nfet_01v8_lvt switches, sized for a tenth of the resistance they add to at ss_cold. The lvt mirror and M6 keep n1 low enough for them.
     - Rows ``rz_switch`` and ``cb_switch`` (headroom bench), ``settle_full`` and ``phase_margin`` at ss_cold.
   * - R5
     - M6 at the wrong current density leaves n1 0.18 to 0.23 V away from VGS3, which with the gain error gives 7 mV at the ADC against 6.
     - serious
     - M6 is sized so that VGS6 equals VGS3 at 0.85 V out in full mode (2.4 mV apart at tt), and the function error is budgeted.
     - Rows ``function_typical`` and ``function`` in both modes, the offset bench's samples (their mean is the systematic part), and the device bench's ``vgs_match_mv``.
   * - R6
     - At 85 C with fast PMOS and slow NMOS, VGS3 near 0.9 V against VSG1 near 0.87 V takes the INN-side device out of saturation at 87.5 mV in.
     - serious
     - The lvt mirror lowers VGS3 by about 0.1 V.
     - Row ``pair_headroom`` (VSD less 5 UT at 87.5 mV in) at every corner and at the crossings, where slow NMOS with fast PMOS at 85 C gives the least, 102 mV.
   * - R7
     - A minimum regular transmission gate as the ADC's switch conducts nothing between 0.7 and 1.0 V at ss_cold.
     - serious
     - The ADC's switch is modelled as an lvt transmission gate, sized to stay under 2 kOhm over 0.35 to 1.35 V.
     - Row ``adc_switch`` (headroom bench) at every corner.
   * - R8
     - The pfet cards cap gm/Id near 17 at 27 C and 15 at 85 C, so gm1 is 0.60 mS at ss_hot and the crossover falls below 5 MHz.
     - serious
     - Budgets re-based on those gm/Id values with a 100 uA tail.
     - The device bench's gm/Id, rows ``settle_full`` and ``bandwidth_low`` at ss_hot.
   * - R9
     - M6 carries I7 less the divider current, so LP gm6 is 0.8 to 1.2 mS and the second stage gives only 21 to 28 dB.
     - minor
     - Rz in LP mode raised to 1.9 kOhm, and the first stage gives the rest.
     - Rows ``gain`` and ``phase_margin`` at lp = 1, with ff_hot setting the gain.
   * - R10
     - The divider draws 81 uA at ff_cold and 1.35 V, which leaves LP mode 39 uA for slewing.
     - minor
     - None needed. The LP tracking time is 2.5 us.
     - Row ``function`` at ff_cold, lp = 1.
   * - R11
     - In LP mode gm3/gm1 rises, so LP noise is above the first estimate.
     - minor
     - None needed, the figure stays under the stretch limit.
     - Stretch row ``noise_low``.
   * - R12
     - Parked at a rail, Cb pulls n1 to 0.1 to 0.2 V when LP returns to full mode.
     - minor
     - Cb's inner node is parked at VPARK, an lvt NMOS diode at M6's current density, and Cb is counted in CL in LP mode.
     - Row ``mode_recovery`` (mode-change bench, both directions).
   * - R13
     - With one cascode for one or four root units, the LP root sits at its Vdsat.
     - minor
     - Each switched root unit has its own cascode, switched with it.
     - Stretch row ``power_low``.
   * - R14
     - The file parameters_fet_fs.spice raises the NMOS threshold and lowers the PMOS one, against its name.
     - minor
     - Crossings are chosen by their parameters, not by the file name.
     - The crossing runs (``make crossings``), whose corners are named by their shifts after checking the file each deck loads.
   * - S1
     - Gain, settling, LP bandwidth and phase margin must hold on extracted transistors, but the only configuration that holds them is of kind models and simulates the schematic. Wiring on the mirror gate, n1 and INN could take 57 degrees on the schematic to 53 after extraction and still pass.
     - serious
     - The core is drawn, and ``signoff/parvane.toml`` gives parvane_ota its layout, so every locked row runs with the extracted core at all five corners. ``signoff/parvane_ota.toml`` (kind analog) holds the core's DRC, LVS and its own phase-margin row.
     - Rows ``gain``, ``settle_full``, ``bandwidth_low`` and ``phase_margin`` in ``signoff/parvane.toml``, and ``signoff/parvane_ota.toml``.
   * - S2
     - Sixteen uniform random levels miss the top 50 mV of the output range with a 44% chance, and the bottom one likewise, so the function row need not reach either end.
     - serious
     - The function sequence starts with 87.5, 337.5 and 87.5 mV in both modes at every corner, then goes on with the seeded levels. That also gives a full-scale step each way.
     - Rows ``function_typical``, ``function`` and ``function_samples``.

Drawing and model plan
----------------------

Before the core was drawn, the layout, model, testbench and corner parts of the plan were read again by a reviewer who had no part in them, together with the netlists, testbenches and configuration then on hand, hunting faults between the parts. Two more findings (L9 and L10) come from reading the waveforms of that tree and from runs of it at the crossings. L3 to L7 are rules for the model, which followed, and Amplifier model describes how it meets them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Once parvane_ota has its layout, the headroom bench still reads M5, M7 and the three switches by ``@m``. The extraction renumbers them, ngspice stops at the missing vector, and eight rows of our own are void.
     - serious
     - The operating-point rules moved to ``signoff/parvane_headroom.toml``, which keeps every block's schematic. A C-only extraction does not move an operating point.
     - The test command, which runs every configuration in signoff/ whole.
   * - L2
     - After the layout lands, ``make all`` builds neither the layout nor the model, and the test command runs one configuration, so every row that points at the GDS fails and the drawn core's DRC, LVS and own row gate nothing.
     - serious
     - ``make all`` draws the core and compiles the model, ``.ci/setup`` checks Magic, Netgen, KLayout and OpenVAF, and the test command runs every configuration in signoff/ and prints each verdict.
     - ``.ci/run`` on a clean clone.
   * - L3
     - The model bench writes its own decks, where signoff drops nothing. A deck that includes ``$SIGNOFF_NETLIST`` and the leaf files holds parvane_ota twice, extracted and schematic.
     - serious
     - The plain decks reach the leaves through one file, ``benches/leaves.spice``. The model bench builds its decks from them with that include replaced by ``$SIGNOFF_NETLIST`` and the top level (``circuits/parvane.spice``, or ``model/parvane.spice`` for the model), so each cell is defined once.
     - The ``model`` bench at every corner in both modes.
   * - L4
     - The model's output resistance (9 to 31 kOhm in LP mode) with the bench's 2 pF load adds a pole at 1.5 to 5 MHz near the LP crossover, and the model's bandwidth rises 7 to 38%.
     - serious
     - The model drives OUT through 5 Ohm, and its second pole is fitted on its own run of the loop bench, with the bench's load.
     - Row ``model_bandwidth`` at every corner in both modes.
   * - L5
     - The noise bench's figure holds the divider's noise. Fitted as the model's input noise and closed again with the noisy divider, it reads 21% high.
     - serious
     - The model bench runs the model's noise deck with the model's own noise at zero, which gives the divider's noise at the corner, and subtracts it before the fit.
     - The ``model`` bench's ``en_model_nv`` against ``en_nv``, and the tests of ``fit::noise_less``.
   * - L6
     - A signed bandwidth error meets a lone maximum by being negative.
     - minor
     - ``bw_error_pct`` is the magnitude.
     - Row ``model_bandwidth`` and the tests of ``fit::error_pct``.
   * - L7
     - The settle bench's 125 mV input step reaches only tanh(0.94 to 1.06) of the slew limit, so Islew read from the slew rate is 21 to 26% low.
     - minor
     - Islew is solved through the tanh by bisection, then corrected by the model's own run of the settle bench.
     - The ``model`` bench's ``slew_model_vus`` against ``slew_vus``, and the tests of ``fit::slew_current``.
   * - L8
     - Once the core is drawn, its schematic is only compared, so a circuit fault planted in ``circuits/ota.spice`` moves no figure.
     - minor
     - The circuit faults are in blocks simulated from their schematic: the divider (``divider_unit_width``, the bottom unit's segments drawn on the 2.85 um cell) and the bias (``bias_root_unit``, the fourth root unit left out, which moves the model's fitted slew current in LP mode). The layout fault is in ``layout/ota.tcl`` (``mirror_diode_strap``).
     - Rows ``closed_loop_gain`` and ``slew_current_low`` in ``signoff/parvane.toml`` catch the circuit faults, LVS in ``signoff/parvane_ota.toml`` the layout fault.
   * - L9
     - The start-up bench ramped supply and reference over 10 us and read 0 us in every run, at every corner, temperature and supply.
     - serious
     - VDD ramps in 1 us, with the reference on time and 2 us late, in both modes. The figure is the worse time from the end of the ramp, and a figure of exactly 0 is refused.
     - Row ``startup`` at every corner in both modes, and the crossings.
   * - L10
     - At fast NMOS, slow PMOS, 1.62 V and -20 C with 337.5 mV in, M5 keeps 4.4 mV over its Vdsat against the row's 50 mV. Every locked row still holds there.
     - serious
     - M5 on a line of its own, VBT, at a third of the unit density and L = 2.5 (see M2). It keeps 52.3 mV at that crossing and 76 mV at ss_cold. The four earlier single moves are in the failure notes.
     - Row ``tail_headroom`` in ``signoff/parvane_headroom.toml`` at the five corners, and ``make crossings`` at the crossings.

The third reading covered the plan for the drawn macro, the shutdown pin and the repair of the bias line, before any leaf beyond the core was drawn. It found seven more cases. M2 belonged to the repair of the bias line, M1, M3, M4, M5 and M7 to drawing the other leaves and the macro, and M6 to the shutdown pin. All seven are done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Once the bias and the divider are drawn, ``bias_root_unit.patch`` and ``divider_unit_width.patch`` still edit only their schematics. The runs simulate the extractions of the unchanged scripts, so both faults are missed, or LVS refuses the mismatch and the run is void.
     - serious
     - Done. Each circuit fault carries the same slip in the schematic and in the leaf's script, with ``build = "make -B layout"``: the root unit r3 left out of ``circuits/bias.spice`` and drawn as a dummy in ``layout/bias.tcl``, and R4's twelve segments on the 2.85 um cell at the 5.73 um cell's length in ``circuits/divider.spice`` and ``layout/divider.tcl``. Each planted copy passes LVS.
     - The faults check of ``signoff/parvane.toml`` with every leaf extracted: slew_current_low reads up to 31.5 uA (ff_cold, outside the window at three of the five corners) under ``bias_root_unit``, and closed_loop_gain 2.49 to 2.50 under ``divider_unit_width``. The shutdown pin's fault follows the same rule: ``shutdown_pullup_pin`` moves the pull-up xur's drain from ref to the IREF pin in ``circuits/bias.spice`` and ``layout/bias.tcl``, passes LVS, and shutdown_current reads 10.4 to 11.9 uA under it.
   * - M2
     - M5 needed 23 mV more at ss_cold and 46 mV more at the crossing. On VBP, which M5 shared with the root and M7, density alone needed 1.9 to 3.6 times the lvt width on VBP, which no longer fits the macro and multiplies VBP's charge. A held-out run showed the drawn core losing 8.2 dB of SNDR at 394.5 kHz through OUT's coupling into VBP.
     - serious
     - Done before any other leaf is drawn. M5 has its own line VBT at a third of the unit density and L = 2.5, fed from the root through a long NMOS mirror, and M7 has its own diode on VBP, fed one way by the same mirror. M7 ran at twice the unit density to leave room for M5 in the core, which grew from 139 to 156 um wide. M7 has since gone back to the unit density under the MIM array (see N7). VBP's gate capacitance falls from 16.7 to 8.6 pF at tt (model operating point), and VBT's 14.6 pF are charged by 30 uA.
     - Row ``tail_headroom`` (met at the five corners), ``make crossings`` (52.3 mV at the fast-NMOS, slow-PMOS crossing), ``make linearity`` with every leaf extracted (69.3 dB at tt and 62.1 dB at ss_cold at 394.5 kHz), the phase margin at ff_cold and the core's ``parvane_ota.area_um2`` in CI.
   * - M3
     - With the divider's bottom unit second or third in one row, a linear gradient leaves two thirds of a unit's gradient in the 3R:R ratio.
     - minor
     - Done. Each unit is split into two halves, drawn in one row D 4b 3b 2b 1b 1a 2a 3a 4a D, so every unit is symmetric about the row's centre. The schematic lists the halves, because LVS compares the summed length of series resistors.
     - Row ``closed_loop_gain`` on the extracted divider, in ``signoff/parvane_divider.toml`` and ``signoff/parvane.toml``.
   * - M4
     - A divider drawn at twice R4's length still meets the divider's locked noise row at ss_hot, and LVS does not compare resistor bodies.
     - minor
     - Done. ``signoff/parvane_divider.toml`` carries our own ``closed_loop_gain`` beside its locked noise_full row.
     - That row on the extracted divider at tt, ss_hot and ff_cold in both modes, and the ``divider_unit_width`` fault, which it catches in ``signoff/parvane.toml``.
   * - M5
     - The macro's function row was planned at four corners without ff_cold, where the phase margin is least, and the loop bench never places the top.
     - minor
     - Done. ``signoff/parvane_macro.toml`` runs function on one extraction of the whole macro at all five corners in both modes, and the layout notes report the wiring outside the leaves: 7.9 fF on FB against 30 and 11.5 fF on OUT against 150 (27.7 and 14.7 fF outside the core, the divider included).
     - The macro's function row at ff_cold, and the table of wiring outside the leaves in the layout notes.
   * - M6
     - At ss_cold the IREF pin sits at 0.86 V, below the PMOS threshold, so a PMOS or transmission-gate series switch for the shutdown pin is off there.
     - minor
     - Done. The series switch is an nfet_01v8_lvt of W/L 10/0.5 on EN, with the root's gates on its inner side. It drops 21 mV at ss_cold, where the pin now sits at 0.84 V, and at tt it runs as a follower and holds the pin at 1.10 V.
     - Row ``reference_compliance`` in ``signoff/parvane_headroom.toml`` (0.84 V at ss_cold against 0.3), and the rows ``shutdown_current`` and ``wake`` in ``signoff/parvane.toml``.
   * - M7
     - The four new locked files stand in the lock before their configurations, and a configuration whose cell has no layout ends in SIGNOFF FAIL.
     - minor
     - Done. The locked files were copied in first, and each configuration's row stood in signoff/pending until its leaf was drawn. All four configurations now exist and their rows have left the list.
     - The lock check of each configuration in CI.

The same reading checked the shutdown pin's budgets by hand, and the built pin bears them out. It put the leakage with EN low at about 0.6 uA at ff_hot (M7 0.44, M5 0.09 and the rest 0.05 uA) and about 1 nA at tt. The shutdown bench reads 1.00 uA at ff_hot and 0.020 uA at tt (CI, extracted), within the rows' 5 and 1 uA, and 2.9 uA at the slow-NMOS, fast-PMOS crossing at 85 C and 1.98 V, which the reading did not work through. It took the late-reference start-up (2.5 to 2.9 us) as a conservative estimate of the wake-up, and the wake bench reads 1.49 us at its worst (ss_cold, LP mode).

A fourth reading covered the plan for linearity at every corner and for the chopped mode, with the landed netlists, benches, CI figures and the kit's model cards, before either was built. The reader ran no simulation. It found seven cases. N4 and N7 belong to linearity at every corner and are done. N1, N2, N3, N5 and N6 belong to the chopped mode, which is not built yet, and stand here as the rules it is to be built by. signoff/pending lists the chopped mode under the key ``chopped``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Ref
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - At tt in full mode the closed loop has about 7 MHz of bandwidth ahead of the sampler, so all of the driver's white noise folds into the codes' 0 to 500 kHz, about 59 nV/rtHz at the input with kT/C. A continuous-time estimate of a chopped noise (white floor and unchopped flicker) gives 15 to 18 and would pass a bound of 40.
     - serious
     - Rule for the chopped mode: chop_noise is what the codes hold near DC, the output spectrum without the chopped devices' flicker, integrated to ten times the bandwidth, with kT/C, folded into 500 kHz and referred to the input, bounded at 80 nV/rtHz, with the continuous-time figure printed beside it.
     - The chop_noise row, when the chopped mode is built.
   * - N2
     - The pair device on INP has its drain on n1 in both phases, so the systematic part of the offset keeps its sign through the chopped average. The model bench's nominal offsets reach 0.105 mV at ff_hot in full mode, where a sigma taken at tt would pass whatever that floor is.
     - serious
     - Rule for the chopped mode: a row of our own on the chopped average with nominal devices at every corner in both modes, chop_offset_nominal, at most 100 uV.
     - That row, when the chopped mode is built.
   * - N3
     - The model's fitted offset is that systematic part. Flipped by PH, two model samples would average to zero where the transistors give two equal samples.
     - serious
     - Rule for the chopped mode: the fitted offset stays unflipped, and a second offset term, zero in the fit and set by the user for a mismatch draw, follows the PH weight.
     - The model bench's chopped function beside the transistors', when the chopped mode is built.
   * - N4
     - The divider's units were two halves of res_high_po_1p41 at 9.52 um. On the kit's mismatch cards a unit matched to about 0.49%, which gives the gain a sigma of about 0.017, outside closed_loop_gain's 3.99 to 4.01 for most parts and more than the amplifier's offset at the ADC. The function and gain rows ran on nominal devices.
     - serious
     - Done. The divider is now 21 equal res_high_po_5p73 segments of 27.79 um: R1 to R3 three in series each, and R4 two strings of six in parallel, so every unit stays 4.95 kOhm. The gain is three times as sensitive to R4 as to each upper unit, so R4 has four times their area. On the kit's cards a segment matches to 0.18%, the upper units to 0.11% and R4 to 0.05%, which gives the gain a sigma of 0.0024. The row of 23 columns, dummies included, fills the macro's bottom strip. Its bodies' capacitance to the substrate puts the tap's pole near 0.22 GHz, and the full-mode phase margin at ff_cold fell from 69.1 to 67.5 degrees.
     - Row ``gain_sigma`` in ``signoff/parvane.toml`` (30 mismatch samples at tt in both modes, at most 0.004), the divider's term in the datasheet's error budget, and the ``divider_unit_width`` fault. The run at tt (``signoff run signoff/parvane.toml``, extracted leaves) gives 0.0023 in both modes, where the old divider gave 0.0136. The error budget's divider term is 0.79 mV at 1.35 V out.
   * - N5
     - Every leaf is extracted in ``signoff/parvane.toml`` and Magic renumbers the core's devices, so a chop_noise deck that names the pair and mirror devices finds no noise vectors.
     - serious
     - Rule for the chopped mode: the row runs in a schematic configuration, or a command bench finds the devices by the nets they join.
     - The chop_noise row at every corner, when the chopped mode is built.
   * - N6
     - The output chopper's switches carry no DC, only signal current, but were sized for a 10 mV drop.
     - minor
     - Rule for the chopped mode: their size is set by the mirror pole (Ron well under 1/gm3, about 1.6 kOhm) and by their charge on n1.
     - phase_margin and chop_function, when the chopped mode is built.
   * - N7
     - The plan's table of hot-corner SNDR had the two mixed crossings' names swapped, so the hot figures seemed not to follow the load M7's margin.
     - minor
     - Done. With the names as the crossings have them, the one-change runs show the hot loss to be M7 near its knee at the top of the swing (an ideal M7 current gains 7.1 dB at ss_hot and 8.1 dB at sn_fp_hot_1v62, VBP held stiff 0.1 dB) and the cold loss to be the tail M5 (an ideal tail gains 11.8 dB at fn_sp_cold_1v62, M5 at twice its length 3.2 dB). M7 now runs at the unit density, 48 fingers of 40/2.
     - The diagnosis runs in the linearity notes (The hot corners and the cold tail), the ``sndr_out`` row at the five corners in CI, and ``make linearity`` at the crossings.
