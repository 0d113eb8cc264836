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

Units are those of the rows: dB, ns, MHz, degrees and us in the first table, ns in the second, and V, mV and Ohm in the third. Every row is met at every crossing, and both runs ended in SIGNOFF PASS. A miss would be in bold. The tables are from the run with all four leaves drawn and the shutdown devices in them, EN tied to VDD through its 1 kOhm in every bench but shutdown and wake. Against the run before the shutdown devices, every figure but two moved by 2.5% or less. reference_compliance fell by up to 0.35 V, most where the pin sat highest, because the reference switch now sits between the pin and the root and runs as a follower there, and its least figure moved only from 0.806 to 0.798 V (fn_sp_cold_1v62). load_headroom at sn_fp_hot_1v62 rose from 29.8 to 31.3 mV. Against the run before that, with only the core extracted and the mode driver's output joined to the LP pin by a naming clash (Design failures, Drawing the bias, the divider, the mode driver and the macro), two figures had moved by more, both toward more margin: settle_full at sn_fp_cold_1v62 went from 121.3 to 96.9 ns, and mode_recovery in LP mode at fn_sp_hot_1v62 from 293.5 to 213.5 ns. We did not trace either one.

===============  =========  =========  ================  ==================  =================  =================  ============  ============
crossing         gain lp=0  gain lp=1  settle_full lp=0  bandwidth_low lp=1  phase_margin lp=0  phase_margin lp=1  startup lp=0  startup lp=1
===============  =========  =========  ================  ==================  =================  =================  ============  ============
limit            >=65       >=65       <=500             >=0.8               >=55               >=55               <=20          <=20
fn_sp_cold_1v62  79.67      71.78      107.5             2.579               71.92              79.77              2.195         3.037
fn_sp_cold_1v98  78.99      72.48      124.4             2.862               71.3               79.73              2.164         2.945
fn_sp_hot_1v62   76.34      69.99      129.5             2.15                72.78              79.99              2.1           2.79
fn_sp_hot_1v98   76.62      70.53      119               2.309               72.31              79.94              2.074         2.722
sn_fp_cold_1v62  78.33      71.94      98.16             2.834               71.6               79.79              1.982         2.521
sn_fp_cold_1v98  78.26      72.56      124               3.101               70.88              79.76              1.955         2.45
sn_fp_hot_1v62   75.11      69.75      134.2             2.351               73.03              80.04              2.118         2.231
sn_fp_hot_1v98   75.7       70.24      123.7             2.511               72.53              79.99              2.106         2.195
ff_hot_1v62      75.63      68.86      156.3             2.606               71.08              78.04              2.053         2.309
ss_cold_rc_low   78.14      70.43      129.2             3.098               69.95              77.49              2.114         2.866
ff_hot_rc_high   77.23      71.49      146.9             2.103               74.06              81.98              2.13          2.313
===============  =========  =========  ================  ==================  =================  =================  ============  ============

===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========
crossing         mode_recovery lp=0  mode_recovery lp=1  overload_full lp=0  overload_low lp=1  shutdown_current lp=0  shutdown_current lp=1  wake lp=0  wake lp=1
===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========
limit            <=1000              <=1000              <=500               <=2500             <=5                    <=5                    <=5        <=5
fn_sp_cold_1v62  303.3               149.1               254.1               492.1              0.01575                0.01644                0.7175     1.573
fn_sp_cold_1v98  274.6               131.8               207.4               589.5              0.0163                 0.01698                0.692      1.483
fn_sp_hot_1v62   403.2               215.4               314.4               555.6              0.02624                0.0233                 0.6361     1.317
fn_sp_hot_1v98   377.4               288.8               259.7               662.3              0.03073                0.0277                 0.6184     1.254
sn_fp_cold_1v62  407.2               292.7               266.3               469.3              0.01838                0.01913                0.5104     1.046
sn_fp_cold_1v98  386.5               286.1               218.2               616.8              0.01935                0.02013                0.5274     0.9869
sn_fp_hot_1v62   497.9               379.8               356.8               539.2              2.7                    2.65                   0.5584     0.7447
sn_fp_hot_1v98   477.8               373.5               294                 677.5              2.882                  2.828                  0.548      0.7129
ff_hot_1v62      426.9               321                 309.4               466.8              0.8581                 0.836                  0.5283     0.8275
ss_cold_rc_low   283                 166.1               236.2               424.2              0.01756                0.01837                0.6388     1.382
ff_hot_rc_high   509.3               384.1               298.5               743.3              0.9995                 0.9747                 0.5791     0.9179
===============  ==================  ==================  ==================  =================  =====================  =====================  =========  =========

===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
crossing         reference_compliance  tail_headroom  pair_headroom  load_headroom  rz_switch  cb_switch  park_switch  adc_switch
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========
limit            >=0.3                 >=50           >=0            >=0            <=55       <=147      <=1500       <=2000
fn_sp_cold_1v62  0.7982                52.34          461            110            9.832      24.58      311.2        1252
fn_sp_cold_1v98  1.155                 404.3          455.2          467.7          4.611      11.53      166          546.3
fn_sp_hot_1v62   0.9498                199.3          238.9          61.87          13.45      33.61      383.7        918.7
fn_sp_hot_1v98   1.294                 553.9          233.1          419.5          7          17.5       231.9        558.8
sn_fp_cold_1v62  0.8892                113.9          319.2          72.01          28.62      71.74      669          849.7
sn_fp_cold_1v98  1.213                 468.3          314.1          429.4          6.19       15.49      220.5        444.2
sn_fp_hot_1v62   0.9433                271.3          103.8          31.28          25.92      64.9       630          782.7
sn_fp_hot_1v98   1.266                 626.2          98.48          388.6          8.858      22.16      294.8        493.7
ff_hot_1v62      0.9945                242.2          176.7          36.22          12.95      32.35      361.8        662.9
ss_cold_rc_low   0.8392                75.99          383.7          102.7          24.62      61.71      637.3        1723
ff_hot_rc_high   1.318                 597.1          171.4          393.5          6.68       16.7       215.4        438.9
===============  ====================  =============  =============  =============  =========  =========  ===========  ==========

The smallest margins are the LP gain of 68.9 dB at ff_hot_1v62, the full-mode phase margin of 69.9 degrees at ss_cold_rc_low, the LP bandwidth of 2.10 MHz at ff_hot_rc_high, and the overload recovery of 357 ns in full mode at sn_fp_hot_1v62.

The shutdown current is largest with slow NMOS and fast PMOS at 85 C, 2.9 uA at 1.98 V and 2.7 uA at 1.62 V, against 1.0 uA at CI's ff_hot, because the fast lvt PMOS of M5 and M7 leak most there with their gates at VDD. On the schematic at sn_fp_hot_1v98 (``signoff sim sweeps/crossings.toml shutdown --corner sn_fp_hot_1v98 --schematic``, devices read by ``@m`` from the transient), M7 carries 1.1 uA and M5 1.3 uA of the 2.9 uA, and the pull-up on VBT 0.14 uA of leakage through the line mirror, whose gate node nt drifts down only slowly with slow NMOS. The row's 5 uA holds. The slowest wake-up is 1.57 us in LP mode at fn_sp_cold_1v62, where the slow PMOS root needs the longest to pull its lines down.

The tail's headroom
-------------------

The project's own row ``tail_headroom`` is now met at every crossing. Before M5 had its own line it missed at two of them, with 4.4 mV at fn_sp_cold_1v62 and 27 mV at ss_cold_rc_low. The least margin is still at fn_sp_cold_1v62, where the fast-NMOS, slow-PMOS corner raises the pfet_01v8 threshold by 37 mV and lowers its mobility by 10%. That puts the pair's VSG 27 mV above ss_cold's and leaves M5 126 mV of VSD at 337.5 mV in. At a third of the unit density and L = 2.5, M5's Vdsat there is 73 mV, so it keeps 52.3 mV against 50. Design failures, under Tail headroom at the top of the input range, has the attempts that led here.

M7 now runs at twice the unit density, so ``load_headroom`` is smaller than before at the hot crossings. It keeps 31.3 mV at sn_fp_hot_1v62 (slow NMOS, fast PMOS, 1.62 V, 85 C), where it had 93.5 mV at the unit density, and 54 mV at CI's ss_hot. The row's bound is 0 mV.

The design review expected the INN-side pair device to lose saturation at 85 C with fast PMOS and slow NMOS. That crossing has the smallest ``pair_headroom`` of all, 98 mV at sn_fp_hot_1v98, and it holds because of the lvt mirror.

Not run here
------------

The noise, offset, power, function, resistor and linearity benches were not run at the crossings, and neither was a mismatch run.
