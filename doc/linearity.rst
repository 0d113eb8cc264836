Linearity
=========

Parvane feeds a 10-bit SAR ADC at 1 MS/s, or 200 kS/s in LP mode, so its distortion at full scale should stay below the ADC's own 62 dB of SNDR. We drive the whole circuit with a coherent sine of 0.96 V pp at OUT, let the ADC's bottom-plate sampling take 256 samples, and compute the spectra of what OUT and the held capacitor show at the sampling instants. The runs below cover full mode at the five corners of ``signoff/parvane.toml`` at 50.8, 199.2 and 394.5 kHz, LP mode at the same five corners at 78.9 kHz, and full mode at 394.5 kHz at the eleven crossings of ``sweeps/crossings.toml``. All four leaves are simulated as extracted from their layouts (capacitance only), as in every run of ``signoff/parvane.toml``.

The testbench
-------------

``benches/linearity.sp`` places the top level through the shared harness and drives INP through the usual 1 kOhm from a sine of 0.12 V amplitude around 212.5 mV. The sampling period is per = 1 us in full mode and 5 us in LP mode (``per = {1u + 4u*lp}``). The input frequency is fin = fin_k/(256 per), and fin_k must be odd so that 256 samples land on 256 different phases of the sine. The ADC clocks and ``bench_adc`` are those of the function bench. The transient runs 260 periods with a 1 ns step, and the first four periods are dropped, which leaves the circuit time to settle from its operating point.

Three records of 256 samples are taken from one run:

=========  ===================================================  ===========================================
record     where it is read                                     what it shows
=========  ===================================================  ===========================================
out        OUT, 5 ns before each falling edge of TRACK          the driver at the sampling instant
held       SAMPLE minus BOTTOM, 20 ns after the edge            what the ADC converts
ideal      the same, in a second ``bench_adc`` fed by an ideal  the sampling switch and the simulator alone
           gain of 4 from the input source
=========  ===================================================  ===========================================

OUT is read just before EARLY opens the bottom plate. At the edge itself, the gate edges of the switches kick OUT by up to 8 mV, and a first version that read OUT there gave 50 dB at tt and 50.8 kHz, which was the kick and not the driver.

``benches/post.tcl linearity`` takes the records from ``linearity.dat`` and ``measure::sine_figures`` computes a 256-point DFT with a rectangular window, which suits a coherent tone. DC is left out. SNDR sets the fundamental against every other bin, THD adds harmonics 2 to 5 after folding each into the first Nyquist zone, and SFDR sets the fundamental against the largest other bin. THD and the harmonics are printed in dBc, so they are negative. The transient holds no noise sources, so SNDR here is distortion plus the simulator's own floor. Each run also writes ``spectrum.dat`` beside its table, with the bin, its frequency in Hz and the three records' bins in dBc.

The run
-------

The tables below come from the three simulation commands of ``make linearity``, run by hand from the project's root after ``make all``, one after the other, with at most three simulations at a time (``-j 3``, where the Makefile passes ``-j 4``)::

    signoff sim signoff/parvane.toml linearity --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=0 --at fin_k=13,51,101 -j 3 --out build/signoff/linearity
    signoff sim signoff/parvane.toml linearity --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at lp=1 --at fin_k=101 -j 3 --out build/signoff/linearity_lp
    signoff sim sweeps/crossings.toml linearity --corner fn_sp_cold_1v62,fn_sp_cold_1v98,fn_sp_hot_1v62,fn_sp_hot_1v98,sn_fp_cold_1v62,sn_fp_cold_1v98,sn_fp_hot_1v62,sn_fp_hot_1v98,ff_hot_1v62,ss_cold_rc_low,ff_hot_rc_high --at lp=0 --at fin_k=101 -j 3 --out build/signoff/linearity_crossings
    tclsh doc/sndr_plot.tcl build/signoff/linearity/spec/linearity doc/sndr_full.png

In full mode fin_k = 13, 51 and 101 give 50.8, 199.2 and 394.5 kHz, and in LP mode fin_k = 101 gives 78.9 kHz. The last line draws ``doc/sndr_full.png``, SNDR at OUT in full mode with one line a corner. All 31 runs ended without error. A full-mode run took 4.5 to 5.4 minutes on one thread and an LP run, whose record is five times longer, 21.8 to 22.9 minutes (22.5 at tt), on a machine shared with other jobs, each from the writing of its deck to the end of ``post.tcl``. The three commands took 25, 45 and 20 minutes.

The project's row ``sndr_out`` (``signoff/parvane.toml``) runs the same bench in CI at 394.5 kHz in full mode at the five corners and bounds SNDR at OUT at 62 dB. ``make linearity`` adds the other frequencies, LP mode and the crossings, and is part of neither ``make all`` nor ``make test``. These runs were made on the design before the VBP line's current went from 20 to 40 uA (xdl as four fingers), which leaves M7's current as it was. On the design as it stands the row reads 69.3 dB at tt, 62.7 at ss_cold, 63.6 at ss_hot, 71.9 at ff_cold and 69.4 at ff_hot (``signoff run signoff/parvane.toml --only spec``, extracted leaves), within 0.11 dB of the tables below.

Results
-------

SNDR and SFDR are in dB, THD and the harmonics in dBc. Every figure is from the 31 runs above, on the design as it now stands: the load M7 as 48 fingers of 40/2 at the unit density, the LP units of the bias root at 40/1.8, and the divider of 21 res_high_po_5p73 segments.

Full mode, at OUT and of the held samples:

=======  ========  ========  ========  ========  =========  =========  =========
corner   fin, kHz  SNDR out  THD out   SFDR out  SNDR held  THD held   SFDR held
=======  ========  ========  ========  ========  =========  =========  =========
tt       50.8      83.8      -83.8     84.6      74.4       -74.6      75.1
tt       199.2     76.0      -76.0     77.3      65.3       -65.4      65.9
tt       394.5     69.3      -69.3     70.0      59.3       -59.4      59.8
ss_cold  50.8      80.0      -80.0     80.6      68.1       -68.6      71.4
ss_cold  199.2     69.0      -69.0     69.6      56.9       -57.4      61.0
ss_cold  394.5     62.7      -62.7     63.1      50.9       -51.4      54.9
ss_hot   50.8      77.7      -77.7     79.9      71.1       -71.2      72.5
ss_hot   199.2     69.5      -69.5     72.4      61.7       -61.9      63.2
ss_hot   394.5     63.5      -63.5     66.4      55.7       -55.9      57.1
ff_cold  50.8      87.4      -87.4     87.8      76.0       -77.9      79.6
ff_cold  199.2     78.7      -78.7     79.3      70.4       -70.8      71.7
ff_cold  394.5     71.9      -71.9     72.2      65.0       -65.2      65.7
ff_hot   50.8      80.0      -80.0     80.9      72.2       -72.4      73.9
ff_hot   199.2     74.9      -75.0     77.6      69.4       -69.5      71.5
ff_hot   394.5     69.3      -69.3     71.6      64.9       -64.9      66.8
=======  ========  ========  ========  ========  =========  =========  =========

Full mode, the second, third and fifth harmonics at OUT and the reference ADC's SNDR:

=======  ========  ======  ======  ======  ==========
corner   fin, kHz  h2 out  h3 out  h5 out  SNDR ideal
=======  ========  ======  ======  ======  ==========
tt       50.8      -84.6   -92.1   -105.6  77.1
tt       199.2     -77.3   -82.7   -94.5   67.6
tt       394.5     -70.0   -78.2   -88.7   61.9
ss_cold  50.8      -80.6   -89.7   -102.2  69.0
ss_cold  199.2     -69.6   -78.4   -90.4   57.6
ss_cold  394.5     -63.1   -73.6   -84.2   51.7
ss_hot   50.8      -79.9   -82.1   -92.8   73.4
ss_hot   199.2     -73.3   -72.4   -81.6   62.5
ss_hot   394.5     -66.4   -67.3   -75.8   56.7
ff_cold  50.8      -87.8   -97.9   -112.7  77.2
ff_cold  199.2     -79.3   -89.0   -101.7  73.6
ff_cold  394.5     -72.2   -84.7   -95.7   69.4
ff_hot   50.8      -80.9   -87.9   -100.8  75.4
ff_hot   199.2     -77.6   -79.7   -90.4   73.3
ff_hot   394.5     -71.6   -74.7   -84.6   69.3
=======  ========  ======  ======  ======  ==========

LP mode, 78.9 kHz at 200 kS/s:

=======  ========  ========  ========  ======  ======  ======  =========  ==========
corner   SNDR out  THD out   SFDR out  h2 out  h3 out  h5 out  SNDR held  SNDR ideal
=======  ========  ========  ========  ======  ======  ======  =========  ==========
tt       64.7      -64.7     64.8      -64.8   -83.0   -104.7  62.5       74.4
ss_cold  62.4      -62.4     62.5      -62.5   -80.0   -97.0   59.5       65.4
ss_hot   63.6      -63.6     63.7      -63.7   -79.0   -92.8   61.2       70.2
ff_cold  65.5      -65.5     65.6      -65.6   -82.8   -106.7  64.4       76.8
ff_hot   65.8      -65.8     66.0      -66.0   -81.8   -104.2  64.4       75.4
=======  ========  ========  ========  ======  ======  ======  =========  ==========

Full mode at the crossings, 394.5 kHz (slow or fast NMOS and PMOS, cold -20 C or hot 85 C, and the supply, as named in ``sweeps/crossings.corners.toml``):

===============  ========  ======  ======  ======  =========  ==========
crossing         SNDR out  h2 out  h3 out  h5 out  SNDR held  SNDR ideal
===============  ========  ======  ======  ======  =========  ==========
fn_sp_cold_1v62  62.2      -62.6   -73.1   -85.2   52.8       55.0
fn_sp_cold_1v98  69.3      -69.5   -84.6   -94.9   61.6       65.5
fn_sp_hot_1v62   64.2      -66.6   -68.4   -77.1   56.2       58.5
fn_sp_hot_1v98   68.6      -71.0   -74.1   -83.5   62.8       65.9
sn_fp_cold_1v62  65.6      -66.3   -74.5   -84.2   58.1       59.9
sn_fp_cold_1v98  71.8      -72.1   -84.0   -94.7   62.6       65.6
sn_fp_hot_1v62   63.5      -66.7   -67.0   -75.5   59.4       61.5
sn_fp_hot_1v98   67.1      -68.9   -73.1   -83.5   62.8       65.9
ff_hot_1v62      64.7      -67.9   -68.3   -76.7   59.5       63.0
ss_cold_rc_low   64.7      -65.2   -75.0   -86.0   53.0       53.8
ff_hot_rc_high   68.1      -70.4   -73.7   -83.1   63.7       67.8
===============  ========  ======  ======  ======  =========  ==========

With M7 at twice the unit density, the same bench read 61.0 dB at ss_hot, 60.3 dB at sn_fp_hot_1v62 and 61.7 dB at fn_sp_cold_1v62 at 394.5 kHz at OUT (The hot corners and the cold tail, case 0), and 69.2 and 62.05 dB at tt and ss_cold. Before the repair of Where the second harmonic came from, it read 58.8 dB at tt and 54.9 dB at ss_cold. Each run's spectra of OUT, the held samples and the reference are in ``spectrum.dat`` in its folder after a run, for example ``build/signoff/linearity/spec/linearity/ss_cold_fin_k_101.0_lp_0.0/spectrum.dat`` for the worst held samples.

What limits it
--------------

At 394.5 kHz in full mode the target at OUT is 64 dB at every CI corner and 62 dB at every crossing. The CI corners meet 64 dB at tt (69.3 dB), ff_cold (71.9) and ff_hot (69.3) and miss it at ss_cold, with 62.7 dB, and at ss_hot, with 63.5 dB. Both still meet the 62 dB of the ``sndr_out`` row. The crossings meet 62 dB at all eleven, the least being fn_sp_cold_1v62 with 62.2 dB, 0.2 dB above the target, and then sn_fp_hot_1v62 with 63.5 dB. The four crossings at 1.98 V read 67.1 to 71.8 dB, and ff_hot_rc_high 68.1 dB. At 199.2 kHz OUT reads 69.0 dB or more at every corner, and at 50.8 kHz 77.7 dB or more. Design failures, Linearity at the hot corners, records the attempts on ss_hot, and Linearity at ss_cold those on the cold tail.

The two misses have different spectra, which match the two causes found in the one-change runs below. At ss_cold the second harmonic leads by 10.5 dB over the third at 394.5 kHz, and the same holds at the cold crossings at 1.62 V (fn_sp_cold_1v62, sn_fp_cold_1v62) and at ss_cold_rc_low, by 8.2 to 10.5 dB. At ss_cold and fn_sp_cold_1v62 the one-change runs put it on the tail M5 near its knee as the tail node follows the input (Where the second harmonic came from, case 5, and The hot corners and the cold tail, cases 5 and 13). At ss_hot h2 and h3 are within 0.9 dB of each other and h5 is at -75.8 dBc, and likewise within 1.8 dB at the hot crossings at 1.62 V (fn_sp_hot_1v62, sn_fp_hot_1v62, ff_hot_1v62). That is a compression at the top of the swing, which the one-change runs at ss_hot and sn_fp_hot_1v62 put on the load M7 near its knee as OUT reaches 1.35 V (The hot corners and the cold tail, cases 9 to 12). At the four crossings at 1.98 V, at ff_hot_rc_high and at tt, ff_cold and ff_hot, h2 leads h3 by 3.1 to 15.1 dB. In full mode the second harmonic at OUT grows by 9.3 (ff_hot) to 17.5 dB (ss_cold) from 50.8 to 394.5 kHz as the loop gain falls.

The held samples are below OUT at every corner, by 4.4 dB (ff_hot) to 11.8 dB (ss_cold) at 394.5 kHz, and at tt and the slow corners most of that is the ADC's sampling network rather than the driver. The reference ADC, fed by an ideal gain of 4, reads 61.9 dB at tt, 51.7 dB at ss_cold and 56.7 dB at ss_hot at 394.5 kHz, and the held samples there are only 0.8 to 2.6 dB below it. At ss_cold its third harmonic is the largest (-55.0 dBc against -59.2 for h2) and lies in quadrature with the signal, which is what a tracking delay that changes with the level gives, from the switch's resistance of up to 1.7 kOhm at that corner (headroom run, schematic). At the six crossings at 1.62 V the reference ADC reads 53.8 to 63.0 dB. The ADC's input network is part of ``benches/fixture.spice``, and its own linearity belongs to the ADC. The held samples reach 62 dB at 50.8 kHz at all five corners, at 199.2 kHz at tt, ff_cold and ff_hot, and at 394.5 kHz at ff_cold and ff_hot, and at the crossings only at fn_sp_hot_1v98, sn_fp_cold_1v98, sn_fp_hot_1v98 and ff_hot_rc_high.

In LP mode at 78.9 kHz OUT reads 62.4 dB at ss_cold, 63.6 at ss_hot, 64.7 at tt, 65.5 at ff_cold and 65.8 at ff_hot, above 62 dB at all five but 4.6 dB below full mode at 394.5 kHz at tt. The second harmonic sets every figure, with h3 15 to 18 dB below it. LP mode runs a quarter of full mode's currents and its loop crosses over about 2.5 times lower (loop crossover, datasheet, Electrical characteristics), while its test frequency is five times lower, so it has about twice the loop gain at 78.9 kHz that full mode has at 394.5 kHz, and its own second-order distortion must be the larger. It is not the sampling kick: OUT read from the same records 1 us after each falling edge of TRACK, with the capacitor off OUT, gives the same SNDR within 0.05 dB at tt, ss_cold and ff_hot (``measure::edge_samples`` on each run's ``linearity.dat``), and so does OUT in full mode at tt and ss_hot 200 ns after the edge. No one-change run has been made in LP mode, so the cause is not known. Two suspects are the output stage, whose current is a quarter of full mode's while the divider's load current on OUT, about 18 to 68 uA over the swing at tt, is the same in both modes, and the switches that reselect Cc and Rz in LP mode. At 200 kS/s the reference ADC reads 65.4 to 76.8 dB, so in LP mode the held samples, 59.5 to 64.4 dB and 1.1 to 2.9 dB below OUT, follow the driver. They reach 62 dB at tt, ff_cold and ff_hot, and not at ss_cold (59.5 dB) or ss_hot (61.2 dB).

In short, the driver's distortion alone leaves SNDR at OUT at 62 dB or more up to 394.5 kHz in full mode at the five corners and the eleven crossings, and at 78.9 kHz in LP mode at the five corners. At 394.5 kHz in full mode it reaches the 64 dB aimed at only at tt, ff_cold and ff_hot. With this ADC the held samples reach it at 50.8 kHz at every corner, and at 394.5 kHz at ff_cold and ff_hot only among the CI corners. Counted with the driver's own noise as the ADC samples it (OUT's ``.noise`` density with the 1 kOhm source noiseless, shaped by the sampling switch and the 2 pF and integrated from 10 Hz to 1 GHz), SNDR at OUT falls below 62 dB at ss_cold, ss_hot and fn_sp_cold_1v62 in full mode at 394.5 kHz, and at ss_cold and ss_hot in LP mode at 78.9 kHz. No bench of the project makes that count.

Where the second harmonic came from
-----------------------------------

Every run in this section was made in an earlier state, before the bias, the divider and the mode driver were drawn. The core alone was extracted and the other leaves came from their schematics, with the divider as four whole units and an estimated 20 fF of wiring on FB, and the mode driver's output still shared the LP pin's name. Each table says whether the core is as first drawn or repaired. Their figures are left as they were measured.

As first drawn, the extracted core lost 8.2 dB (tt) and 5.2 dB (ss_cold) of SNDR at 394.5 kHz against its schematic, and the second harmonic at tt went from -67.5 to -58.9 dBc, while the phase margin moved by less than 0.2 degrees. A C-only extraction adds only linear capacitance, so it must carry the output into a node where a nonlinearity waits. The suspect was VBP, which then fed the gates of both the tail M5 (10 fingers of 40/2) and the load M7 (48 fingers), with 104 fF from M7's drain columns to OUT on it. If VBP follows OUT, the tail current moves in phase with the signal while the pair carries the loop's error voltage, and their product is a second harmonic.

We reran the linearity bench with exactly one change to the extracted core per case, through the command bench ``linearity_diagnosis`` (``sweeps/linearity_diagnosis.tcl``, with its own notes beside it). Every case is in full mode at 394.5 kHz. The huge resistors and capacitors and the ideal current source exist only in those decks, never in the product.

====  ====================================================================  ========  ======  ======  ========  ======  ======
case  change to the extracted core as first drawn                           tt SNDR   tt h2   tt h3   ss_cold   ss h2   ss h3
====  ====================================================================  ========  ======  ======  ========  ======  ======
0     none                                                                  58.8      -58.9   -77.7   54.9      -55.0   -70.2
1     M5's gate on a node of its own, fed from VBP through 1 MOhm, 1 uF     71.5      -72.9   -78.0   61.7      -62.4   -70.8
2     VBP held to VDD by 1 uF                                               72.0      -73.4   -78.5   61.9      -62.6   -71.1
3     the 104 fF between OUT and VBP removed                                65.3      -65.5   -78.1   59.0      -59.4   -70.6
4     case 1 with the supply at 1.8 V (ss_cold only)                                                  69.7      -70.1   -81.5
5     M5 replaced by an ideal current of its own operating value            72.5      -74.1   -78.6   74.4      -78.4   -77.3
6     none, schematic core                                                  67.1      -67.5   -78.4   60.1      -60.5   -71.0
7     case 1 with M5 alone 180 mV higher, so it sees 1.8 V at ss_cold       72.4      -74.1   -78.4   67.2      -67.9   -76.3
====  ====================================================================  ========  ======  ======  ========  ======  ======

SNDR at OUT is in dB and the harmonics in dBc. What the cases show:

- VBP reaching M5's gate was the main cause at tt. Holding M5's gate apart (case 1) or VBP itself (case 2) took h2 down by 14 dB, and the two agree within 0.5 dB, so M7's gate moving with VBP costs little and the harm is done through M5.
- The extracted OUT-VBP capacitor was only part of the coupling. Removing it (case 3) recovers half of case 1's gain, and the schematic core (case 6) is 4.4 dB below case 1 at tt, so VBP follows OUT in the schematic too. A later AC run showed that path to be M7 itself: with M7's gate held apart, VBP stops moving.
- At ss_cold a second cause remains, M5 as a current source near its knee. An ideal tail (case 5) gains 12.6 dB over case 1, and 180 mV more headroom for M5 alone (case 7) takes h3 nearly to the ideal tail's figure. The rest is M5's current changing with its VSD as the tail follows the input, which also sets the schematic core's figures.

The repair gives M5 a line of its own, VBT, at a third of the unit density and L = 2.5, and feeds VBP and VBT one way through a long NMOS mirror, so that OUT's pull on VBP stays on VBP (see Design failures, Distortion through VBP). The same cases on the repaired core, still in the earlier state, from ``signoff sim signoff/parvane.toml linearity_diagnosis --corner tt,ss_cold --at lp=0 --at fin_k=101 --at case=0,1,5,8 -j 2 --out build/signoff/diagnosis_repaired``. Case 0 there agreed within 0.1 dB with the linearity runs of the same state made with every leaf extracted:

====  =====================================================  ========  ======  ======  ========  ======  ======
case  change to the repaired core                            tt SNDR   tt h2   tt h3   ss_cold   ss h2   ss h3
====  =====================================================  ========  ======  ======  ========  ======  ======
0     none                                                   69.3      -70.1   -77.7   62.0      -62.6   -71.8
1     M5's gate (VBT) on a node of its own, 1 MOhm, 1 uF     70.2      -71.2   -77.7   62.2      -62.9   -71.8
5     M5 replaced by an ideal current                        72.8      -74.7   -78.2   72.4      -78.2   -75.0
8     the 144 fF between tail and VBT removed                70.2      -71.3   -77.7   62.2      -62.9   -71.8
====  =====================================================  ========  ======  ======  ========  ======  ======

The tail's bias line is now nearly clean. What M5's gate still picks up comes from its own drain columns (case 8, 0.9 dB at tt), and the rest at ss_cold is M5's output characteristic (case 5). The design failures record the three attempts made on that last part.

The hot corners and the cold tail
---------------------------------

With the repaired core, the linearity bench at 394.5 kHz in full mode, 0.96 V pp at OUT, reads 61.0 dB at OUT at ss_hot, 60.3 dB at the crossing with slow NMOS, fast PMOS, 1.62 V and 85 C (sn_fp_hot_1v62) and 61.7 dB at the crossing with fast NMOS, slow PMOS, 1.62 V and -20 C (fn_sp_cold_1v62), against 69.3 dB at tt. The spectra differ. Hot, h3 and h5 rise to meet h2, which is what a compression at one end of the swing gives. The suspect is the load M7 (24 fingers of 40/2 lvt on VBP, at twice the unit density), whose VSD shrinks toward its Vdsat as OUT rises to 1.35 V. Its ``load_headroom`` on the schematic is 31.3 mV at sn_fp_hot_1v62 and 54 mV at ss_hot (see Crossings). Cold, h2 leads as at ss_cold, and the suspect is again the tail M5, whose current changes with its VSD as the tail node follows the input.

We ran the diagnosis bench with one change per case on the extracted leaves, as before. The crossings are corners of ``sweeps/crossings.toml``, which carries the ``linearity`` and ``linearity_diagnosis`` benches for this (no row uses them). At the hot corners the cases are M7 at the unit density, M7 replaced by an ideal current, the swing cut to 0.8 V pp and the supply at 1.8 V, plus VBP held stiff (case 2). After the repair VBP feeds only M7's gates, so case 2 now tells whether OUT reaches M7's current through its gate line, which the ideal M7 would remove together with M7's own output characteristic. At the cold crossing the cases are M5 at twice its length and the ideal tail. Each case is described in the diagnosis bench's own notes.

The figures below are from the extracted leaves. SNDR at OUT is in dB and the harmonics at OUT in dBc:

====  ====================================  ===============  ========  ======  ======  ======
case  change                                corner           SNDR out  h2 out  h3 out  h5 out
====  ====================================  ===============  ========  ======  ======  ======
0     none                                  ss_hot           61.0      -64.5   -64.6   -72.4
9     M7 at the unit density                ss_hot           63.5      -66.4   -67.3   -75.9
10    ideal M7 current (522 uA)             ss_hot           68.1      -70.0   -74.3   -83.8
11    swing cut to 0.8 V pp                 ss_hot           65.9      -67.3   -71.9   -83.5
12    supply at 1.8 V                       ss_hot           67.2      -69.7   -71.8   -81.6
2     VBP held stiff                        ss_hot           61.1      -64.6   -64.7   -72.5
0     none                                  sn_fp_hot_1v62   60.3      -64.4   -63.8   -71.3
9     M7 at the unit density                sn_fp_hot_1v62   63.6      -66.8   -67.1   -75.6
10    ideal M7 current (490 uA)             sn_fp_hot_1v62   68.5      -70.2   -75.0   -85.2
11    swing cut to 0.8 V pp                 sn_fp_hot_1v62   66.1      -68.0   -71.2   -82.5
12    supply at 1.8 V                       sn_fp_hot_1v62   67.4      -69.7   -72.0   -82.4
2     VBP held stiff                        sn_fp_hot_1v62   60.5      -64.6   -63.9   -71.5
0     none                                  fn_sp_cold_1v62  61.7      -62.3   -71.7   -82.6
13    M5 at twice its length                fn_sp_cold_1v62  64.9      -65.8   -73.3   -83.3
5     ideal tail current (94.8 uA)          fn_sp_cold_1v62  73.5      -79.0   -76.0   -83.7
====  ====================================  ===============  ========  ======  ======  ======

They come from these commands, run from the project's root after ``make all``. They ran one after the other, except that the two runs at vdd = 1.8 V ran side by side, and so did the two of case 2, so that never more than two simulations ran at once::

    signoff sim signoff/parvane.toml linearity_diagnosis --corner ss_hot --at lp=0 --at fin_k=101 --at case=0,9,10,11 -j 2 --out build/signoff/diag_hot
    signoff sim sweeps/crossings.toml linearity_diagnosis --corner sn_fp_hot_1v62 --at lp=0 --at fin_k=101 --at case=0,9,10,11 -j 2 --out build/signoff/diag_crossing_hot
    signoff sim signoff/parvane.toml linearity_diagnosis --corner ss_hot --at vdd=1.8 --at lp=0 --at fin_k=101 --at case=12 -j 1 --out build/signoff/diag_hot_vdd18
    signoff sim sweeps/crossings.toml linearity_diagnosis --corner sn_fp_hot_1v62 --at vdd=1.8 --at lp=0 --at fin_k=101 --at case=12 -j 1 --out build/signoff/diag_crossing_hot_vdd18
    signoff sim signoff/parvane.toml linearity_diagnosis --corner ss_hot --at lp=0 --at fin_k=101 --at case=2 -j 1 --out build/signoff/diag_hot_stiff
    signoff sim sweeps/crossings.toml linearity_diagnosis --corner sn_fp_hot_1v62 --at lp=0 --at fin_k=101 --at case=2 -j 1 --out build/signoff/diag_crossing_hot_stiff
    signoff sim sweeps/crossings.toml linearity_diagnosis --corner fn_sp_cold_1v62 --at lp=0 --at fin_k=101 --at case=0,13,5 -j 2 --out build/signoff/diag_crossing_cold

Each run took 3.0 to 4.4 minutes on one thread. No case failed.

What the cases show
~~~~~~~~~~~~~~~~~~~

The hot loss is M7 near its knee at the top of the swing. With an ideal M7 current (case 10), SNDR at OUT rises by 7.1 dB at ss_hot and 8.1 dB at the crossing, to 68.1 and 68.5 dB. h3 falls by 9.7 and 11.2 dB and h5 by 11.4 and 13.9 dB, and h2 by nearly 6 dB too, because a compression at one end of the swing makes even harmonics as well. Holding VBP stiff (case 2) gains only 0.1 dB, so M7's gate line stays clean after the repair and all of case 10's gain is M7's own drain characteristic as its VSD approaches Vdsat.

The swing confirms where it happens. Cutting the amplitude by 1.6 dB (0.96 to 0.8 V pp, case 11) takes h3 down by 7.4 dB and h5 by 11 dB, where a smooth nonlinearity would give 3.2 and 6.3 dB. The distortion therefore grows much faster than the signal near the top of the swing, where OUT reaches 1.35 V and M7 has the least VSD. The supply at 1.8 V (case 12) gives M7 180 mV more VSD at the same OUT and gains 6.2 dB at ss_hot and 7.0 dB at the crossing. That is within about 1 dB of the ideal M7, with h3 2.6 to 3 dB above it, so 180 mV more leaves only a small share to M7.

M7 at the unit density (case 9) is worth 2.5 dB at ss_hot and 3.2 dB at the crossing, which is less than half of case 10. It lowers M7's Vdsat by about 60 mV (``load_headroom`` at sn_fp_hot_1v62 was 93.5 mV at the unit density against 31.3 mV now, see Crossings) and takes the crossing to 63.6 dB, above 62 dB. At ss_hot, however, it stops at 63.5 dB, below the 64 dB we aim for at every CI corner, and h3 stays 7 to 8 dB above the ideal M7's. The density alone is therefore not the whole repair. The margin that M7 needs at 1.35 V out lies between the 60 mV that the density gives and the 180 mV of case 12. The repaired design, with M7 drawn as 48 fingers of 40/2 at the unit density, now reads 63.5 dB at ss_hot in the linearity bench (Results), where case 9 read 63.5.

With M7 now drawn at the unit density, the same two cases ran once more at ss_hot (``signoff sim signoff/parvane.toml linearity_diagnosis --corner ss_hot --at lp=0 --at fin_k=101 --at case=9,10 -j 2``, extracted leaves). Case 9, which now halves M7's density again, reads 64.5 dB, and case 10, the ideal M7 current, 68.0 dB, against 63.6 dB for the design. So what is left at ss_hot is still M7's drain characteristic, and each further halving of its density is worth under 1 dB.

The cold loss is M5, as at ss_cold. An ideal tail current (case 5) gains 11.8 dB at fn_sp_cold_1v62, to 73.5 dB, and takes h2 down by 16.7 dB. M5 at twice its length at the same density (case 13, the VBT diode scaled alike) gains 3.2 dB, to 64.9 dB, and takes h2 down by only 3.5 dB, where twice the output resistance from channel-length modulation alone would give about 6 dB. At the top of the input range M5 keeps only 52.3 mV above its Vdsat at this crossing (``tail_headroom``, see Crossings), and close to the knee a longer channel helps less. M5's length is therefore a lever worth about 3 dB at the cold crossing, and the rest of the ideal tail's gain needs more headroom for M5 or a tail current that does not follow its VSD.

The held samples read 52.6 to 60.9 dB over these runs and gain less than OUT in every case, because the ADC's sampling network limits them. The reference ADC behind an ideal gain of 4 reads 56.7 dB at ss_hot, 61.5 dB at sn_fp_hot_1v62 and 54.9 dB at fn_sp_cold_1v62 at the full swing and the corner's own supply.
