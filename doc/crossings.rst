Crossings
=========

CI's five corners move both transistor types, the supply and the passives the same way. Several of Parvane's margins, however, set one device type against the other: the tail M5 lives on what the PMOS pair's VSG leaves of the supply, the INN-side pair device on what the NMOS mirror's VGS leaves below the pair, and the lvt NMOS switches on n1's level, which the NMOS mirror sets. So we ran each block's shortest bench once, outside CI, at the corners where those pull apart: both mixed process corners at both temperatures and both supplies, fast and hot at the low supply, and the passives at the opposite extreme to the transistors.

The run
-------

The table below was printed by::

    make crossings

which runs ``signoff run sweeps/crossings.toml -j 2`` and ``signoff run sweeps/crossings_headroom.toml -j 2`` (two ngspice runs at a time) and formats each run's ``spec/values.csv`` with ``sweeps/crossings_table.tcl``. Both configurations live outside signoff/ with their own limits files, which share the corners of ``sweeps/crossings.corners.toml``, so CI runs neither. ``sweeps/crossings.toml`` simulates all four leaves as extracted from their layouts, as CI does. The headroom bench reads devices of the core by ``@m``, which the extraction renumbers, so ``sweeps/crossings_headroom.toml`` runs it with every block from its schematic. A C-only extraction moves no operating point.

The benches are loop, closed_loop, settle, startup, mode_change, overload, shutdown and wake on the extracted leaves, and headroom on the schematic. ``sweeps/crossings.toml`` also carries function, linearity and linearity_diagnosis, which no row uses, so that they can be run by hand at a crossing (see Linearity, section The hot corners and the cold tail). The crossing configurations hold the specification's bounds on gain, settle_full, bandwidth_low, phase_margin and startup, and the project's own headroom, switch, mode_recovery, overload, shutdown_current and wake rows, all copied unchanged.

Corners
-------

The kit's library names its mixed corners against their contents. signoff's process ``sf`` loads ``parameters_fet_sf.spice``, which lowers the nfet_01v8 threshold by 27 mV (mobility up 5%) and makes the pfet_01v8 threshold 37 mV larger in magnitude (mobility down 10%, and 149 mV for pfet_01v8_lvt). That is fast NMOS with slow PMOS. Process ``fs`` loads ``parameters_fet_fs.spice``, which does the reverse. We checked the include line in each run's deck and name the crossings by their shifts.

================  =======  ======  ======  =====  ======  ========
crossing          process  NMOS    PMOS    VDD    temp    passives
================  =======  ======  ======  =====  ======  ========
fn_sp_cold_1v62   sf       fast    slow    1.62   -20 C   typical
fn_sp_cold_1v98   sf       fast    slow    1.98   -20 C   typical
fn_sp_hot_1v62    sf       fast    slow    1.62   85 C    typical
fn_sp_hot_1v98    sf       fast    slow    1.98   85 C    typical
sn_fp_cold_1v62   fs       slow    fast    1.62   -20 C   typical
sn_fp_cold_1v98   fs       slow    fast    1.98   -20 C   typical
sn_fp_hot_1v62    fs       slow    fast    1.62   85 C    typical
sn_fp_hot_1v98    fs       slow    fast    1.98   85 C    typical
ff_hot_1v62       ff       fast    fast    1.62   85 C    low
ss_cold_rc_low    ss       slow    slow    1.62   -20 C   low
ff_hot_rc_high    ff       fast    fast    1.98   85 C    high
================  =======  ======  ======  =====  ======  ========

ff_hot_1v62 keeps ff_hot's low passives, so only the supply differs from the CI corner.

Results
-------

Units are those of the rows: dB, ns, MHz, degrees and us in the first table, ns in the second, and V, mV and Ohm in the third. Every row is met at every crossing, and both runs ended in SIGNOFF PASS. A miss would be in bold. The tables are from one run of ``make crossings`` on the present circuits: M7 as 48 fingers of 40/2 at the unit density of 10 uA a finger with its VBP diode of two fingers, the LP units of the root at 40/1.8, so that LP mode carries a quarter of full mode's currents, and the divider of 21 res_high_po_5p73 segments. The first two tables come from all four leaves extracted and the third from the schematic. EN is tied to VDD through its 1 kOhm in every bench but shutdown and wake.

===============  =========  =========  ================  ==================  =================  =================  ============  ============
crossing         gain lp=0  gain lp=1  settle_full lp=0  bandwidth_low lp=1  phase_margin lp=0  phase_margin lp=1  startup lp=0  startup lp=1
===============  =========  =========  ================  ==================  =================  =================  ============  ============
limit            >=65       >=65       <=500             >=0.8               >=55               >=55               <=20          <=20
fn_sp_cold_1v62  78.85      70.52      160.3             2.371               69.8               78.66              2.311         3.359
fn_sp_cold_1v98  78.21      71.37      149.3             2.639               69.09              78.61              2.284         3.264
fn_sp_hot_1v62   75.57      69.02      193.5             1.999               70.94              79.03              2.291         3.171
fn_sp_hot_1v98   75.73      69.61      185               2.15                70.44              79                 2.271         3.096
sn_fp_cold_1v62  77.64      70.85      148.5             2.618               69.47              78.68              2.173         2.822
sn_fp_cold_1v98  77.52      71.56      139.9             2.876               68.66              78.62              2.152         2.745
sn_fp_hot_1v62   74.25      68.9       194.4             2.2                 71.31              79.01              2.257         2.679
sn_fp_hot_1v98   74.61      69.4       187               2.354               70.77              78.96              2.244         2.631
ff_hot_1v62      74.87      67.84      174.7             2.414               69.64              77.28              2.209         2.769
ss_cold_rc_low   77.45      69.24      142.6             2.846               68.17              76.59              2.249         3.205
ff_hot_rc_high   76.18      70.58      192.8             1.97                71.94              80.79              2.252         2.754
===============  =========  =========  ================  ==================  =================  =================  ============  ============

===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========
crossing         mode_recovery lp=0  mode_recovery lp=1  overload_full lp=0  overload_low lp=1  shutdown_current lp=0  shutdown_current lp=1  wake lp=0  wake lp=1
===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========
limit            <=1000              <=1000              <=500               <=2500             <=5                    <=5                    <=5        <=5
fn_sp_cold_1v62  568.8               320.5               269.4               514.4              0.01534                0.01597                0.8412     1.996
fn_sp_cold_1v98  532                 311.5               222.5               757.2              0.0159                 0.01654                0.8152     1.873
fn_sp_hot_1v62   754                 431.2               345.4               572                0.02756                0.02487                0.8126     1.772
fn_sp_hot_1v98   723                 422.6               296.1               858.9              0.03217                0.02939                0.7948     1.699
sn_fp_cold_1v62  616                 365.5               282.2               491.6              0.01919                0.01995                0.6818     1.441
sn_fp_cold_1v98  585.3               357.9               243.7               799.5              0.02025                0.02105                0.665      1.349
sn_fp_hot_1v62   787.4               491.5               392                 552.7              3.728                  3.678                  0.7033     1.323
sn_fp_hot_1v98   759                 482.4               338.9               895.6              3.969                  3.915                  0.6897     1.276
ff_hot_1v62      757.3               446.7               339.4               658.9              1.152                  1.13                   0.685      1.397
ss_cold_rc_low   545.1               308.6               247.3               628.1              0.01704                0.01783                0.7749     1.866
ff_hot_rc_high   797.6               487.6               341.1               966.6              1.31                   1.286                  0.7258     1.37
===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========

===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
crossing         reference_compliance  tail_headroom  pair_headroom  load_headroom  rz_switch  cb_switch  park_switch  adc_switch
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
limit            >=0.3                 >=50           >=0            >=0            <=55       <=147      <=1500       <=2000
fn_sp_cold_1v62  0.7982                52.34          461            150.2          9.851      24.62      305.2        1252
fn_sp_cold_1v98  1.155                 404.3          455.2          508.5          4.62       11.55      164.7        546.3
fn_sp_hot_1v62   0.9498                199.3          238.9          112.8          13.49      33.74      377.5        918.7
fn_sp_hot_1v98   1.294                 553.9          233.1          471.2          7.018      17.55      230.1        558.8
sn_fp_cold_1v62  0.8892                113.9          319.3          121.6          29.04      72.8       640.7        849.7
sn_fp_cold_1v98  1.213                 468.3          314.1          479.6          6.216      15.55      218          444.2
sn_fp_hot_1v62   0.9433                271.3          103.9          89.61          26.26      65.76      612.7        782.7
sn_fp_hot_1v98   1.266                 626.2          98.58          447.7          8.901      22.27      291.9        493.7
ff_hot_1v62      0.9945                242.1          176.8          93.41          13.02      32.54      355.9        662.9
ss_cold_rc_low   0.8392                75.99          383.7          144.7          24.8       62.14      613.4        1723
ff_hot_rc_high   1.318                 597.1          171.4          451.4          6.703      16.75      213.7        438.9
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========

Against the run before, with M7 at twice the unit density, LP mode at about 27.5% of full mode's currents and the earlier divider, every time row rose and so did the leakage at the hot crossings:

- settle_full rose by 10 to 56%, to 194.4 ns at most (sn_fp_hot_1v62).
- mode_recovery rose by 51 to 94% in full mode, to 797.6 ns at ff_hot_rc_high, and by 25 to 136% in LP mode, to 491.5 ns at sn_fp_hot_1v62.
- overload_full rose by 5 to 15%, to 392 ns, and overload_low by 3 to 48%, to 966.6 ns at ff_hot_rc_high.
- wake rose by 17 to 34% in full mode and by 26 to 79% in LP mode, to 0.84 and 2.00 us at fn_sp_cold_1v62.
- startup rose by 5 to 20%, to 3.36 us in LP mode at fn_sp_cold_1v62.
- shutdown_current rose by 31 to 39% at the hot crossings with fast PMOS, to 3.97 uA at sn_fp_hot_1v98.
- bandwidth_low fell by 6 to 8%, the gain by 0.7 to 1.3 dB and the phase margin by 1.4 to 2.2 degrees in full mode and 0.8 to 1.2 degrees in LP mode.
- load_headroom rose at every crossing, from 31.3 to 89.6 mV at its least (sn_fp_hot_1v62).

In the schematic table nothing else moved by more than 5%. reference_compliance, tail_headroom, pair_headroom and the ADC switch held to 0.1%, and the park switch, which is on in LP mode only, fell by up to 4%. The three changes went in together and this run cannot split the moves between them. M7's gate capacitance on VBP and its drain capacitance on OUT both doubled, which fits the slower large-signal rows, but we did not test that.

The smallest margins are the LP gain of 67.8 dB at ff_hot_1v62, the full-mode phase margin of 68.2 degrees at ss_cold_rc_low, the LP bandwidth of 1.97 MHz at ff_hot_rc_high, the full-mode mode recovery of 798 ns at ff_hot_rc_high against its 1000 ns, the full-mode overload recovery of 392 ns at sn_fp_hot_1v62 against its 500 ns, and the shutdown current of 3.97 uA at sn_fp_hot_1v98 against its 5 uA.

The shutdown current is largest with slow NMOS and fast PMOS at 85 C, 3.97 uA at 1.98 V and 3.73 uA at 1.62 V, against 1.3 uA at ff_hot_rc_high, because the fast lvt PMOS of M5 and M7 leak most there with their gates at VDD. M5 and M7 now hold 3520 um of it, M7 1920 um. With M7 at half that width, a schematic run at sn_fp_hot_1v98 (``signoff sim sweeps/crossings.toml shutdown --corner sn_fp_hot_1v98 --schematic``, devices read by ``@m`` from the transient) put 1.1 uA of the 2.9 uA in M7, 1.3 uA in M5 and 0.14 uA in the pull-up on VBT, which leaks through the line mirror while its gate node nt drifts down only slowly with slow NMOS. That split was not rerun at the present width. The rise of 1.1 uA is what doubling M7's width would give. The row's 5 uA holds. The slowest wake-up is 2.00 us in LP mode at fn_sp_cold_1v62, where the slow PMOS root needs the longest to pull its lines down.

The tail's headroom
-------------------

The project's own row ``tail_headroom`` is now met at every crossing. Before M5 had its own line it missed at two of them, with 4.4 mV at fn_sp_cold_1v62 and 27 mV at ss_cold_rc_low. The least margin is still at fn_sp_cold_1v62, where the fast-NMOS, slow-PMOS corner raises the pfet_01v8 threshold by 37 mV and lowers its mobility by 10%. That puts the pair's VSG 27 mV above ss_cold's and leaves M5 126 mV of VSD at 337.5 mV in. At a third of the unit density and L = 2.5, M5's Vdsat there is 73 mV, so it keeps 52.3 mV against 50. Design failures, under Tail headroom at the top of the input range, has the attempts that led here.

M7 now runs at the unit density, so ``load_headroom`` is back near its figures from before M5 had a line of its own. It keeps 89.6 mV at sn_fp_hot_1v62 (slow NMOS, fast PMOS, 1.62 V, 85 C), where it had 31.3 mV at twice the unit density and 93.5 mV at the unit density before that. The row's bound is 0 mV.

The design review expected the INN-side pair device to lose saturation at 85 C with fast PMOS and slow NMOS. That crossing has the smallest ``pair_headroom`` of all, 98.6 mV at sn_fp_hot_1v98, and it holds because of the lvt mirror.

Not run here
------------

The noise, offset, power, function, resistor and linearity benches were not run at the crossings, and neither was a mismatch run.
