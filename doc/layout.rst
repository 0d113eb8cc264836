Layout of the core
==================

The core ``parvane_ota`` is drawn by one Magic Tcl script, ``layout/ota.tcl``, from the kit's device generators. ``make layout`` runs it in batch Magic and writes ``build/gds/parvane_ota.gds``, which is never committed, so CI draws the core from source on every run. Every device is placed by coordinates and wired by short hand-written paths. There is no router.

.. figure:: layout.png

   The drawn core, generated from ``build/gds/parvane_ota.gds`` by ``make layout-plot`` (``layout/plot.py``, KLayout in batch with the kit's layer colours). The load array is at the top left, with M5's two blocks on its left and M7's block on its right, the input pair below it, the mirror with M6 at the bottom, and the compensation array on the right.

Floorplan
---------

The core is 156 by 134 um (20,852 um2, the ``parvane_ota.area_um2`` figure of ``signoff run signoff/parvane_ota.toml``). It was 139 by 134 um before M5 moved to a line of its own at a third of the unit density, which took its area from 800 to 4,000 um2 of gate. M7 went to twice the unit density at the same time, which halved its area and kept the growth to 17 um of width.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Group
     - Placement
     - Why
   * - pair M1/M2
     - Two columns either side of a gate channel, D A B B A D beside D B A A B D (A on INN, B on INP, D a dummy with every terminal on tail). Each schematic finger of 75/1 is drawn as two 37.5 um fingers round a shared drain. The pair has its own n-well with a tap ring on tail.
     - Common centroid against gradients. Folding keeps each drain strip between its own gates, which took d1 from 109 fF to 73 fF of wiring.
   * - mirror M3/M4 and M6
     - One row D A B B A D of 20/8 lvt fingers (A the diode M3, B the output M4), M6 as four 16/1 fingers at the row's end, all inside one VSS tap ring.
     - d1 and n1 see the same wiring, and VGS6 tracks VGS3.
   * - M5 and M7
     - One VDD n-well, two rows of M5 10, M5 10, M7 12, with M5's fingers 40/2.5 and M7's 40/2, all in the same orientation, and an n-tap column beside every block. M5's gate bars end short of M7's and join on VBT at the left edge, M7's join on VBP at the right edge, and OUT's met2 bands run over M7's block alone.
     - OUT stays off M5's gate, which leaves 0.09 fF between OUT and VBT. M5 sits over the pair, so tail runs straight up into both rows. No diffusion is more than 15 um from a tap.
   * - Cc and Rz
     - Eleven MIM units in three columns (Cb, then Ca twice) over one row of xsp, xrb, xsb, xra1, xra2 and xsa along the n1 edge.
     - The MIM bottom plates (met3) are on OUT and the top plates on na2 and nb2, so the plate's substrate capacitance sits on the low-impedance side. n1 stays short.

tail runs straight up from the pair on two met3 straps into the tail bands of both rows. n1 runs on met2 from the mirror to the compensation cell's bottom edge, away from OUT, and OUT climbs a 2 um met4 trunk between the amplifier and the MIM array. INP and INN leave the pair as mirror images of each other. Every port is labelled on metal in the top cell, and so are tail, d1 and n1.

Checks
------

``signoff run signoff/parvane_ota.toml`` runs KLayout's DRC deck and Magic's full rules (zero errors), extracts the core with Magic (capacitance only), matches it with Netgen against ``circuits/ota.spice`` (25 devices after merging and 10 ports), and runs the loop bench on the extraction at tt, ss_hot and ff_cold in both modes. The whole circuit's configuration, ``signoff/parvane.toml``, gives parvane_ota the same layout, so every locked row of the specification is simulated with the extracted core at all five corners. The figures are in the README.

Extracted wiring
----------------

The schematic used to carry estimated wire loads of 15 to 20 fF on n1, d1, tail and OUT. They were removed when the core was drawn, because the extraction now supplies them. The table gives each net's extracted capacitance to every other net, from ``signoff extract signoff/parvane_ota.toml parvane_ota``, summed over the capacitors of ``build/extracted/parvane_ota.spice`` with::

    awk '/^C/ {c[$2] += $4; c[$3] += $4} END {for (n in c) print n, c[n]*1e15}' build/extracted/parvane_ota.spice

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 46

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Budget (fF)
     - Largest parts
   * - n1
     - 15
     - 77.4
     - 100
     - tail 24.0, INP 16.8, VSS 14.2, nb1 10.5
   * - d1
     - 15
     - 72.9
     - 100
     - VSS 25.5, tail 24.0, INN 16.8
   * - tail
     - 15
     - 548.8
     -
     - VSS 170.1 (the pair's well), VBT 143.9, VDD 143.6
   * - INN
     -
     - 44.1
     -
     - tail 21.3, d1 16.8 (INP likewise)
   * - OUT
     - 20
     - 450.8
     - 200
     - na2 191.8, VSS 84.6, nb2 71.3, VBP 55.8, VDD 43.0
   * - VBP
     -
     - 201.7
     -
     - VDD 131.8, OUT 55.8
   * - VBT
     -
     - 389.2
     -
     - VDD 222.8, tail 143.9, OUT 0.1

n1 and d1 are within their budgets. OUT is not, for two reasons:

- 263 fF of it is to na2 and nb2, inside the MIM units. The kit's Magic rules extract the met4 top-plate strap over the met3 bottom plate as 22.7 fF of wiring for every 15.8 um unit, even for one bare unit from the generator. In silicon the MIM's own top plate lies between the two and the MIM model already holds that capacitance, so the extraction counts it twice and overstates Cc by about 5%. We left it in, because it errs on the slow side.
- The remaining 188 fF is mostly M7's 12 drain columns, each 40 um of li beside its gate poly (55.8 fF to VBP), and the VDD and VSS straps beside OUT. The drain columns carry met1 only over their middle 8 um to keep that down, at the cost of a few millivolts of li drop at the fingers' far ends off M7's headroom, which the C-only extraction does not show. What is left is set by the 24 fingers that M7's 535 uA needs.

OUT's pull on VBP does no harm now, because VBP feeds M7 alone and the bias feeds it one way. M5's own drain columns put 144 fF between tail and VBT, which costs 0.9 dB of SNDR at tt and 394.5 kHz (Linearity, Where the second harmonic came from).

Against the 2 pF sampling capacitor and the divider, the real part adds about 9% to the output load. With the extraction, the full-mode crossover at ss_hot falls from 4.20 to 4.02 MHz and the phase margin from 74.4 to 74.3 degrees (``signoff sim signoff/parvane.toml loop --corner ss_hot``, with and without ``--schematic``), so we took no further step. The extraction holds no wire resistance (``parasitics = "c"``).

Planted fault
-------------

``tests/faults/mirror_diode_strap.patch`` removes the metal1 strap that makes M3 a diode, as a slip in the script would. The run of ``signoff/parvane_ota.toml`` plants it in a copy, redraws the core with ``make -B layout``, and LVS must fail there.
