Crossings
=========

CI's five corners move both transistor types, the supply and the passives the same way. Several of Parvane's margins, however, set one device type against the other: the tail M5 lives on what the PMOS pair's VSG leaves of the supply, the INN-side pair device on what the NMOS mirror's VGS leaves below the pair, and the lvt NMOS switches on n1's level, which the NMOS mirror sets. So we ran each block's shortest bench once, outside CI, at the corners where those pull apart: both mixed process corners at both temperatures and both supplies, fast and hot at the low supply, and the passives at the opposite extreme to the transistors.

The run
-------

The table below was printed by::

    make crossings

which runs ``signoff run sweeps/crossings.toml -j 2`` and ``signoff run sweeps/crossings_headroom.toml -j 2`` (two ngspice runs at a time) and formats each run's ``spec/values.csv`` with ``sweeps/crossings_table.tcl``. Both configurations live outside signoff/ with their own limits files, which share the corners of ``sweeps/crossings.corners.toml``, so CI runs neither. ``sweeps/crossings.toml`` simulates all four leaves as extracted from their layouts, as CI does. The headroom bench reads devices of the core by ``@m``, which the extraction renumbers, so ``sweeps/crossings_headroom.toml`` runs it with every block from its schematic. A C-only extraction moves no operating point.

The benches are loop, closed_loop, settle, startup, mode_change and overload on the extracted leaves, and headroom on the schematic. The crossing configurations hold the specification's bounds on gain, settle_full, bandwidth_low, phase_margin and startup, and the project's own headroom, switch, mode_recovery and overload rows, all copied unchanged.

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

Units are those of the rows: dB, ns, MHz, degrees and us in the first table, ns in the second, and V, mV and Ohm in the third. Every row is met at every crossing, and both runs ended in SIGNOFF PASS. A miss would be in bold. The tables are from the run with all four leaves drawn. Against the earlier run, with only the core extracted and the mode driver's output joined to the LP pin by a naming clash (Design failures, Drawing the bias, the divider, the mode driver and the macro), most figures moved by less than 1%. Two moved by more, both toward more margin: settle_full at sn_fp_cold_1v62 went from 121.3 to 96.9 ns, and mode_recovery in LP mode at fn_sp_hot_1v62 from 293.5 to 213.5 ns. We did not trace either one.

===============  =========  =========  ================  ==================  =================  =================  ============  ============
crossing         gain lp=0  gain lp=1  settle_full lp=0  bandwidth_low lp=1  phase_margin lp=0  phase_margin lp=1  startup lp=0  startup lp=1
===============  =========  =========  ================  ==================  =================  =================  ============  ============
limit            >=65       >=65       <=500             >=0.8               >=55               >=55               <=20          <=20
fn_sp_cold_1v62  79.67      71.79      107.4             2.582               71.92              79.77              2.19          3.032
fn_sp_cold_1v98  79         72.49      124.4             2.865               71.29              79.73              2.158         2.94
fn_sp_hot_1v62   76.34      70.02      129.3             2.158               72.77              79.99              2.096         2.784
fn_sp_hot_1v98   76.62      70.57      118.7             2.32                72.3               79.94              2.07          2.716
sn_fp_cold_1v62  78.36      72.06      96.88             2.875               71.53              79.8               1.973         2.506
sn_fp_cold_1v98  78.29      72.67      123.5             3.149               70.81              79.76              1.946         2.435
sn_fp_hot_1v62   75.17      69.87      131.6             2.39                72.94              80.04              2.113         2.219
sn_fp_hot_1v98   75.78      70.35      121.2             2.551               72.42              79.98              2.101         2.184
ff_hot_1v62      75.67      68.97      155.5             2.641               71.02              78.02              2.05          2.3
ss_cold_rc_low   78.14      70.46      129.1             3.108               69.94              77.49              2.109         2.859
ff_hot_rc_high   77.27      71.58      145.1             2.129               73.99              81.99              2.126         2.303
===============  =========  =========  ================  ==================  =================  =================  ============  ============

===============  ==================  ==================  ==================  =================
crossing         mode_recovery lp=0  mode_recovery lp=1  overload_full lp=0  overload_low lp=1
===============  ==================  ==================  ==================  =================
limit            <=1000              <=1000              <=500               <=2500
fn_sp_cold_1v62  302.5               148.2               254                 491.6
fn_sp_cold_1v98  273.8               130.8               207.3               588
fn_sp_hot_1v62   400.9               213.5               314.1               553.4
fn_sp_hot_1v98   374.8               286.9               259.3               658.2
sn_fp_cold_1v62  403.2               290.9               264.7               462.4
sn_fp_cold_1v98  382.9               285.7               216.5               605.2
sn_fp_hot_1v62   492                 376.7               354                 530.1
sn_fp_hot_1v98   472.2               370.3               291.4               662
ff_hot_1v62      421.3               319.3               307.8               460.6
ss_cold_rc_low   281.4               166                 236                 422.7
ff_hot_rc_high   504.7               381.9               296.7               732.1
===============  ==================  ==================  ==================  =================

===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
crossing         reference_compliance  tail_headroom  pair_headroom  load_headroom  rz_switch  cb_switch  park_switch  adc_switch
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
limit            >=0.3                 >=50           >=0            >=0            <=55       <=147      <=1500       <=2000
fn_sp_cold_1v62  0.8061                52.3           461            110            9.834      24.58      311.2        1252
fn_sp_cold_1v98  1.165                 404.3          455.2          467.6          4.612      11.53      166          546.3
fn_sp_hot_1v62   0.9821                199.2          238.8          61.74          13.46      33.64      384          918.7
fn_sp_hot_1v98   1.341                 553.7          232.9          419.4          7.002      17.51      232          558.8
sn_fp_cold_1v62  1.075                 113            318.5          71.16          29.01      72.73      673.8        849.7
sn_fp_cold_1v98  1.433                 467.3          313.2          428.4          6.207      15.53      220.9        444.2
sn_fp_hot_1v62   1.259                 269.6          102.4          29.82          26.29      65.84      633.7        782.7
sn_fp_hot_1v98   1.618                 624.5          96.95          387.1          8.894      22.25      295.5        493.7
ff_hot_1v62      1.197                 241.1          175.8          35.33          13.01      32.5       362.8        662.9
ss_cold_rc_low   0.8587                75.9           383.6          102.6          24.66      61.79      638.2        1723
ff_hot_rc_high   1.556                 596            170.3          392.6          6.694      16.73      215.6        438.9
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========

The smallest margins are the LP gain of 69.0 dB at ff_hot_1v62, the full-mode phase margin of 69.9 degrees at ss_cold_rc_low, the LP bandwidth of 2.13 MHz at ff_hot_rc_high, and the overload recovery of 354 ns in full mode at sn_fp_hot_1v62.

The tail's headroom
-------------------

The project's own row ``tail_headroom`` is now met at every crossing. Before M5 had its own line it missed at two of them, with 4.4 mV at fn_sp_cold_1v62 and 27 mV at ss_cold_rc_low. The least margin is still at fn_sp_cold_1v62, where the fast-NMOS, slow-PMOS corner raises the pfet_01v8 threshold by 37 mV and lowers its mobility by 10%. That puts the pair's VSG 27 mV above ss_cold's and leaves M5 126 mV of VSD at 337.5 mV in. At a third of the unit density and L = 2.5, M5's Vdsat there is 73 mV, so it keeps 52.3 mV against 50. Design failures, under Tail headroom at the top of the input range, has the attempts that led here.

M7 now runs at twice the unit density, so ``load_headroom`` is smaller than before at the hot crossings. It keeps 29.8 mV at sn_fp_hot_1v62 (slow NMOS, fast PMOS, 1.62 V, 85 C), where it had 93.5 mV, and 54 mV at CI's ss_hot. The row's bound is 0 mV.

The design review expected the INN-side pair device to lose saturation at 85 C with fast PMOS and slow NMOS. That crossing has the smallest ``pair_headroom`` of all, 97 mV at sn_fp_hot_1v98, and it holds because of the lvt mirror.

Not run here
------------

The noise, offset, power, function, resistor and linearity benches were not run at the crossings, and neither was a mismatch run.
