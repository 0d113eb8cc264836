Crossings
=========

CI's five corners move both transistor types, the supply and the passives the same way. Several of Parvane's margins, however, set one device type against the other: the tail M5 lives on what the PMOS pair's VSG leaves of the supply, the INN-side pair device on what the NMOS mirror's VGS leaves below the pair, and the lvt NMOS switches on n1's level, which the NMOS mirror sets. So we ran each block's shortest bench once, outside CI, at the corners where those pull apart: both mixed process corners at both temperatures and both supplies, fast and hot at the low supply, and the passives at the opposite extreme to the transistors.

The run
-------

The table below was printed by::

    make crossings

which runs ``signoff run sweeps/crossings.toml -j 2`` and ``signoff run sweeps/crossings_headroom.toml -j 2`` (two ngspice runs at a time) and formats each run's ``spec/values.csv`` with ``sweeps/crossings_table.tcl``. Both configurations live outside signoff/ with their own limits files, which share the corners of ``sweeps/crossings.corners.toml``, so CI runs neither. ``sweeps/crossings.toml`` simulates parvane_ota as extracted from its layout, as CI does, with the other blocks from their schematics. The headroom bench reads devices of the core by ``@m``, which the extraction renumbers, so ``sweeps/crossings_headroom.toml`` runs it with every block from its schematic. A C-only extraction moves no operating point.

The benches are loop, closed_loop, settle, startup, mode_change and overload on the extracted core, and headroom on the schematic. The crossing configurations hold the specification's bounds on gain, settle_full, bandwidth_low, phase_margin and startup, and the project's own headroom, switch, mode_recovery and overload rows, all copied unchanged.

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

Units are those of the rows: dB, ns, MHz, degrees and us in the first table, ns in the second, and V, mV and Ohm in the third. Every row is met at every crossing, and both runs ended in SIGNOFF PASS. A miss would be in bold.

===============  =========  =========  ================  ==================  =================  =================  ============  ============
crossing         gain lp=0  gain lp=1  settle_full lp=0  bandwidth_low lp=1  phase_margin lp=0  phase_margin lp=1  startup lp=0  startup lp=1
===============  =========  =========  ================  ==================  =================  =================  ============  ============
limit            >=65       >=65       <=500             >=0.8               >=55               >=55               <=20          <=20
fn_sp_cold_1v62  79.61      71.73      107.8             2.573               71.92              79.74              2.178         3.019
fn_sp_cold_1v98  78.95      72.43      124.7             2.856               71.29              79.7               2.147         2.928
fn_sp_hot_1v62   76.28      69.98      129.5             2.153               72.76              79.96              2.086         2.775
fn_sp_hot_1v98   76.56      70.53      118.9             2.315               72.29              79.91              2.061         2.709
sn_fp_cold_1v62  78.37      72.04      121.3             2.89                71.46              79.74              1.966         2.497
sn_fp_cold_1v98  78.3       72.65      123.6             3.166               70.74              79.7               1.94          2.43
sn_fp_hot_1v62   75.24      69.86      130.8             2.401               72.87              79.96              2.108         2.22
sn_fp_hot_1v98   75.85      70.34      120.4             2.563               72.35              79.91              2.097         2.185
ff_hot_1v62      75.68      68.94      155.5             2.65                70.97              77.96              2.048         2.293
ss_cold_rc_low   78.1       70.39      129.3             3.104               69.94              77.46              2.097         2.846
ff_hot_rc_high   77.3       71.57      144.3             2.136               73.93              81.93              2.122         2.299
===============  =========  =========  ================  ==================  =================  =================  ============  ============

===============  ==================  ==================  ==================  =================
crossing         mode_recovery lp=0  mode_recovery lp=1  overload_full lp=0  overload_low lp=1
===============  ==================  ==================  ==================  =================
limit            <=1000              <=1000              <=500               <=2500
fn_sp_cold_1v62  303                 141.6               254.4               494.1
fn_sp_cold_1v98  274.8               119.6               207.7               582.3
fn_sp_hot_1v62   402.2               293.5               314.3               555.7
fn_sp_hot_1v98   376.6               292                 259.4               653.2
sn_fp_cold_1v62  402.4               285.3               263.9               459.9
sn_fp_cold_1v98  381.8               279.8               215.6               601
sn_fp_hot_1v62   490.9               370                 353.1               527.4
sn_fp_hot_1v98   471.2               364.3               290.4               655.6
ff_hot_1v62      423.4               316.3               307.2               459
ss_cold_rc_low   283.6               161.5               236.2               423.2
ff_hot_rc_high   503                 374.7               296                 725.4
===============  ==================  ==================  ==================  =================

===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
crossing         reference_compliance  tail_headroom  pair_headroom  load_headroom  rz_switch  cb_switch  park_switch  adc_switch
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
limit            >=0.3                 >=50           >=0            >=0            <=55       <=147      <=1500       <=2000
fn_sp_cold_1v62  0.8061                52.3           461            110            9.832      24.58      311.2        1252
fn_sp_cold_1v98  1.165                 404.3          455.2          467.6          4.611      11.53      166          546.3
fn_sp_hot_1v62   0.9821                199.2          238.8          61.74          13.45      33.63      384          918.7
fn_sp_hot_1v98   1.341                 553.7          232.9          419.4          7.002      17.51      232          558.8
sn_fp_cold_1v62  1.075                 113            318.5          71.16          28.99      72.68      673.8        849.7
sn_fp_cold_1v98  1.433                 467.3          313.2          428.4          6.206      15.53      220.9        444.2
sn_fp_hot_1v62   1.259                 269.6          102.4          29.82          26.28      65.82      633.7        782.7
sn_fp_hot_1v98   1.618                 624.5          96.95          387.1          8.893      22.25      295.5        493.7
ff_hot_1v62      1.197                 241.1          175.8          35.33          13         32.49      362.8        662.9
ss_cold_rc_low   0.8587                75.9           383.6          102.6          24.63      61.74      638.2        1723
ff_hot_rc_high   1.556                 596            170.3          392.6          6.694      16.73      215.6        438.9
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========

The smallest margins are the LP gain of 68.9 dB at ff_hot_1v62, the full-mode phase margin of 69.9 degrees at ss_cold_rc_low, the LP bandwidth of 2.14 MHz at ff_hot_rc_high, and the overload recovery of 353 ns in full mode at sn_fp_hot_1v62.

The tail's headroom
-------------------

The project's own row ``tail_headroom`` is now met at every crossing. Before M5 had its own line it missed at two of them, with 4.4 mV at fn_sp_cold_1v62 and 27 mV at ss_cold_rc_low. The least margin is still at fn_sp_cold_1v62, where the fast-NMOS, slow-PMOS corner raises the pfet_01v8 threshold by 37 mV and lowers its mobility by 10%. That puts the pair's VSG 27 mV above ss_cold's and leaves M5 126 mV of VSD at 337.5 mV in. At a third of the unit density and L = 2.5, M5's Vdsat there is 73 mV, so it keeps 52.3 mV against 50. Design failures, under Tail headroom at the top of the input range, has the attempts that led here.

M7 now runs at twice the unit density, so ``load_headroom`` is smaller than before at the hot crossings. It keeps 29.8 mV at sn_fp_hot_1v62 (slow NMOS, fast PMOS, 1.62 V, 85 C), where it had 93.5 mV, and 54 mV at CI's ss_hot. The row's bound is 0 mV.

The design review expected the INN-side pair device to lose saturation at 85 C with fast PMOS and slow NMOS. That crossing has the smallest ``pair_headroom`` of all, 97 mV at sn_fp_hot_1v98, and it holds because of the lvt mirror.

Not run here
------------

The noise, offset, power, function, resistor and linearity benches were not run at the crossings, and neither was a mismatch run.
