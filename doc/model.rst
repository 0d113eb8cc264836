Amplifier model
===============

``model/parvane_amp.va`` is a Verilog-A model of the core ``parvane_ota`` together with its bias ``parvane_bias``. It has the core's ports less the bias pins: VDD, VSS, INP, INN, OUT, LP and EN, where LP and EN are the mode driver's buffered levels (0 or VDD). In every deck that uses it, the transistor mode driver and the res_high_po divider stay as they are and close the loop around it. It serves records too long for the transistors, and the model bench checks it against them on the closed-loop -3 dB bandwidth at every corner in both modes (row ``model_bandwidth``, within 15%).

``make model`` compiles it with OpenVAF into ``build/model/parvane_amp.osdi``, which ``make all`` builds and which is never committed. A deck loads it with ``osdi`` in its ``.spiceinit`` (or ``pre_osdi`` in a control block) and names the model ``parvane_amp``::

    .model parvane_amp parvane_amp a0_full=7410 gm1_full=0.739m
    namp vdd 0 inp inn out lp en parvane_amp

``model/parvane.spice`` is the top level ``parvane`` with the model in place of the core and the bias, so every bench built on ``benches/harness.spice`` runs unchanged on it. ``model/amplifier.spice`` does the same for the open-loop harness.

Equations
---------

Each mode has its own parameter set. A smooth weight picks between them, with no event function::

    mode   = (1 + tanh((V(LP) - V(VDD)/2) / 50 mV)) / 2
    p      = p_full + mode (p_lp - p_full)            for every parameter p

    enable = (1 + tanh((V(EN) - V(VDD)/2) / 50 mV)) / 2
    tau dw/dt = enable - w                            w floored at 1e-12

    vid    = V(INP) - V(INN) + vos + vn
    i1     = w islew tanh(gm1 vid / (w islew))
    cc dv1/dt = i1 - v1 gm1/a0                        R1 = a0/gm1, C1 = cc
    v2 + dv2/dt / (2 pi p2) = v1
    V(OUT) = V(VDD)/2 + v2 - (rout/w) I(OUT)
    I(INP to INN) = cin d(V(INP) - V(INN))/dt

The first stage is a tanh transconductor into R1 parallel C1, so the DC gain is a0, the unity-gain frequency is gm1/(2 pi cc) and the output slews at islew/cc, as in the two-stage Miller amplifier. The second stage has a gain of 1, so v1 carries the output swing itself. Only a0, gm1/cc and islew/cc reach the ports, so any other split of the gain between the stages would fit the same figures. The output rests at mid-supply for zero input, and the fitted vos takes up the rest. It is driven through 5 Ohm, far below 1/gm6, so the bench's 2 pF load adds no pole near the loop's crossover. cin is the pair's gate capacitance (Cgs and Cgb of eight fingers a side, the two sides in series through the tail), which puts the divider tap's pole where the transistors have it.

The input noise vn is the voltage across an internal 1 Ohm node fed by ``white_noise`` and ``flicker_noise``, so its power density is white^2 + flicker^2/f, with flicker given as the density at 1 Hz. ngspice 45 shows both in ``.noise``.

The model holds no supply current, no output swing limit, no supply rejection and no mismatch, and a change of LP switches the parameter set without moving any charge. The power, function, start-up, mode-change and shutdown benches stay on the transistors.

Shutdown and wake-up
--------------------

EN reaches the model through a weight of its own, enable, computed from the pin level as the mode weight is. The model does not use enable directly but w, which follows it through a first-order lag of time constant tau. w is the voltage of an internal node, a 1 F capacitor charged through a conductance of 1/tau, so a change of mode alters the lag's rate and never moves w itself (with tau w as the charge, w would jump by the ratio of the two modes' tau at each change of mode). w scales the slew current and the output's drive, and nothing else.

With EN low, w is zero (floored at 1e-12, because the first stage divides by it and the tanh rounds enable to exactly 0 at 1.98 V). The first stage then gives no current, n1 rests at VSS, and the output lets go, so the divider pulls OUT to VSS as in the transistors.

When EN rises, w ramps as t/tau at first. The output's drive is back long before the slew current, so OUT leaves VSS within about 25 ns and heads for mid-supply, and from there it slews to its final value at w islew/cc, a rate that grows with time. gm1 is not scaled, so once the slew is over the loop settles at its full bandwidth. Because the slew current ramps, the model's wake time grows about as the square root of tau. In the transistors OUT waits at VSS while the bias lines settle (about 0.25 us at tt in full mode on the schematic) and then slews, so the model matches the time to the 1 mV band and not the shape of the waveform. tau is a fitted figure with no device behind it, and it comes out several times the wake time.

The lag also delays the fall. OUT stays held until w drops to about rout divided by the divider's 19.6 kOhm, which takes about 8.6 tau, and it is within 1 mV of VSS after about 15 tau. With the defaults at tt that is 51 us in full mode and 58 us in LP mode from the fall of EN, where the transistors take about 1 us (Results). A system simulation that duty-cycles the model must not read OUT as valid after EN falls.

Parameters
----------

Every parameter below exists once for each mode, as ``NAME_full`` and ``NAME_lp``. The model bench writes the fitted set of the mode under test into the model card. The defaults are the fit at tt with every leaf extracted (Results), rounded, except tau, whose defaults are the fit at tt on the schematic (3.37 us and 3.81 us, Results).

.. list-table::
   :header-rows: 1
   :widths: 12 10 30 48

   * - Parameter
     - Unit
     - Meaning
     - Source at the corner
   * - vos
     - V
     - input offset
     - offset bench (one run, no mismatch), then one correction from the model's own offset run
   * - a0
     - V/V
     - DC gain
     - loop bench, vout/(vinp - vinn) at 1 Hz
   * - gm1
     - S
     - first-stage transconductance
     - loop bench, so that the model's loop has the transistors' crossover
   * - p2
     - Hz
     - second pole
     - loop bench, so that the model's loop has the transistors' phase margin
   * - islew
     - A
     - slew current of the tanh
     - settle bench's slew rate on its 125 mV input step, through the tanh
   * - white
     - V/rtHz
     - white input noise
     - noise bench at 1 kHz and 100 kHz, less the divider's noise
   * - flicker
     - V/rtHz at 1 Hz
     - flicker input noise
     - as white
   * - tau
     - s
     - time constant of the EN weight's lag
     - wake bench, searched so that the model's wake time is the transistors'
   * - cc
     - F
     - compensation capacitance, 5.5 pF (Ca + Cb) and 4 pF (Ca)
     - the design, not fitted
   * - cin
     - F
     - pair's gate capacitance, 0.65 pF and 0.56 pF
     - operating point of the pair at tt, not fitted

``rout`` (5 Ohm), ``lp_width`` and ``en_width`` (both 50 mV) are shared by both modes.

Fitting
-------

The model bench is the command bench ``model`` in ``signoff/parvane.toml``, run as ``tclsh benches/model.tcl`` once for each corner and mode. It builds every deck from a plain bench, so both sides share one body. The deck's ``.param lp`` line goes, because the header sets lp, and its include of ``benches/leaves.spice`` becomes ``$SIGNOFF_NETLIST`` (the four leaves as extracted) and the top level. For the model the top level is ``model/parvane.spice``, and ``benches/amplifier.spice`` becomes ``model/amplifier.spice``. Each run has its own folder under ``$SIGNOFF_DIR`` with one ngspice thread, and any ngspice error, missing table or failed fit ends the bench with exit code 1.

The steps at each corner and mode are:

1. Run loop, closed_loop, settle, offset, noise and wake on the transistors. The noise deck's measure is replaced by ``benches/noise_spectrum.spice``, which writes the input-referred noise at 1, 10 and 100 kHz.
2. Take a0 from the loop bench's gain at 1 Hz.
3. Solve a two-pole loop with the transistors' loop gain, crossover and phase margin for p1 and p2 (``fit::two_pole``), and set gm1 = 2 pi a0 cc p1. Run the model's loop bench, correct the aim by what it missed (the crossover in ratio, the margin in degrees) and solve again, up to three times, until the crossover is within 0.5% and the margin within 0.3 degrees. The correction takes up what the two poles leave out: the divider, the tap's pole and the load.
4. Start vos from the output's rest at mid-supply, (0.85 V - VDD/2)/a0 less the transistors' offset, run the model's offset bench and correct it once.
5. Solve islew tanh(gm1 vstep/islew) = SR cc for islew by bisection (``fit::slew_current``), with vstep the settle bench's 125 mV step and SR the transistors' slew rate. The bench fails if the slope is beyond gm1 vstep/cc, where no islew exists. Run the model's settle bench and scale the aimed slew rate by the transistors' over the model's, up to two times. The slew rate is the largest rise over 2 ns once OUT has moved 10% of its step, which leaves out the kick that the input edge couples to OUT.
6. Run the model's noise bench with its own noise at zero. What it reads is the divider's noise (with the mode driver's) as the model's loop refers it to the input. Take it out of the transistors' noise in power at 1 kHz and 100 kHz (``fit::noise_less``) and split the rest into white and flicker (``fit::noise_split``).
7. Search tau on the model's wake bench (``fit::log_secant``). Each step is a secant on the logarithm of the wake time against the logarithm of tau. The search starts at tau equal to the transistors' wake time, and its first step takes a slope of 1/2, the square-root law above. No step goes further than a decade. It stops when the model's wake time is within 0.5% of the transistors', and after 6 model runs without that the bench fails. The wake time of each side is the worse of its two inputs (``measure::settle_worst``).
8. Run the closed_loop bench on the model and print ``bw_error_pct``, the magnitude of the error against the transistors.

The fits live in ``benches/fit.tcl`` and the slew rate and the worst settling time in ``benches/measure.tcl``. ``tests/measure.test`` checks each on known answers, with inputs that must fail, and checks the compiled model itself in an ideal gain-of-4 loop (``tests/cases/model_amp.sp``): offset with its sign, gain in each mode, unity-gain frequency, p2's phase, white and flicker noise, and islew/cc. A second deck (``tests/cases/model_wake.sp``) holds OUT at 0.4 V and steps EN up, so the output current is 0.5 mA times w. The test requires it to reach 63.2% exactly tau after the edge, within 5 ns for a tau of 1 us in full mode and 10 ns for 2 us in LP mode, and no current in a long shutdown. The same deck has EN fall under a gain-of-4 loop and requires OUT to fall from 0.85 V to within 1 mV of VSS.

Printed figures
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figures
     - Meaning
   * - bw_error_pct
     - 100 abs(bw_model - bw) / bw, the row's figure
   * - bw_mhz, bw_model_mhz
     - closed-loop -3 dB bandwidth, transistors and model
   * - crossover_mhz, crossover_model_mhz, pm_deg, pm_model_deg
     - loop crossover and phase margin
   * - slew_vus, slew_model_vus
     - slew rate on the settle bench's step
   * - settle_ns, settle_model_ns
     - settling of the 0.6 to 1.1 V output step to 1 mV
   * - en_nv, en_model_nv, en_1k_nv, en_1k_model_nv
     - input-referred noise at 100 kHz and 1 kHz
   * - divider_nv
     - the divider's share at 100 kHz, from the model's noiseless run
   * - wake_us, wake_model_us
     - wake time of the wake bench, the worse of its two inputs
   * - offset_mv, offset_model_mv
     - vinp - vinn of the offset bench
   * - a0_db, gm1_ms, p2_mhz, islew_ua, vos_mv, white_nv, flicker_uv, tau_us
     - fitted parameters

Results
-------

Every figure below is from the model bench of the CI run::

    signoff run signoff/parvane.toml -j 4

which runs it at tt, ss_cold, ss_hot, ff_cold and ff_hot in both modes. The transistors are all four leaves as extracted from their layouts (capacitance only), wired by the top level's schematic. Units are those of the printed names (%, MHz, degrees, V/us, ns and nV/rtHz at 100 kHz).

=======  ==  ============  ======  ============  ======  ============  ========  ==============  =========  ===============  =====  ===========
corner   lp  bw_error_pct  bw_mhz  bw_model_mhz  pm_deg  pm_model_deg  slew_vus  slew_model_vus  settle_ns  settle_model_ns  en_nv  en_model_nv
=======  ==  ============  ======  ============  ======  ============  ========  ==============  =========  ===============  =====  ===========
tt       0   6.0           7.32    7.76          72.0    71.9          10.74     10.64           108        110              11.6   11.6
tt       1   3.9           2.53    2.63          80.0    79.8          4.14      4.12            361        399              17.7   17.7
ss_cold  0   5.9           6.88    7.28          73.6    73.6          10.14     10.08           126        132              10.7   10.7
ss_cold  1   3.3           2.33    2.41          81.8    81.7          3.88      3.87            412        441              16.0   16.0
ss_hot   0   5.1           5.42    5.69          74.3    74.3          8.54      8.48            154        168              13.5   13.5
ss_hot   1   3.1           1.93    1.99          81.8    81.7          3.42      3.41            480        526              20.9   20.9
ff_cold  0   6.9           10.10   10.80         69.1    69.1          13.59     13.47           119        106              9.9    9.9
ff_cold  1   5.1           3.53    3.71          77.4    77.3          5.17      5.15            250        281              14.8   14.8
ff_hot   0   6.0           7.53    7.99          70.5    70.5          11.01     10.88           150        128              12.6   12.6
ff_hot   1   4.6           2.83    2.96          77.9    77.8          4.55      4.52            301        344              19.5   19.5
=======  ==  ============  ======  ============  ======  ============  ========  ==============  =========  ===============  =====  ===========

The model's closed-loop bandwidth is 3.1 to 6.9% above the transistors' in every case, against the row's 15%. Its loop matches the transistors' crossover within 0.02% and their phase margin within 0.15 degrees, and its offset run gives the transistors' offset within 1 nV. The noise agrees at 1 kHz and 100 kHz because both points are fitted. The slew rates agree within 1.3%. The settling times agree less well, from 15% fast (ff_hot, full mode) to 14% slow (ff_hot, LP mode), since two poles and a tanh cannot follow every slow tail of the transistors' last millivolt.

The fitted parameters, with divider_nv the divider's share of the 100 kHz noise:

=======  ==  =====  ======  ======  ========  ======  ========  ==========  ==========
corner   lp  a0_db  gm1_ms  p2_mhz  islew_ua  vos_mv  white_nv  flicker_uv  divider_nv
=======  ==  =====  ======  ======  ========  ======  ========  ==========  ==========
tt       0   77.4   0.739   24.1    87.4      -0.033  7.39      1.33        7.84
tt       1   71.3   0.217   14.9    21.4      -0.011  15.22     1.44        7.84
ss_cold  0   79.2   0.715   28.2    76.2      0.045   6.53      1.21        7.57
ss_cold  1   72.7   0.206   18.8    19.1      0.067   13.42     1.33        7.57
ss_hot   0   75.9   0.568   21.5    71.4      -0.031  8.77      1.44        9.23
ss_hot   1   70.6   0.170   14.8    18.2      0.039   18.17     1.51        9.23
ff_cold  0   78.4   0.980   27.0    106.8     -0.036  6.22      1.21        6.61
ff_cold  1   71.6   0.290   15.6    25.9      -0.053  12.51     1.32        6.61
ff_hot   0   76.1   0.746   20.7    97.5      -0.144  8.55      1.45        8.06
ff_hot   1   69.5   0.234   12.6    25.3      -0.115  17.14     1.51        8.06
=======  ==  =====  ======  ======  ========  ======  ========  ==========  ==========

gm1 comes out near the pair's own (0.74 mS at tt in full mode against 0.75 mS in the sizing budget). islew comes out below the tail current (87 against 100 uA at tt in full mode, 21 against 25 uA in LP mode), because cc is the drawn Cc alone and islew is whatever current gives the transistors' slope with it.

Wake-up and shutdown
~~~~~~~~~~~~~~~~~~~~

The leaves' layouts do not hold the EN devices yet, so the wake fit has run only on the schematic so far, at three corners::

    signoff sim signoff/parvane.toml model --corner tt,ss_cold,ff_hot --schematic -j 2

The transistors there are all four leaves from their schematics, and the model is fitted to them as above. wake_us and wake_model_us are in us, and bw_error_pct is that run's own figure on the schematic.

=======  ==  =======  =============  ======  ========  ============
corner   lp  wake_us  wake_model_us  tau_us  islew_ua  bw_error_pct
=======  ==  =======  =============  ======  ========  ============
tt       0   0.536    0.536          3.37    91.9      4.89
tt       1   1.101    1.100          3.81    22.9      2.67
ss_cold  0   0.682    0.681          5.02    80.2      4.69
ss_cold  1   1.439    1.437          6.78    20.8      2.30
ff_hot   0   0.481    0.481          2.57    103.1     5.10
ff_hot   1   0.753    0.752          1.41    27.1      3.39
=======  ==  =======  =============  ======  ========  ============

The search met the transistors' wake time within 0.1% in four model runs at every corner and mode. A run of the same command before the EN weight was added gave the same bw_error_pct to every printed digit, because w sits at 1 with EN high and the other fits never see it. On the schematic bw_error_pct reads 2.3 to 5.1%, against 3.1 to 6.9% with the leaves extracted in the CI run above. The defaults of tau_full and tau_lp are the tt rows, rounded. tau moves far more over the corners than the wake time does (1.4 to 6.8 us), since it also takes up the model's slew current and the transistors' wait for their bias lines.

The fall has no fit. On the schematic at tt, the shutdown bench (``signoff sim signoff/parvane.toml shutdown --corner tt --schematic``) has OUT within 1 mV of VSS 1.02 us after EN falls in full mode and 0.87 us in LP mode. The same deck built for the model as the model bench builds it, with the defaults at tt and its transient lengthened to 100 us, gives 51.2 us and 57.7 us.

Run time
--------

In the CI run above, with four runs side by side, each corner and mode took 14.5 to 17.5 s of wall time from its first deck to its last figure, as the times of its files show. About 7 to 9 s of that is the transistors' settle bench, and each of the model's own runs took under 1 s. That run does not record CPU time. In the earlier state with the core alone extracted, one corner in both modes took 30 to 35 CPU seconds including signoff's extraction of the core, and the five corners added about 3 CPU minutes to CI.

The wake fit about doubles the bench. In the schematic runs above, with two runs side by side, each corner and mode took 12.1 to 13.2 s before the wake fit and 23.1 to 26.2 s with it. The transistors' wake run takes about 5.5 s of that, and each of the four model wake runs 0.9 to 1.7 s.
