Design failures
===============

Each failure met while designing Parvane, with its cause and the fix. Figures come from ``signoff sim`` on the schematic at the corner named.

Bias units too short for the load
---------------------------------

The first bias unit was a pfet_01v8_lvt of W/L 20/1. At tt, M7 (48 units) carried 568 uA instead of 480 uA, because its VSD of 0.95 V is far from the root's 0.27 V, and its gds of 86 uS held the second stage to 25.5 dB. We moved every unit (root, replica, M5 and M7) to W/L 40/2 at the same density. M7 then gives 38 uS, and the open-loop gain at tt rose from 71 to 77 dB in full mode.

A device wider than the model's bins
------------------------------------

M7 as one 1920 um finger stopped ngspice with "could not find a valid modelname", because no bin of the kit's lvt PMOS covers that width. M5 and M7 now use ``nf`` (10 and 48 fingers of 40 um).

Systematic offset from M6
-------------------------

With M6 at W/L 40/1, n1 sat 73 mV above d1 at tt in full mode, so the first stage was unbalanced. M6 is now 64/1, which brings the two within 2.4 mV.

Compensation switches off at ss_cold
------------------------------------

With a regular-VT mirror and M6, n1 sat near 0.9 V at ss_cold, and the Rz_a short and the Cb switch (nfet_01v8_lvt, 40 and 15 um) measured 566 and 1535 Ohm against 55 and 147. We changed the mirror and M6 to nfet_01v8_lvt, which lowers n1 by about 0.1 V and also lowers the mirror's flicker noise, and widened the switches to 100 and 40 um, which gave 41 and 104 Ohm at ss_cold and 42 and 104 Ohm at ss_hot. The device bench then showed that those widths reach their limits with n1 only 30 mV above its resting level, so they went to 160 and 64 um. They now measure 26 and 64 Ohm at ss_hot, the worst corner.

Charge injection of the ADC's switch
------------------------------------

With top-plate sampling, the function bench read 3.4 mV at tt in full mode, nearly all of it charge from the sampling switch as it opened (-1.8 mV at 0.35 V out and +3.6 mV at 1.35 V, against 0.3 mV just before the edge). The switch also needed to grow by half to meet 2 kOhm at ss_cold, which would have raised that error in proportion. The ADC's input is now modelled with bottom-plate sampling, as a SAR does it: a small bottom switch opens 3 ns before the transmission gate, so the gate's charge leaves the held voltage alone. The worst function error is now under 1 mV at every corner in both modes.

Tail headroom at the top of the input range
-------------------------------------------

The plan asks M5 to keep its Vdsat plus 50 mV at ss_cold, 1.62 V and 337.5 mV in. The row ``tail_headroom`` still misses, and stays in signoff/pending. Three attempts were made:

1. Bias units of W/L 40/2 (M5 400/2): 25.6 mV, with 7.1% of the tail current lost against mid-range input. It reads 27 mV in the current circuit.
2. Units of W/L 64/2, which lower every unit's density: 44.4 mV and 6.0% lost, for 60% more bias area and 50 pF on VBP. Reverted.
3. Pair fingers at L = 0.5 um (W/L 150 each): 85.7 mV, but the open-loop gain fell to 62.5 dB at ff_hot in LP mode, below the 65 dB limit. L = 0.75 um gave 47.1 mV and 66.7 dB. Reverted.

A fourth run widened the pair fingers to 112 um at L = 1 um: 46.6 mV and 5.2% lost, but the phase margin fell from 68.7 to 63.9 degrees at ff_cold, because the wider pair loads the divider's tap. Reverted.

The pair's VSG of 1.13 V at ss_cold sets the limit, and the first stage's gain and the tap's pole give nothing to trade. The function row at ss_cold, whose sequence starts at 337.5 mV, reads 0.6 mV, so the lost current shows in no locked figure so far.

At the crossings the row misses once more, with 4.4 mV at fast NMOS, slow PMOS, -20 C and 1.62 V, where the pair's VSG is 27 mV above ss_cold's. The figures are in Crossings, under What the misses show.

The row is met since M5 has a line of its own (see Distortion through VBP). At a third of the unit density and L = 2.5, M5 keeps 76.2 mV at ss_cold and 52.5 mV at the fast-NMOS, slow-PMOS crossing at -20 C and 1.62 V, on the schematic (``signoff sim signoff/parvane_headroom.toml headroom --corner ss_cold`` and ``signoff sim sweeps/crossings.toml headroom --corner fn_sp_cold_1v62``). The four attempts above each moved one size against a shared line. The line of its own lets M5 run at its own density, which none of them could.

Blind start-up bench
--------------------

The first start-up bench ramped the supply and the reference together over 10 us and timed OUT from the end of the ramp. OUT followed the slow ramp and was within 1 mV of its final value before the ramp ended, so ``startup.start_us`` read 0 at every corner in both modes and showed nothing. The bench now ramps VDD in 1 us and holds two copies of the top level, each with its own reference sink and ADC load. One reference rises with the supply, and the other rises 2 us late (``bench_iref`` with ``delay=2u``). The LP pin follows the supply through its 1 kOhm. The figure is the worse of the two times from the end of the supply ramp until OUT stays within 1 mV, and ``post.tcl`` refuses a zero, because the late reference alone keeps OUT away from its final value past the ramp.

=========  ==  ==================  ==============  ========
corner     lp  reference together  reference late  start_us
=========  ==  ==================  ==============  ========
tt         0   0.64 us             2.61 us         2.61
tt         1   0.58 us             2.56 us         2.56
ss_cold    0   0.86 us             2.84 us         2.84
ss_cold    1   0.82 us             2.80 us         2.80
=========  ==  ==================  ==============  ========

In both cases OUT passes 0.1 V about 0.15 us after the reference reaches its full 10 uA and settles within 0.9 us of that instant, so the late case sets the figure. The waveforms at ss_cold come from ``make startup-plot``.

.. figure:: startup_ss_cold.png

   Start-up at ss_cold in full mode (left) and LP mode (right).

Drain wiring of a long pair finger
----------------------------------

The pair was first drawn as the schematic has it, one 75 um finger for each instance. Before any compensation wiring, d1 already carried 108.6 fF and n1 93.8 fF, about 47 fF of each from the long drain strips running beside the tail well. Each instance is now two 37.5 um fingers round a shared drain, which keeps the strip between its own gates. LVS merges the parallel fingers, and the kit uses the same model bin for both widths. d1 now carries 72.9 fF and n1 76.8 fF against 100.

Wiring on OUT
-------------

The extracted core puts 549.7 fF on OUT against a budget of 200 fF. 263 fF of it is the kit's extraction of each MIM unit's top-plate strap over its bottom plate, which the MIM model already counts, and most of the rest is M7's 48 drain columns. The crossover at ss_hot moved from 4.20 to 4.02 MHz and no row moved past its limit, so the budget stays missed and the layout notes give the breakdown.

Model bench
-----------

Three faults of the model and its bench showed on the way to the fits in Amplifier model. None of them was a miss of the model's row.

The model's inputs first drew no current. Tian's current injection then puts all of its current into the divider, ``iab`` is zero, and the loop bench stops on a division by zero. The model now holds the pair's gate capacitance between INP and INN (``cin``, 0.65 pF in full mode and 0.56 pF in LP mode, from the eight fingers a side at tt), which gives the injection a path and puts the tap's pole where the transistors have it.

The first LP settle runs of the model took up to 8 minutes, with 438,000 time points where 15,000 do. From t = 0 the step stayed near 2 ps on a circuit at rest. The capacitors were written as a factor that depends on the mode times ``ddt(V)``, and for that form OpenVAF makes the derivative an unknown of its own. Trapezoidal integration left those unknowns ringing from one time point to the next, and ngspice kept cutting the step. Written as ``ddt`` of the whole charge, the same runs take about 2 s.

At ss_hot and ss_cold in LP mode the first fit stopped with no slew current: the transistors' slew rate times Cc was 23.1 uA at ss_hot against gm1 vstep of 19.9 uA, which no tanh reaches. The output's steepest 2 ns came from its recovery after the kick that the input edge couples to OUT (6 mV down and back within 3 ns), not from slewing. The slew rate is now taken only once OUT has moved 10% of its step. It reads 3.19 V/us there, and every corner solves.

Timestep too small in long function records
-------------------------------------------

A 64-sample function record in full mode at tt on the extracted core stopped with "Timestep too small" at 24.5 us, at a falling edge of EARLY, and ngspice named the branch of the reset source ``vmid`` in ``bench_adc``. The same record ran through on the schematic core and with gear integration. The function bench ends at 19 us and never met it.

We made the 64-sample record with the level generator, whose second argument sets the number of levels (``tclsh benches/function_levels.tcl build/levels.spice 64`` keeps the bench's 19 levels and adds 45 seeded ones). A scratch copy of the deck included it, a scratch copy of ``signoff/parvane.toml`` listed that deck, and ``signoff sim`` ran it on the extracted core with the time written to 17 digits. The record ran through at tt and ss_cold in both modes, so the stall itself did not come back on this tree, but the steps that lead to it did.

We read the stall as follows, since it did not recur. ngspice lands a time point on every breakpoint. When a step ends a hair short of one, the next step covers only that gap, a fraction of a femtosecond, and the step then doubles back up over some 30 time points. At such a step a capacitor's companion conductance 2C/dt can turn the rounding of the node voltages into currents near 1 pA. ``vmid`` is the only ideal source in the bench that sits directly on a device and carries almost no current, so its branch has only the 1 pA absolute tolerance, and one failed iteration there cuts the step below the minimum. Whether a run ends short of an edge depends on its step history, which is why the schematic core and gear integration ran through. The extracted core is not at fault.

Two patterns in the bench gave these steps:

- The input's PWL corners were at k*per, the instant of the clocks' rising edges. The two sources compute that instant with different rounding, and beyond about 60 us the few ulps between the results exceed ngspice's breakpoint spacing (1e-19 s with the 1 ns maximum step), so both are kept. The 64-sample LP records (per = 5 us) took 20 steps under 1 fs at 270 us and 17 at 310 us at tt, three and two of them of zero length, and the same two stacks at ss_cold.
- Every clock edge lies on a whole nanosecond from k*per. After a corner the step restarts at 0.1 ns and doubles up to 0.8 ns before it reaches its 1 ns maximum, 1.5 ns in all, so a corner on a half nanosecond leads the 1 ns steps onto whole nanoseconds. A few hundred steps later the rounding leaves the run 1.7e-19 s short of EARLY's fall, the first edge after the long flat stretch. We met this when we first moved the PWL corners 0.5 ns later. The full-mode record then took such a step at seven EARLY edges at tt and five at ss_cold, 24.497 us among them.

The generator now starts each input edge 0.25 ns after the clock edge (corners at k*per + 0.25 ns and k*per + 2.25 ns), off the clock edges and off the half nanoseconds, with the reason beside it. No step of the four 64-sample records is then under 1 fs, and the shortest is 1.07 ps.

We also tried ``.option minbreak=10f``, which merges breakpoints closer than 10 fs. It removed the short steps, but since the 1 ns steps reach every clock edge within 10 fs, it dropped the edges themselves, and the run stepped over TRACK's 1 ns fall in a single step. In the 64-sample record at tt in full mode, held samples moved by up to 0.55 mV and switch_mv rose from 0.38 to 0.87 mV, so the option was not kept.

The function bench (``signoff sim signoff/parvane.toml function --corner tt,ss_cold --at lp=0,1``, extracted core as drawn before the repair of the bias line in the next section) before and after the change, in mV:

=======  ==  ===============  ==============  ================  ===============  =======
corner   lp  error_mv before  error_mv after  switch_mv before  switch_mv after  samples
=======  ==  ===============  ==============  ================  ===============  =======
tt       0   0.521496         0.521496        0.382814          0.382816         19
tt       1   0.896689         0.896689        0.384070          0.384069         19
ss_cold  0   0.632898         0.632898        0.253579          0.253579         19
ss_cold  1   0.931247         0.931247        0.246913          0.246913         19
=======  ==  ===============  ==============  ================  ===============  =======

The worst samples agree within 0.002 uV. Held samples that are not the worst moved by up to 46 uV (tt, full mode, the edge at 10.5 us), which is the simulator's own scatter in the charge held at the switch edges when the time points through them change. The linearity bench does not use the levels. Its run at tt, 394.5 kHz and full mode (``signoff sim signoff/parvane.toml linearity --corner tt --at lp=0 --at fin_k=101``) reads 58.8 dB of SNDR at OUT, as in Linearity, and its shortest step is 0.1 ps.

The stall was not reproduced, and the 64-sample record was run after the change only at tt and ss_cold. The first pattern is the one in Tool notes, under ngspice.

Distortion through VBP
----------------------

The drawn core cost the driver 8.2 dB of SNDR at 394.5 kHz against its schematic at tt (58.8 against 67.0 dB at OUT) and 5.2 dB at ss_cold, in its second harmonic, while the phase margin moved by less than 0.2 degrees. VBP fed the gates of both M5 and M7, and M7's drain columns put 104 fF between OUT and VBP, so VBP followed OUT. The tail current then moved in phase with the signal while the pair carried the loop's error voltage, and their product is a second harmonic. The one-change runs in Linearity, section Where the second harmonic came from, confirm it: with M5's gate held apart from VBP the extracted core reads 71.5 dB at tt.

M5 now has a line of its own, VBT, and VBP feeds M7 alone. Both lines are diodes fed one way by a long NMOS mirror from an extra root unit, so whatever OUT puts onto VBP stays there. In the drawn core M5's fingers sit at the left of the load array with their gate bars apart from M7's, and OUT's bands run over M7 only, which leaves 0.09 fF between OUT and VBT. At tt the extracted core now reads 68.8 dB at 394.5 kHz.

Three side effects were met on the way and mended:

- The first version took M5's line current from VPARK's short NMOS diode. VBT then sat 0.7 V above that diode and the tail carried 116 uA at tt instead of 106, which cost 1.6 degrees of phase margin at ff_cold. An extra root unit with a cascode like the root's and a mirror at L = 4 put the current back.
- With M5's line fed from VBP through the mirror, VBP's movement still reached the tail (VBT followed OUT by 0.11% against VBP's 0.14%, AC at 394.5 kHz, schematic), and SNDR at tt fell to 64.6 dB. M7 now has a diode of its own too, fed from the same mirror, and the filtered reference line VBR carries only the bias's units. VBT then follows OUT by 0.012%, from M5's own gate-drain capacitance.
- With both lines fed at 10 uA, LP toggles recovered in up to 1.1 us (mode_recovery, limit 1000 ns), because M5 and M7 settled at different rates, and the LP start-up took 4.4 us. The line currents became 30 uA for VBT and 20 uA for VBP, which in that state settled both lines in 20 to 35 ns. VBP's has since gone to 40 uA (see Mode recovery with M7 at the unit density). mode_recovery reads 488 ns at worst and the start-up 2.91 us, against 831 ns and 2.93 us before the change.

Linearity at ss_cold
--------------------

At ss_cold the target is 62 dB of SNDR at OUT at 394.5 kHz on the extracted core. With an ideal tail current the repaired core reaches 72.4 dB there, so what is left is M5's own current changing as the tail node follows the input, near its knee at the top of the swing. Three attempts were made, each with ``signoff sim signoff/parvane.toml linearity --corner tt,ss_cold --at lp=0 --at fin_k=101`` (``--schematic`` where noted):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - tt, SNDR at OUT (dB)
     - ss_cold, SNDR at OUT (dB)
   * - 1. M5 on VBT as 40 fingers of 40/2, M7 as 48 units (schematic)
     - 68.7
     - 61.7
   * - 2. as 1, with M7 as 24 units at twice the density (schematic, extracted)
     - 68.5, 67.1
     - 61.1, 60.4
   * - 3. as 2, with M5 at L = 2.5 (schematic, extracted)
     - 70.8, 68.8
     - 62.6, 61.8
   * - the design: as 3, with VBT's line current raised from 20 to 30 uA (extracted, ``make linearity``)
     - 69.3
     - 62.0

Attempt 2 halves M7's area so that M5's larger area fits the core's footprint, at the cost of load_headroom, which keeps 54 mV at ss_hot instead of 109. A shorter pair (L = 0.75 um at the same W/L, on top of attempt 2) gave 61.25 dB at ss_cold on the schematic, 0.2 dB for a smaller, noisier pair, and was not kept. The last line came with the start-up fix in Distortion through VBP, whose stiffer VBT took the extracted ss_cold figure from 61.8 to 62.03 dB. That met the target by 0.03 dB, which is no margin. With every leaf drawn and extracted the same run reads 62.06 dB. Each further decibel at ss_cold needs about a quarter more M5 area at the same density, or a longer M5 at a higher density, which the crossing's tail_headroom (52.5 mV against 50) does not leave room for.

Drawing the bias, the divider, the mode driver and the macro
------------------------------------------------------------

- The divider was first drawn as eight halves of 10.07 um against a schematic of four 20.14 um units. Netgen merges series resistors and then compares their summed length, and each half carries its own contact head of about 255 Ohm, so the halves were drawn at 9.52 um to keep 4.89 kOhm a unit. LVS then refused 19.04 against 20.14 um for R4. The schematic now lists the eight halves at 9.52 um, which is what the layout holds.
- In the bias, tap strips that overlapped at the corners of their rings erased the contacts beneath them (licon.2 and mcon.2 in Magic's rules). The strips of each ring now abut.
- Each cascode's well in the bias had a tap only above its 20 um finger, which left the finger's far end more than 15 um from a tap (LU.3). A second tap strip was added below each cascode.
- The first planted copy of the root-unit fault failed DRC and LVS, because the cascode's body contact had leaned on the root drain's metal1, which the fault turns into a dummy. Each cascode's tap now has its own metal1 to its source.
- A via2 landing in the bias's VBR stack was below the met3 minimum area, and now has its own pad.
- The macro's first LVS merged the LP pin with the mode driver's output. The top level named that output ``lp`` beside the pin ``LP``, and SPICE names are not case-sensitive, so in every earlier simulation the second inverter's output was the pin itself, driven through the bench's 1 kOhm, and LVS of the macro found one net where the layout had two. The outputs are now ``lp_gate`` and ``lpb_gate``. The leaves' own schematics had no such clash.
- The same LVS found VDD in two pieces, because the VDD pin's met3 stub stopped 1.5 um short of the ring's via. The stub now runs from the ring to the edge.

Drawing the shutdown devices
----------------------------

The first script for the bias's pull-ups kept each pull-up's x in an array named ``center``, a name that the root row's loop already uses for a plain variable. Magic stopped reading the script at that line and still exited with status 0. The leaf's rule in the Makefile only tested that ``build/gds/parvane_bias.gds`` existed, so ``make layout`` passed on the GDS of the run before, and ``signoff extract`` matched that older drawing. The array is now ``pullup_x``, and both layout rules delete their GDS (and the macro's rule its LEF) before Magic runs, so a script that stops short of its ``gds write`` fails the build.

Supply current ringing in the shutdown bench
--------------------------------------------

The first shutdown bench averaged ``i(vdd)`` over a transient with ngspice's default trapezoidal rule. Once every node had settled, the time step grew and the current alternated in sign from one point to the next by about 0.17 uA at tt, which is the rule's own ringing on a source that feeds only capacitance and nothing that moves. A leakage of 6.6 nA was buried under it, and a mean over a window taken at the wrong phase would have read it as 0.2 uA. The bench now sets ``.option method=gear``, under which the same run at tt reads a smooth 6.6 nA at 30 us on the schematic, and the figure is a mean over 27 us rather than a single point.

A model that held OUT after EN fell
-----------------------------------

The model's first EN weight followed the pin through one lag of time constant tau both ways, fitted to the wake bench (3.4 us at tt on the schematic). On EN's fall the output's drive decays with that same tau, and OUT only lets go once the weight is below rout over the divider's 19.6 kOhm, so in the shutdown deck built for the model OUT took 51 us in full mode and 58 us in LP mode to reach 1 mV of VSS at tt, where the transistors take about 1 us. The lag now falls with a time constant of its own, tau_off (20 ns), which follows the pull-ups that take the transistors' bias lines to VDD, and the model's OUT is within 1 mV of VSS 0.43 us after EN falls at tt. The wake fit sees only the rising lag, so its figures did not move.

Linearity at the hot corners
----------------------------

With M7 at twice the unit density, SNDR at OUT at 394.5 kHz in full mode read 61.0 dB at ss_hot and 60.3 dB at the slow-NMOS, fast-PMOS crossing at 85 C and 1.62 V, with h3 and h5 as large as h2 (extracted leaves, ``signoff sim signoff/parvane.toml linearity --corner ss_hot --at lp=0 --at fin_k=101``). The one-change runs in the linearity notes (The hot corners and the cold tail) put it on M7's own drain characteristic near its knee, where OUT reaches 1.35 V: an ideal M7 current gains 7.1 dB and VBP held stiff 0.1 dB. M7 is now 48 fingers of 40/2 at the unit density, drawn with the MIM array of Cc over it, and its diode on VBP has two fingers. The target at every CI corner is 64 dB, and ss_hot stays short of it. Three further attempts were made on top of that change, each at ss_hot on the schematic (``signoff sim signoff/parvane.toml linearity --corner ss_hot --at lp=0 --at fin_k=101 --schematic``), where the repaired core reads 64.5 dB against 61.7 before:

.. list-table::
   :header-rows: 1
   :widths: 55 15 30

   * - Attempt, on top of M7 at the unit density
     - ss_hot, SNDR at OUT (dB)
     - What it costs
   * - 1. M7 at L = 2.5 at the unit density, 60 fingers of 40/2.5
     - 64.8
     - a quarter more load-array area, which the macro does not have
   * - 2. M6 1.5 times as wide (96/1)
     - 65.6
     - n1 sits lower than d1, and the nominal offset moves by 0.2 mV at tt and 0.35 mV at ff_hot (offset bench, schematic)
   * - 3. as 2, with the mirror 1.5 times as wide (30/8), which puts n1 back level with d1
     - 64.9
     - the mirror pole falls, and the phase margin at ff_cold with it by 1.0 degrees in full mode and 1.8 in LP mode (loop bench, schematic)

None was kept. The schematic runs read about 1 dB above the extracted leaves at ss_hot, so none of them would have reached 64 dB on the drawn core by a clear margin, and each costs a row or area that the next step, the chopped mode, needs (its nominal offset floor in particular). The drawn core reads 63.5 dB at ss_hot, 62.7 dB at ss_cold and 69.3, 71.9 and 69.3 dB at tt, ff_cold and ff_hot (extracted leaves, ``signoff sim signoff/parvane.toml linearity --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=0 --at fin_k=101``). At ss_cold M7's change is worth 0.7 dB, and what is left there is the tail: on the schematic at ss_cold, attempt 1 reads 63.6 dB and attempt 2 63.4 dB against 63.4 dB for the landed core, so neither lever reaches the cold loss. M5 at twice its length gains 3.2 dB at the fast-NMOS, slow-PMOS crossing at -20 C, and would need twice M5's area, the load array's largest part already.

LP mode at more than a quarter
------------------------------

With every root unit at 40/2, LP mode ran the tail at 29.0 uA and the load at 146.5 uA at tt against 104.7 and 531.9 uA in full mode, 27.5% instead of a quarter (headroom bench, schematic). The lines' mirrors run at a quarter of their current in LP mode, and their outputs sit higher above their diodes there. The fitted LP slew current then read 25.6 uA at ff_cold against the slew_current_low row's 26, and 26.5 uA once the model gained its tail term. The three LP units of the root are now 40/1.8, 11% stronger, and LP mode carries 24.9 to 25.5% of full mode's currents from ss_cold to ff_cold and 26.7% at ff_hot. The fitted LP slew current now reads 17.0 to 23.7 uA.

The model's bandwidth since VBT
-------------------------------

Once M5 had its line of its own, the model's closed-loop bandwidth came out 3 to 6.9% above the transistors' while its crossover and phase margin still matched within 0.02% and 0.15 degrees. The transistors' closed loop fell below what their own loop gain gives: at tt in full mode it was 0.29 dB lower at 10 MHz with 1.9 degrees of lead. The tail follows the inputs' common mode, and its 1.5 pF (M5's forty drains and their wiring) takes a current from both halves of the pair. The INP half's share reaches n1 at once and the INN half's only through the mirror, so n1 keeps a part that grows as the square of frequency. The model now carries that term, with the tail capacitance and the mirror pole fitted from the transistors' closed loop against their loop gain an octave above the crossover, and its bandwidth is within 3.4% at every corner in both modes. Fitted at the crossover itself, in the state before M7's change, the mirror pole came out near 5 MHz and the model settled to 1 mV 23% slower than the transistors at tt in full mode, against 12% with the fit an octave higher.

Mode recovery with M7 at the unit density
-----------------------------------------

With M7 at 48 fingers, its 33 pF of gate doubled VBP's load while VBP's diode kept its 20 uA, and mode_recovery read 799 ns at ss_hot from full mode against its 1000 ns (488 ns before), because VBP took that long to follow the LP step of its line current (``signoff run signoff/parvane.toml``, extracted leaves). The VBP line now carries 40 uA in full mode, with xnl twice as wide and the diode xdl as four fingers at M7's density, so M7's current is unchanged and VBP's time constant halves (about 140 to 73 ns at ss_hot, from a hand-run copy of the mode_change deck). mode_recovery now reads 464 ns at its worst (ff_hot, from full mode), for 20 uA more from the supply (1.37 mW at tt in full mode against 1.33).
