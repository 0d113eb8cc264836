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

Units are those of the rows: dB, ns, MHz, degrees and us in the first table, ns in the second, and V, mV and Ohm in the third. Every row is met at every crossing, and both runs ended in SIGNOFF PASS. A miss would be in bold. The tables are from one run of ``make crossings`` on the present circuits: M7 as 48 fingers of 40/2 at the unit density of 10 uA a finger with its VBP diode of four fingers on a 40 uA line, the LP units of the root at 40/1.8, so that LP mode carries a quarter of full mode's currents, and the divider of 21 res_high_po_5p73 segments. The first two tables come from all four leaves extracted, rerun on the present tree with ``signoff run sweeps/crossings.toml -j 2`` after the VBP line went to 40 uA, and the third from the schematic, from the run before that change, which moves no operating point of the core. EN is tied to VDD through its 1 kOhm in every bench but shutdown and wake.

===============  =========  =========  ================  ==================  =================  =================  ============  ============
crossing         gain lp=0  gain lp=1  settle_full lp=0  bandwidth_low lp=1  phase_margin lp=0  phase_margin lp=1  startup lp=0  startup lp=1
===============  =========  =========  ================  ==================  =================  =================  ============  ============
limit            >=65       >=65       <=500             >=0.8               >=55               >=55               <=20          <=20
fn_sp_cold_1v62  78.85      70.52      142.8             2.385               69.61              78.68              2.19          3.163
fn_sp_cold_1v98  78.21      71.37      134.8             2.656               68.87              78.62              2.159         3.062
fn_sp_hot_1v62   75.57      69.02      170.6             2.008               70.74              79.02              2.11          2.889
fn_sp_hot_1v98   75.73      69.61      165.6             2.16                70.22              78.99              2.083         2.817
sn_fp_cold_1v62  77.64      70.85      137.7             2.631               69.24              78.69              1.988         2.61
sn_fp_cold_1v98  77.52      71.56      131.1             2.889               68.43              78.63              1.961         2.533
sn_fp_hot_1v62   74.25      68.9       175.6             2.211               71.09              79.12              2.075         2.133
sn_fp_hot_1v98   74.61      69.4       171.4             2.366               70.55              79.07              2.07          2.128
ff_hot_1v62      74.87      67.84      161.9             2.427               69.4               77.28              1.92          2.463
ss_cold_rc_low   77.45      69.24      131               2.865               67.91              76.56              2.115         2.976
ff_hot_rc_high   76.18      70.58      128.8             1.977               71.74              80.86              2.082         2.459
===============  =========  =========  ================  ==================  =================  =================  ============  ============

===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========
crossing         mode_recovery lp=0  mode_recovery lp=1  overload_full lp=0  overload_low lp=1  shutdown_current lp=0  shutdown_current lp=1  wake lp=0  wake lp=1
===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========
limit            <=1000              <=1000              <=500               <=2500             <=5                    <=5                    <=5        <=5
fn_sp_cold_1v62  407                 241.4               239.4               519.5              0.02575                0.02715                0.7362     1.688
fn_sp_cold_1v98  391.4               232.5               195.1               620.8              0.02704                0.02845                0.7136     1.594
fn_sp_hot_1v62   512                 308.4               286                 579.5              0.03939                0.03524                0.6489     1.403
fn_sp_hot_1v98   500.4               300.4               235.7               702.7              0.04464                0.04029                0.6334     1.339
sn_fp_cold_1v62  227.4               227.5               239.1               495.8              0.02984                0.0314                 0.5254     1.121
sn_fp_cold_1v98  194.4               220.9               195.4               627.6              0.0316                 0.03325                0.5089     1.059
sn_fp_hot_1v62   255.3               289.9               317.3               561.5              3.838                  3.785                  0.4928     0.856
sn_fp_hot_1v98   223.3               285.5               258.3               705.4              4.083                  4.026                  0.482      0.8429
ff_hot_1v62      472.2               304.5               274.2               486.4              1.185                  1.16                   0.4954     0.9529
ss_cold_rc_low   394.3               229.2               219.6               594.9              0.02877                0.0304                 0.6645     1.478
ff_hot_rc_high   310.5               235.7               265.8               767.7              1.344                  1.316                  0.5322     0.9983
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

Against the run before this step, with M7 at twice the unit density, LP mode at about 27.5% of full mode's currents and the earlier divider, most time rows rose, and so did the leakage at the hot crossings:

- settle_full rose to 175.6 ns at most (sn_fp_hot_1v62).
- wake rose to 0.74 us in full mode and 1.69 us in LP mode at fn_sp_cold_1v62.
- overload_low rose to 767.7 ns at ff_hot_rc_high.
- shutdown_current rose at the hot crossings with fast PMOS, to 4.08 uA at sn_fp_hot_1v98, with M7's leaking width doubled.
- the phase margin fell to 67.9 degrees at ss_cold_rc_low in full mode, mostly from the divider's larger bodies on FB.
- load_headroom rose at every crossing, from 31.3 to 89.6 mV at its least (sn_fp_hot_1v62).

A first run of the same tables, with the VBP line still at 20 uA, read mode_recovery up to 797.6 ns at ff_hot_rc_high, because M7's doubled gate held VBP back when LP toggled. With the line at 40 uA (Design failures, Mode recovery with M7 at the unit density) it reads 512 ns at its most (fn_sp_hot_1v62), against 509 ns before this step.

In the schematic table nothing else moved by more than 5%. reference_compliance, tail_headroom, pair_headroom and the ADC switch held to 0.1%, and the park switch, which is on in LP mode only, fell by up to 4%. The three changes went in together and this run cannot split the moves between them. M7's gate capacitance on VBP and its drain capacitance on OUT both doubled, which fits the slower large-signal rows, but we did not test that.

The smallest margins are the LP gain of 67.8 dB at ff_hot_1v62, the full-mode phase margin of 67.9 degrees at ss_cold_rc_low, the LP bandwidth of 1.98 MHz at ff_hot_rc_high, the full-mode overload recovery of 317 ns at sn_fp_hot_1v62 against its 500 ns, and the shutdown current of 4.08 uA at sn_fp_hot_1v98 against its 5 uA.

The shutdown current is largest with slow NMOS and fast PMOS at 85 C, 4.08 uA at 1.98 V and 3.84 uA at 1.62 V, against 1.34 uA at ff_hot_rc_high, because the fast lvt PMOS of M5 and M7 leak most there with their gates at VDD. M5 and M7 now hold 3520 um of it, M7 1920 um. With M7 at half that width, a schematic run at sn_fp_hot_1v98 (``signoff sim sweeps/crossings.toml shutdown --corner sn_fp_hot_1v98 --schematic``, devices read by ``@m`` from the transient) put 1.1 uA of the 2.9 uA in M7, 1.3 uA in M5 and 0.14 uA in the pull-up on VBT, which leaks through the line mirror while its gate node nt drifts down only slowly with slow NMOS. That split was not rerun at the present width. The rise of 1.1 uA is what doubling M7's width would give. The row's 5 uA holds. The slowest wake-up is 1.69 us in LP mode at fn_sp_cold_1v62, where the slow PMOS root needs the longest to pull its lines down.

The tail's headroom
-------------------

The project's own row ``tail_headroom`` is now met at every crossing. Before M5 had its own line it missed at two of them, with 4.4 mV at fn_sp_cold_1v62 and 27 mV at ss_cold_rc_low. The least margin is still at fn_sp_cold_1v62, where the fast-NMOS, slow-PMOS corner raises the pfet_01v8 threshold by 37 mV and lowers its mobility by 10%. That puts the pair's VSG 27 mV above ss_cold's and leaves M5 126 mV of VSD at 337.5 mV in. At a third of the unit density and L = 2.5, M5's Vdsat there is 73 mV, so it keeps 52.3 mV against 50. Design failures, under Tail headroom at the top of the input range, has the attempts that led here.

M7 now runs at the unit density, so ``load_headroom`` is back near its figures from before M5 had a line of its own. It keeps 89.6 mV at sn_fp_hot_1v62 (slow NMOS, fast PMOS, 1.62 V, 85 C), where it had 31.3 mV at twice the unit density and 93.5 mV at the unit density before that. The row's bound is 0 mV.

The design review expected the INN-side pair device to lose saturation at 85 C with fast PMOS and slow NMOS. That crossing has the smallest ``pair_headroom`` of all, 98.6 mV at sn_fp_hot_1v98, and it holds because of the lvt mirror.

Not run here
------------

The noise, offset, power, function, resistor and linearity benches were not run at the crossings, and neither was a mismatch run.
