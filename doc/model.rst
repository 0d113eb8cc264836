Amplifier model
===============

``model/parvane_amp.va`` is a Verilog-A model of the core ``parvane_ota`` together with its bias ``parvane_bias``. It has the core's ports less the bias pins: VDD, VSS, INP, INN, OUT and LP, where LP is the mode driver's LP level (0 or VDD). In every deck that uses it, the transistor mode driver and the res_high_po divider stay as they are and close the loop around it. It serves records too long for the transistors, and the model bench checks it against them on the closed-loop -3 dB bandwidth at every corner in both modes (row ``model_bandwidth``, within 15%).

``make model`` compiles it with OpenVAF into ``build/model/parvane_amp.osdi``, which ``make all`` builds and which is never committed. A deck loads it with ``osdi`` in its ``.spiceinit`` (or ``pre_osdi`` in a control block) and names the model ``parvane_amp``::

    .model parvane_amp parvane_amp a0_full=7410 gm1_full=0.739m
    namp vdd 0 inp inn out lp parvane_amp

``model/parvane.spice`` is the top level ``parvane`` with the model in place of the core and the bias, so every bench built on ``benches/harness.spice`` runs unchanged on it. ``model/amplifier.spice`` does the same for the open-loop harness.

Equations
---------

Each mode has its own parameter set. A smooth weight picks between them, with no event function::

    mode   = (1 + tanh((V(LP) - V(VDD)/2) / 50 mV)) / 2
    p      = p_full + mode (p_lp - p_full)            for every parameter p

    vid    = V(INP) - V(INN) + vos + vn
    i1     = islew tanh(gm1 vid / islew)
    cc dv1/dt = i1 - v1 gm1/a0                        R1 = a0/gm1, C1 = cc
    v2 + dv2/dt / (2 pi p2) = v1
    V(OUT) = V(VDD)/2 + v2 - rout I(OUT)
    I(INP to INN) = cin d(V(INP) - V(INN))/dt

The first stage is a tanh transconductor into R1 parallel C1, so the DC gain is a0, the unity-gain frequency is gm1/(2 pi cc) and the output slews at islew/cc, as in the two-stage Miller amplifier. The second stage has a gain of 1, so v1 carries the output swing itself. Only a0, gm1/cc and islew/cc reach the ports, so any other split of the gain between the stages would fit the same figures. The output rests at mid-supply for zero input, and the fitted vos takes up the rest. It is driven through 5 Ohm, far below 1/gm6, so the bench's 2 pF load adds no pole near the loop's crossover. cin is the pair's gate capacitance (Cgs and Cgb of eight fingers a side, the two sides in series through the tail), which puts the divider tap's pole where the transistors have it.

The input noise vn is the voltage across an internal 1 Ohm node fed by ``white_noise`` and ``flicker_noise``, so its power density is white^2 + flicker^2/f, with flicker given as the density at 1 Hz. ngspice 45 shows both in ``.noise``.

The model holds no supply current, no output swing limit, no supply rejection and no mismatch, and a change of LP switches the parameter set without moving any charge. The power, function, start-up and mode-change benches stay on the transistors.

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
   * - cc
     - F
     - compensation capacitance, 5.5 pF (Ca + Cb) and 4 pF (Ca)
     - the design, not fitted
   * - cin
     - F
     - pair's gate capacitance, 0.65 pF and 0.56 pF
     - operating point of the pair at tt, not fitted

``rout`` (5 Ohm) and ``lp_width`` (50 mV) are shared by both modes.

Fitting
-------

The model bench is the command bench ``model`` in ``signoff/parvane.toml``, run as ``tclsh benches/model.tcl`` once for each corner and mode. It builds every deck from a plain bench, so both sides share one body. The deck's ``.param lp`` line goes, because the header sets lp, and its include of ``benches/leaves.spice`` becomes ``$SIGNOFF_NETLIST`` (the four leaves as extracted) and the top level. For the model the top level is ``model/parvane.spice``, and ``benches/amplifier.spice`` becomes ``model/amplifier.spice``. Each run has its own folder under ``$SIGNOFF_DIR`` with one ngspice thread, and any ngspice error, missing table or failed fit ends the bench with exit code 1.

The steps at each corner and mode are:

1. Run loop, closed_loop, settle, offset and noise on the transistors. The noise deck's measure is replaced by ``benches/noise_spectrum.spice``, which writes the input-referred noise at 1, 10 and 100 kHz.
2. Take a0 from the loop bench's gain at 1 Hz.
3. Solve a two-pole loop with the transistors' loop gain, crossover and phase margin for p1 and p2 (``fit::two_pole``), and set gm1 = 2 pi a0 cc p1. Run the model's loop bench, correct the aim by what it missed (the crossover in ratio, the margin in degrees) and solve again, up to three times, until the crossover is within 0.5% and the margin within 0.3 degrees. The correction takes up what the two poles leave out: the divider, the tap's pole and the load.
4. Start vos from the output's rest at mid-supply, (0.85 V - VDD/2)/a0 less the transistors' offset, run the model's offset bench and correct it once.
5. Solve islew tanh(gm1 vstep/islew) = SR cc for islew by bisection (``fit::slew_current``), with vstep the settle bench's 125 mV step and SR the transistors' slew rate. The bench fails if the slope is beyond gm1 vstep/cc, where no islew exists. Run the model's settle bench and scale the aimed slew rate by the transistors' over the model's, up to two times. The slew rate is the largest rise over 2 ns once OUT has moved 10% of its step, which leaves out the kick that the input edge couples to OUT.
6. Run the model's noise bench with its own noise at zero. What it reads is the divider's noise (with the mode driver's) as the model's loop refers it to the input. Take it out of the transistors' noise in power at 1 kHz and 100 kHz (``fit::noise_less``) and split the rest into white and flicker (``fit::noise_split``).
7. Run the closed_loop bench on the model and print ``bw_error_pct``, the magnitude of the error against the transistors.

The fits live in ``benches/fit.tcl`` and the slew rate in ``benches/measure.tcl``. ``tests/measure.test`` checks each on known answers, with inputs that must fail, and checks the compiled model itself in an ideal gain-of-4 loop (``tests/cases/model_amp.sp``): offset with its sign, gain in each mode, unity-gain frequency, p2's phase, white and flicker noise, and islew/cc.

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
   * - offset_mv, offset_model_mv
     - vinp - vinn of the offset bench
   * - a0_db, gm1_ms, p2_mhz, islew_ua, vos_mv, white_nv, flicker_uv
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

Run time
--------

In the CI run above, with four runs side by side, each corner and mode took 14.5 to 17.5 s of wall time from its first deck to its last figure, as the times of its files show. About 7 to 9 s of that is the transistors' settle bench, and each of the model's own runs took under 1 s. That run does not record CPU time. In the earlier state with the core alone extracted, one corner in both modes took 30 to 35 CPU seconds including signoff's extraction of the core, and the five corners added about 3 CPU minutes to CI.
