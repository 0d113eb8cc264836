Amplifier model
===============

``model/parvane_amp.va`` is a Verilog-A model of the core ``parvane_ota`` together with its bias ``parvane_bias``. It has the core's ports less the bias pins: VDD, VSS, INP, INN, OUT, LP and EN, where LP and EN are the mode driver's buffered levels (0 or VDD). In every deck that uses it, the transistor mode driver and the res_high_po divider stay as they are and close the loop around it. It serves records too long for the transistors, and the model bench checks it against them on the closed-loop -3 dB bandwidth at every corner in both modes (row ``model_bandwidth``, within 15%).

``make model`` compiles it with OpenVAF into ``build/model/parvane_amp.osdi``, which ``make all`` builds and which is never committed. A deck loads it with ``osdi`` in its ``.spiceinit`` (or ``pre_osdi`` in a control block) and names the model ``parvane_amp``::

    .model parvane_amp parvane_amp a0_full=7400 gm1_full=0.736m
    namp vdd 0 inp inn out lp en parvane_amp

``model/parvane.spice`` is the top level ``parvane`` with the model in place of the core and the bias, so every bench built on ``benches/harness.spice`` runs unchanged on it. ``model/amplifier.spice`` does the same for the open-loop harness.

Equations
---------

Each mode has its own parameter set. A smooth weight picks between them, with no event function::

    mode   = (1 + tanh((V(LP) - V(VDD)/2) / 50 mV)) / 2
    p      = p_full + mode (p_lp - p_full)            for every parameter p

    enable = (1 + tanh((V(EN) - V(VDD)/2) / 50 mV)) / 2
    dw/dt = (enable - w) (enable/tau + (1 - enable)/tau_off)
                                                      w floored at 1e-12

    vid    = V(INP) - V(INN) + vos + vn
    i1     = w islew tanh(gm1 vid / (w islew))
    it     = ctail d((V(INP) + V(INN))/2)/dt / 2
    im + dim/dt / (2 pi fmirror) = it
    cc dv1/dt = i1 + it - im - v1 gm1/a0              R1 = a0/gm1, C1 = cc
    v2 + dv2/dt / (2 pi p2) = v1
    V(OUT) = V(VDD)/2 + v2 - (rout/w) I(OUT)
    I(INP to INN) = cin d(V(INP) - V(INN))/dt

The first stage is a tanh transconductor into R1 parallel C1, so the DC gain is a0, the unity-gain frequency is gm1/(2 pi cc) and the output slews at islew/cc, as in the two-stage Miller amplifier. The second stage has a gain of 1, so v1 carries the output swing itself. Only a0, gm1/cc and islew/cc reach the ports, so any other split of the gain between the stages would fit the same figures. The output rests at mid-supply for zero input, and the fitted vos takes up the rest. It is driven through 5 Ohm, far below 1/gm6, so the bench's 2 pF load adds no pole near the loop's crossover. cin is the pair's gate capacitance (Cgs and Cgb of eight fingers a side, the two sides in series through the tail), which puts the divider tap's pole where the transistors have it.

The tail follows the inputs' common mode, and its capacitance ctail (M5's forty drains and their wiring) takes a current from both halves of the pair, it from each. The INP half's share reaches n1 at once, and the INN half's only through the mirror, as im one pole later, so v1 keeps it - im, which grows as the square of frequency up to fmirror. In the transistors this makes the closed loop's response to INP fall faster than its loop gain gives (0.29 dB lower at 10 MHz at tt in full mode, with 1.9 degrees of lead, before the term was added), which a model with two poles alone cannot follow, and its bandwidth came out up to 6.9% high.

The input noise vn is the voltage across an internal 1 Ohm node fed by ``white_noise`` and ``flicker_noise``, so its power density is white^2 + flicker^2/f, with flicker given as the density at 1 Hz. ngspice 45 shows both in ``.noise``.

The model holds no supply current, no output swing limit, no supply rejection and no mismatch, and a change of LP switches the parameter set without moving any charge. The power, function, start-up, mode-change and shutdown benches stay on the transistors.

Shutdown and wake-up
--------------------

EN reaches the model through a weight of its own, enable, computed from the pin level as the mode weight is. The model does not use enable directly but w, which follows it through a first-order lag. The lag rises with the fitted time constant tau and falls with tau_off (20 ns), so with EN high it is a plain first-order lag of tau and with EN low one of tau_off. That follows the transistors, where the pull-ups take every bias line to VDD within tens of nanoseconds of EN's fall, while waking must recharge the lines from the reference. w is the voltage of an internal node, a 1 F capacitor charged through a conductance of enable/tau + (1 - enable)/tau_off, so a change of mode alters the lag's rate and never moves w itself (with tau w as the charge, w would jump by the ratio of the two modes' tau at each change of mode). w scales the slew current and the output's drive, and nothing else.

With EN low, w is zero (floored at 1e-12, because the first stage divides by it and the tanh rounds enable to exactly 0 at 1.98 V). The first stage then gives no current, n1 rests at VSS, and the output lets go, so the divider pulls OUT to VSS as in the transistors.

When EN rises, w ramps as t/tau at first. The output's drive is back long before the slew current, so OUT leaves VSS within about 25 ns and heads for mid-supply, and from there it slews to its final value at w islew/cc, a rate that grows with time. gm1 is not scaled, so once the slew is over the loop settles at its full bandwidth. Because the slew current ramps, the model's wake time grows about as the square root of tau. In the transistors OUT waits at VSS while the bias lines settle (about 0.4 us at tt in full mode), rises to about half the supply as M7 turns on ahead of the tail, and then settles, so the model matches the time to the 1 mV band and not the shape of the waveform. tau is a fitted figure with no device behind it, and it comes out several times the wake time.

On EN's fall, w is down to rout over the divider's 19.6 kOhm after about 8.6 tau_off (0.17 us), and from there OUT falls with the divider and its load. The model's OUT is within 1 mV of VSS 0.43 us after EN falls at tt, where the transistors take 1.07 us in full mode and 0.91 us in LP mode (Results), so the model lets go about twice as fast as the transistors. A first version had one time constant both ways, and its OUT took 51 us to fall at tt (Design failures).

Parameters
----------

Every parameter below exists once for each mode, as ``NAME_full`` and ``NAME_lp``. The model bench writes the fitted set of the mode under test into the model card. The defaults are the fit at tt with every leaf extracted (Results), rounded.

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
   * - ctail
     - F
     - the tail's capacitance, seen by the pair's halves
     - transistors' closed loop against their own loop gain, an octave above the crossover
   * - fmirror
     - Hz
     - the mirror's pole
     - as ctail
   * - cc
     - F
     - compensation capacitance, 5.5 pF (Ca + Cb) and 4 pF (Ca)
     - the design, not fitted
   * - cin
     - F
     - pair's gate capacitance, 0.65 pF and 0.56 pF
     - operating point of the pair at tt, not fitted

``rout`` (5 Ohm), ``lp_width`` and ``en_width`` (both 50 mV) and ``tau_off`` (20 ns) are shared by both modes. tau_off is set, not fitted.

Fitting
-------

The model bench is the command bench ``model`` in ``signoff/parvane.toml``, run as ``tclsh benches/model.tcl`` once for each corner and mode. It builds every deck from a plain bench, so both sides share one body. The deck's ``.param lp`` line goes, because the header sets lp, and its include of ``benches/leaves.spice`` becomes ``$SIGNOFF_NETLIST`` (the four leaves as extracted) and the top level. For the model the top level is ``model/parvane.spice``, and ``benches/amplifier.spice`` becomes ``model/amplifier.spice``. Each run has its own folder under ``$SIGNOFF_DIR`` with one ngspice thread, and any ngspice error, missing table or failed fit ends the bench with exit code 1.

The steps at each corner and mode are:

1. Run loop, closed_loop, settle, offset, noise and wake on the transistors. The noise deck's measure is replaced by ``benches/noise_spectrum.spice``, which writes the input-referred noise at 1, 10 and 100 kHz.
2. Take a0 from the loop bench's gain at 1 Hz.
3. Solve a two-pole loop with the transistors' loop gain, crossover and phase margin for p1 and p2 (``fit::two_pole``), and set gm1 = 2 pi a0 cc p1. Run the model's loop bench, correct the aim by what it missed (the crossover in ratio, the margin in degrees) and solve again, up to three times, until the crossover is within 0.5% and the margin within 0.3 degrees. The correction takes up what the two poles leave out: the divider, the tap's pole and the load. Then take ctail and fmirror from the transistors' own runs (``fit::common_mode``): with H the closed loop and T the loop gain, H = (1/beta) T/(1+T) (1+x)/(1-x), where the tail's term gives x = -a/(1 + j f/fmirror) and a = ctail (2 pi f)^2/(4 gm1 2 pi fmirror). 1/beta comes from H and T at 1 kHz, and the ratio at f = twice the crossover gives a and fmirror. The bench fails if the ratio there is not of that form. The tail's term moves the model's loop too, so the loop's fit runs once more from the measured aim with it in place.
4. Start vos from the output's rest at mid-supply, (0.85 V - VDD/2)/a0 less the transistors' offset, run the model's offset bench and correct it once.
5. Solve islew tanh(gm1 vstep/islew) = SR cc for islew by bisection (``fit::slew_current``), with vstep the settle bench's 125 mV step and SR the transistors' slew rate. The bench fails if the slope is beyond gm1 vstep/cc, where no islew exists. Run the model's settle bench and scale the aimed slew rate by the transistors' over the model's, up to two times. The slew rate is the largest rise over 2 ns once OUT has moved 10% of its step, which leaves out the kick that the input edge couples to OUT.
6. Run the model's noise bench with its own noise at zero. What it reads is the divider's noise (with the mode driver's) as the model's loop refers it to the input. Take it out of the transistors' noise in power at 1 kHz and 100 kHz (``fit::noise_less``) and split the rest into white and flicker (``fit::noise_split``).
7. Search tau on the model's wake bench (``fit::log_secant``). Each step is a secant on the logarithm of the wake time against the logarithm of tau. The search starts at tau equal to the transistors' wake time, and its first step takes a slope of 1/2, the square-root law above. No step goes further than a decade. It stops when the model's wake time is within 0.5% of the transistors', and after 6 model runs without that the bench fails. The wake time of each side is the worse of its two inputs (``measure::settle_worst``).
8. Run the closed_loop bench on the model and print ``bw_error_pct``, the magnitude of the error against the transistors.

The fits live in ``benches/fit.tcl`` and the slew rate and the worst settling time in ``benches/measure.tcl``. ``tests/measure.test`` checks each on known answers, with inputs that must fail, and checks the compiled model itself in an ideal gain-of-4 loop (``tests/cases/model_amp.sp``): offset with its sign, gain in each mode, unity-gain frequency, p2's phase, white and flicker noise, and islew/cc. A second deck (``tests/cases/model_wake.sp``) holds OUT at 0.4 V and steps EN up, so the output current is 0.5 mA times w. The test requires it to reach 63.2% exactly tau after the edge, within 5 ns for a tau of 1 us in full mode and 10 ns for 2 us in LP mode, and no current in a long shutdown. A third copy holds OUT the same way with tau_off at 0.1 us and has EN fall, and its current must reach 36.8% 0.1 us after the edge, within 1 ns. The same deck also has EN fall under a gain-of-4 loop with the default time constants and requires OUT to fall from 0.85 V to within 1 mV of VSS within 1 us.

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
   * - a0_db, gm1_ms, p2_mhz, ctail_pf, fmirror_mhz, islew_ua, vos_mv, white_nv, flicker_uv, tau_us
     - fitted parameters

Results
-------

Every figure below is from the model bench of the sign-off run on the design as it stands::

    signoff run signoff/parvane.toml --only spec -j 4

which runs it at tt, ss_cold, ss_hot, ff_cold and ff_hot in both modes. The transistors are all four leaves as extracted from their layouts (capacitance only), wired by the top level's schematic. Units are those of the printed names (%, MHz, degrees, V/us, ns and nV/rtHz at 100 kHz).

=======  ==  ============  ======  ============  ======  ============  ========  ==============  =========  ===============  =====  ===========
corner   lp  bw_error_pct  bw_mhz  bw_model_mhz  pm_deg  pm_model_deg  slew_vus  slew_model_vus  settle_ns  settle_model_ns  en_nv  en_model_nv
=======  ==  ============  ======  ============  ======  ============  ========  ==============  =========  ===============  =====  ===========
tt       0   1.7           7.62    7.75          69.8    69.9          10.71     10.61           151        184              11.6   11.6
tt       1   0.2           2.34    2.34          78.9    79.0          3.73      3.72            382        467              18.5   18.5
ss_cold  0   0.9           7.28    7.34          70.9    71.1          10.11     10.05           139        220              10.7   10.7
ss_cold  1   0.5           2.17    2.16          80.5    80.5          3.45      3.44            438        517              16.6   16.6
ss_hot   0   0.8           5.67    5.72          72.0    72.1          8.56      8.49            136        259              13.6   13.6
ss_hot   1   0.3           1.80    1.80          80.6    80.7          3.12      3.11            506        608              21.8   21.8
ff_cold  0   2.9           10.40   10.70         67.1    67.2          13.51     13.37           121        130              9.8    9.8
ff_cold  1   1.1           3.22    3.26          76.6    76.6          4.60      4.58            265        338              15.4   15.4
ff_hot   0   2.5           7.69    7.88          68.9    69.0          10.95     10.81           155        159              12.6   12.6
ff_hot   1   0.8           2.60    2.63          77.2    77.2          4.13      4.10            319        406              20.4   20.4
=======  ==  ============  ======  ============  ======  ============  ========  ==============  =========  ===============  =====  ===========

The model's closed-loop bandwidth is 0.2 to 2.9% above the transistors' in every case, against the row's 15%. Before the tail's term it was 3.0 to 6.9% above (the same run on the design before M7 went to 48 fingers). Its loop matches the transistors' crossover within 0.06% and their phase margin within 0.14 degrees, and its offset run gives the transistors' offset within 1 nV. The noise agrees at 1 kHz and 100 kHz because both points are fitted. The slew rates agree within 1.3%. The settling times do not agree well: the model settles to 1 mV 3% (ff_hot, full mode) to 91% (ss_hot, full mode) slower than the transistors, and 18 to 27% slower in LP mode. The fitted mirror pole (1.6 to 5.7 MHz) is lower than the transistors' own, because the fit puts everything by which the closed loop departs from the loop gain into the tail's term, the divider's distributed capacitance on FB among it, and the pole and its zero leave a slow tail in the model's step. Fitted at three or four times the crossover instead, the bandwidth still matched within 1.5% at tt and ss_hot, but ctail grew to 2.8 to 3.4 pF, more than the tail holds, and the model still settled 36 to 51% slow at ss_hot in full mode (model bench at tt and ss_hot with the factor changed, outside CI). So the model's settling is conservative, and settling figures should come from the transistors.

The fitted parameters, with divider_nv the divider's share of the 100 kHz noise:

=======  ==  =====  ======  ======  ========  ===========  ========  ======  ========  ==========  ==========
corner   lp  a0_db  gm1_ms  p2_mhz  ctail_pf  fmirror_mhz  islew_ua  vos_mv  white_nv  flicker_uv  divider_nv
=======  ==  =====  ======  ======  ========  ===========  ========  ======  ========  ==========  ==========
tt       0   76.6   0.720   25.4    2.52      3.66         91.2      -0.025  7.41      1.33        7.84
tt       1   70.2   0.194   13.5    1.04      2.22         19.8      -0.010  16.13     1.45        7.84
ss_cold  0   78.5   0.698   31.5    2.91      2.79         78.5      0.049   6.53      1.21        7.59
ss_cold  1   71.6   0.185   16.9    1.08      1.86         17.1      0.069   14.18     1.34        7.59
ss_hot   0   75.1   0.555   23.3    2.47      2.33         74.7      -0.021  8.78      1.44        9.27
ss_hot   1   69.7   0.154   13.4    0.97      1.58         17.0      0.046   19.16     1.52        9.27
ff_cold  0   77.7   0.953   27.9    2.56      5.75         110.9     -0.030  6.24      1.21        6.59
ff_cold  1   70.3   0.257   14.0    1.15      3.14         23.6      -0.058  13.29     1.33        6.59
ff_hot   0   75.1   0.725   21.1    2.21      4.43         102.5     -0.130  8.60      1.45        8.04
ff_hot   1   68.5   0.210   11.6    1.05      2.69         23.7      -0.114  18.14     1.52        8.04
=======  ==  =====  ======  ======  ========  ===========  ========  ======  ========  ==========  ==========

gm1 comes out near the pair's own (0.72 mS at tt in full mode against 0.75 mS in the sizing budget). islew comes out below the tail current (91 against 105 uA at tt in full mode, 20 against 26.5 uA in LP mode), because cc is the drawn Cc alone and islew is whatever current gives the transistors' slope with it.

Wake-up and shutdown
~~~~~~~~~~~~~~~~~~~~

The wake-up fit in the same CI run, in us:

=======  ==  =======  =============  ======
corner   lp  wake_us  wake_model_us  tau_us
=======  ==  =======  =============  ======
tt       0   0.583    0.582          3.87
tt       1   1.238    1.237          4.00
ss_cold  0   0.706    0.704          5.06
ss_cold  1   1.590    1.589          6.55
ss_hot   0   0.646    0.646          3.51
ss_hot   1   1.317    1.316          3.33
ff_cold  0   0.534    0.534          3.72
ff_cold  1   1.131    1.131          3.87
ff_hot   0   0.485    0.485          2.50
ff_hot   1   0.923    0.923          1.89
=======  ==  =======  =============  ======

The search met the transistors' wake time within 0.3% in every case. tau moves far more over the corners than the wake time does (1.9 to 6.5 us), since it also takes up the model's slew current and the transistors' wait for their bias lines. The defaults of tau_full and tau_lp are the tt rows, rounded. A run on the schematic before the EN weight was added and one after it gave the same bw_error_pct to every printed digit, because w sits at 1 with EN high and the other fits never see it.

The fall has no fit. In the same run's shutdown bench at tt, OUT is within 1 mV of VSS 1.20 us after EN falls in full mode and 1.00 us in LP mode (``from_us`` less the 2 us at which EN falls). The same deck built for the model as the model bench builds it, with the fit at tt of the shutdown pin's state, gave 0.43 us in both modes, and was not rerun with the present fit. The model draws no supply current of its own: its top level keeps the bench's reference sink in range with a 50 kOhm resistor to VDD, which alone draws the 10 uA that the deck reads.

Run time
--------

In the CI run above, each corner and mode took 39 to 40 s of wall time from its first deck to its last figure, as the times of its files show, with the rest of CI running beside it on 8 cores. Before the wake fit, with four runs side by side, it took 14.5 to 17.5 s, of which about 7 to 9 s was the transistors' settle bench and under 1 s each of the model's own runs. That run does not record CPU time. In the earlier state with the core alone extracted, one corner in both modes took 30 to 35 CPU seconds including signoff's extraction of the core, and the five corners added about 3 CPU minutes to CI.

The wake fit about doubles the bench. In schematic runs at tt, ss_cold and ff_hot, two side by side, each corner and mode took 12.1 to 13.2 s before the wake fit and 23.1 to 26.2 s with it. The transistors' wake run takes about 5.5 s of that, and each of the four model wake runs 0.9 to 1.7 s.
