Linearity
=========

Parvane feeds a 10-bit SAR ADC at 1 MS/s, so its distortion at full scale should stay below the ADC's own 62 dB of SNDR. We drive the whole circuit in full mode with a coherent sine of 0.96 V pp at OUT, let the ADC's bottom-plate sampling take 256 samples at 1 MS/s, and compute the spectra of what OUT and the held capacitor show at the sampling instants. All four leaves are simulated as extracted from their layouts (capacitance only), as in every run of ``signoff/parvane.toml``.

The testbench
-------------

``benches/linearity.sp`` places the top level through the shared harness and drives INP through the usual 1 kOhm from a sine of 0.12 V amplitude around 212.5 mV. The input frequency is fin = fin_k/256 MHz, and fin_k must be odd so that 256 samples land on 256 different phases of the sine. The ADC clocks and ``bench_adc`` are those of the function bench. The transient runs 260 periods of 1 us with a 1 ns step, and the first four periods are dropped, which leaves the circuit time to settle from its operating point.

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

The tables below come from::

    make linearity

which runs ``signoff sim signoff/parvane.toml linearity --corner tt,ss_cold --at lp=0 --at fin_k=13,51,101 -j 2 --out build/signoff/linearity``. fin_k = 13, 51 and 101 give 50.8, 199.2 and 394.5 kHz. The figures here come from one ``make linearity`` with the shutdown devices drawn. Before they were added, the same six runs gave figures within 0.1 dB of these. No row uses the bench, so a whole sign-off run lists it under "not run, as no row uses them", and ``make linearity`` is part of neither ``make all`` nor ``make test``. CI does not run it.

Results
-------

SNDR and SFDR are in dB, THD in dBc. Every figure is from the six runs above, with all four leaves extracted and M5 on its own line (see Where the second harmonic came from).

=======  ========  ========  ========  ========  =========  =========  =========
corner   fin, kHz  SNDR out  THD out   SFDR out  SNDR held  THD held   SFDR held
=======  ========  ========  ========  ========  =========  =========  =========
tt       50.8      84.3      -84.3     85.2      74.3       -74.5      74.9
tt       199.2     75.9      -75.9     77.3      65.2       -65.2      65.7
tt       394.5     69.2      -69.2     70.0      59.2       -59.2      59.7
ss_cold  50.8      79.6      -79.6     80.4      68.1       -68.6      71.4
ss_cold  199.2     68.3      -68.3     69.1      56.9       -57.4      60.8
ss_cold  394.5     62.0      -62.1     62.6      50.9       -51.4      54.7
=======  ========  ========  ========  ========  =========  =========  =========

The second and third harmonics, in dBc, and the reference ADC's SNDR in dB:

=======  ========  ======  ======  =======  =======  ==========  ========  ========
corner   fin, kHz  h2 out  h3 out  h2 held  h3 held  SNDR ideal  h2 ideal  h3 ideal
=======  ========  ======  ======  =======  =======  ==========  ========  ========
tt       50.8      -85.2   -91.9   -74.9    -91.5    76.9        -77.9     -94.0
tt       199.2     -77.3   -82.4   -65.7    -80.0    67.6        -68.2     -90.7
tt       394.5     -70.0   -77.8   -59.7    -75.0    61.8        -62.4     -86.4
ss_cold  50.8      -80.4   -88.1   -71.4    -74.1    69.0        -75.0     -72.7
ss_cold  199.2     -69.1   -76.8   -60.8    -62.4    57.6        -65.0     -60.9
ss_cold  394.5     -62.6   -71.8   -54.7    -56.3    51.7        -59.2     -55.0
=======  ========  ======  ======  =======  =======  ==========  ========  ========

Before the repair, with the core as first drawn in the earlier state described under Where the second harmonic came from, the same runs read 58.8 dB at tt and 54.9 dB at ss_cold at 394.5 kHz at OUT, 68.1 and 63.6 dB at 199.2 kHz, and 82.3 and 77.0 dB at 50.8 kHz. The held-sample spectrum of the worst case is in ``build/signoff/linearity/spec/linearity/ss_cold_fin_k_101.0_lp_0.0/spectrum.dat`` after a run, and every other case has its own in its folder.

What limits it
--------------

The driver now reaches 10-bit class at OUT at every frequency and corner run. The least is 62.05 dB at ss_cold and 394.5 kHz, which meets the 62 dB target by 0.05 dB, and 69.2 dB at tt, against a target of 66 dB. The second harmonic still sets every figure, and it grows by 15 to 18 dB from 50.8 to 394.5 kHz as the loop gain falls (in the CI run's loop bench the crossover is 5.2 MHz at tt and 5.1 MHz at ss_cold, and about 23 dB of loop gain is left at 394.5 kHz). At ss_cold what remains is M5's current changing with its VSD as the tail node follows the input. With an ideal tail current the same deck read 72.4 dB there in the earlier state (case 5 of the repaired core below).

The held samples are 10 to 11.5 dB below OUT, and the difference comes from the ADC's sampling network rather than the driver. The reference ADC, fed by an ideal gain of 4, reaches only 61.8 dB at tt and 394.5 kHz, and 57.6 and 51.7 dB at ss_cold at 199.2 and 394.5 kHz. At ss_cold its third harmonic is the largest and lies in quadrature with the signal, which is what a tracking delay that changes with the level gives, from the switch's resistance of up to 1.7 kOhm at that corner (headroom run, schematic). The ADC's input network is part of ``benches/fixture.spice``, and its own linearity belongs to the ADC.

In short, Parvane with this ADC reaches 10-bit class SNDR in the held samples at 50.8 kHz at both corners and at 199.2 kHz at tt, where the reference ADC alone reaches it too. The driver alone reaches it up to 394.5 kHz at both corners.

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

The repair gives M5 a line of its own, VBT, at a third of the unit density and L = 2.5, and feeds VBP and VBT one way through a long NMOS mirror, so that OUT's pull on VBP stays on VBP (see Design failures, Distortion through VBP). The same cases on the repaired core, still in the earlier state, from ``signoff sim signoff/parvane.toml linearity_diagnosis --corner tt,ss_cold --at lp=0 --at fin_k=101 --at case=0,1,5,8 -j 2 --out build/signoff/diagnosis_repaired``. Case 0 there agrees with the tables of Results, made with every leaf extracted, within 0.1 dB:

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

M7 at the unit density (case 9) is worth 2.5 dB at ss_hot and 3.2 dB at the crossing, which is less than half of case 10. It lowers M7's Vdsat by about 60 mV (``load_headroom`` at sn_fp_hot_1v62 was 93.5 mV at the unit density against 31.3 mV now, see Crossings) and takes the crossing to 63.6 dB, above 62 dB. At ss_hot, however, it stops at 63.5 dB, below the 64 dB we aim for at every CI corner, and h3 stays 7 to 8 dB above the ideal M7's. The density alone is therefore not the whole repair. The margin that M7 needs at 1.35 V out lies between the 60 mV that the density gives and the 180 mV of case 12.

The cold loss is M5, as at ss_cold. An ideal tail current (case 5) gains 11.8 dB at fn_sp_cold_1v62, to 73.5 dB, and takes h2 down by 16.7 dB. M5 at twice its length at the same density (case 13, the VBT diode scaled alike) gains 3.2 dB, to 64.9 dB, and takes h2 down by only 3.5 dB, where twice the output resistance from channel-length modulation alone would give about 6 dB. At the top of the input range M5 keeps only 52.3 mV above its Vdsat at this crossing (``tail_headroom``, see Crossings), and close to the knee a longer channel helps less. M5's length is therefore a lever worth about 3 dB at the cold crossing, and the rest of the ideal tail's gain needs more headroom for M5 or a tail current that does not follow its VSD.

The held samples read 52.6 to 60.9 dB over these runs and gain less than OUT in every case, because the ADC's sampling network limits them. The reference ADC behind an ideal gain of 4 reads 56.7 dB at ss_hot, 61.5 dB at sn_fp_hot_1v62 and 54.9 dB at fn_sp_cold_1v62 at the full swing and the corner's own supply.
